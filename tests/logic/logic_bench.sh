#!/usr/bin/env bash
# Usage: tests/logic/logic_bench.sh [RTL]    RTL defaults to rtl/sar.sv (a fault passes its copy)
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
rtl=${1:-$root/rtl/sar.sv}
out=${SIGNOFF_DIR:-$root/build/logic}
params=$root/tests/cases/model_params_tt.txt
mkdir -p "$out"

[[ -f $rtl ]] || { echo "logic_bench: no RTL at $rtl" >&2; exit 1; }
[[ -f $params ]] || { echo "logic_bench: no parameter file at $params" >&2; exit 1; }

# SELF-CHECKING BENCH
bench_ok=1
if iverilog -g2012 -o "$out/logic_tb.vvp" \
     "$rtl" "$root/model/soktrimldo_model.sv" "$root/tests/logic/logic_tb.sv"; then
  vvp -n "$out/logic_tb.vvp" "+params=$params" > "$out/logic_tb.log"
  status=$?
  cat "$out/logic_tb.log"
  if (( status != 0 )); then
    echo "logic_bench: the bench stopped (exit $status)" >&2
    bench_ok=0
  elif ! grep -Eq '^failures = [0-9]+$' "$out/logic_tb.log"; then
    echo "logic_bench: the bench printed no failures line" >&2
    bench_ok=0
  fi
else
  echo "logic_bench: the bench did not compile" >&2
  bench_ok=0
fi

# RESET TEST
# Run even after a bench error, so that both results are printed where they exist.
reset_ok=1
bash "$root/tests/logic/reset_test.sh" "$rtl" || reset_ok=0

(( bench_ok && reset_ok ))
