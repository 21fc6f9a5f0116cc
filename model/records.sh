#!/usr/bin/env bash
# Usage: model/records.sh OUT.md [PARAMS]    PARAMS defaults to tests/cases/model_params_tt.txt
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$here")

(( $# >= 1 && $# <= 2 )) || { echo "usage: model/records.sh OUT.md [PARAMS]" >&2; exit 2; }
out_md=$1
params=${2:-$root/tests/cases/model_params_tt.txt}
[[ -f $params ]] || { echo "records: no parameter file at $params" >&2; exit 1; }
work=$root/build/model_records
mkdir -p "$work" "$(dirname "$out_md")"

iverilog -g2012 -o "$work/records.vvp" \
  "$root/rtl/sar.sv" "$here/soktrimldo_model.sv" "$here/records.sv"
vvp -n "$work/records.vvp" "+params=$params" "+out=$out_md" > "$work/records.log" \
  || { cat "$work/records.log"; echo "records: the model stopped" >&2; exit 1; }

# 265 balance codes and 64 trim codes
rows=$(grep -c '^| [-0-9]' "$out_md" || true)
(( rows == 265 + 64 )) || { echo "records: $rows table rows in $out_md, expected 329" >&2; exit 1; }
