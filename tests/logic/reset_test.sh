#!/usr/bin/env bash
# Icarus reset test of the calibration logic (design review R10 and R25).
#
#   tests/logic/reset_test.sh [RTL]    RTL defaults to rtl/sar.sv (a fault passes its copy)
#
# Prints "unknown_outputs = N" (and "wrong_reset_values = N") from tests/logic/reset_tb.sv.
# Exits non-zero when the test itself could not run: a compile error, a simulator error, or
# no result line. Its files go to $SIGNOFF_DIR when signoff runs it, else build/logic/.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
rtl=${1:-$root/rtl/sar.sv}
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"

[[ -f $rtl ]] || { echo "reset_test: no RTL at $rtl" >&2; exit 1; }

iverilog -g2012 -o "$out/reset_tb.vvp" "$rtl" "$root/tests/logic/reset_tb.sv"
vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log"
cat "$out/reset_tb.log"

grep -Eq '^unknown_outputs = [0-9]+$' "$out/reset_tb.log" \
  || { echo "reset_test: the bench printed no unknown_outputs" >&2; exit 1; }
