#!/usr/bin/env bash
# Usage: model/run.sh PARAMS OUTDIR
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$here")

(( $# == 2 )) || { echo "usage: model/run.sh PARAMS OUTDIR" >&2; exit 2; }
[[ -f $1 ]] || { echo "model_run: no parameter file at $1" >&2; exit 1; }
params=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
out=$2
mkdir -p "$out"

iverilog -g2012 -o "$out/model_run.vvp" \
  "$root/rtl/sar.sv" "$here/soktrimldo_model.sv" "$here/model_run.sv"

status=0
vvp -n "$out/model_run.vvp" "+params=$params" > "$out/model_run.log" || status=$?
cat "$out/model_run.log"
(( status == 0 )) || { echo "model_run: the model stopped (exit $status)" >&2; exit 1; }

# vvp exits 0 after a $finish; a result line that is not there fails the run all the same
for name in model_code model_vout_0ma_v model_vout_2ma_v model_rdy_us; do
  grep -Eq "^$name = -?[0-9.]+$" "$out/model_run.log" \
    || { echo "model_run: no $name in the log" >&2; exit 1; }
done
