#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."
root=$PWD

fail() {
  echo "flow: $*" >&2
  exit 1
}

# TOOLS AND KIT
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/ihp-sg13g2 ]] || fail "PDK_ROOT does not hold ihp-sg13g2"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

# The work folder is made anew, to avoid reading the results of an earlier run.
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

# STOCK FLOW
# Two threads at most, because the machine is shared.
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  >"$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  fail "the stock flow failed (build/flow/flow.log)"
}

design=ihp-sg13g2/sar/base
results=$work/results/$design
reports=$work/reports/$design
logs=$work/logs/$design

# ROUTE
figures=$(python3 flow/report.py route "$reports/5_route_drc.rpt" "$logs/5_2_route.log")

# TIMING
# One corner's Liberty a session, on 6_final.odb with the flow's extracted 6_final.spef.
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
declare -A liberty=([slow]=$lib/sg13g2_stdcell_slow_1p08V_125C.lib [fast]=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib)
for corner in slow fast; do
  CORNER=$corner LIBERTY=${liberty[$corner]} ODB=$results/6_final.odb SPEF=$results/6_final.spef \
    SDC=$root/flow/constraint.sdc openroad -no_init -no_splash -threads 1 -exit flow/timing.tcl \
    >"$work/timing_$corner.rpt" 2>&1 || {
    tail -n 20 "$work/timing_$corner.rpt" >&2
    fail "timing at $corner failed (build/flow/timing_$corner.rpt)"
  }
done
figures+=$'\n'$(python3 flow/report.py timing "$work/timing_slow.rpt" "$work/timing_fast.rpt")

# AREA
figures+=$'\n'$(python3 flow/report.py area "$logs/6_report.log")

# GATE-LEVEL NETLIST
python3 tools/gl_spice.py "$results/6_final.v" "$work/sar_gl.spice" || fail "tools/gl_spice.py failed"
figures+=$'\n'$(python3 flow/report.py netlist ip/sar_gl.spice "$work/sar_gl.spice")

# LOGS FOR SIGNOFF
if [[ -n ${SIGNOFF_DIR:-} ]]; then
  cp "$work/flow.log" "$work/timing_slow.rpt" "$work/timing_fast.rpt" "$reports/5_route_drc.rpt" "$SIGNOFF_DIR/"
fi

echo "$figures"
