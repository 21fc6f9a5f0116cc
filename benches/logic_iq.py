#!/usr/bin/env python3
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "ip", "sar_gl.spice")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURES = ("i_stop_na", "i_run_na")


# The logic is clocked at 20 MHz into RUN (58 clocks from reset; dec low clears every trial bit) and
# on for ten more cycles, then the clock stops. i_stop_na is the VIN current over the last 0.5 us of
# the stop. The charge that one clock cycle in RUN draws (the mean over the ten cycles less the
# stopped current, times 50 ns) gives i_run_na at 1 MHz: a CMOS gate's charge per edge does not
# depend on the clock rate, and a 1 MHz clock would take 20 times the steps.
STIMULUS = """Vsup vsup 0 {vdd}
Rsup vsup vin 0.1
Vmeas vin vlogic 0
Von ons 0 pwl(0 0 0.2u 0 0.21u {vdd})
Ren ons en 1k
Rpok ons pok 1k
Rbok ons bok 1k
Rvok ons vok 1k
Rdec 0 dec 1k
Rbyp 0 byp 1k
Vclk clks 0 pulse(0 {vdd} 0.5u 5n 5n 20n 50n 80)
Rclk clks clk 1k
Xlogic bo bok byp cal clk dec en lat_clk lat_en pok pu rdy ss vok c5 c4 c3 c2 c1 c0
+ t5 t4 t3 t2 t1 t0 vlogic 0 sar_gl
.option method=gear reltol=1e-4 trtol=1
.control
* A kit flip-flop stops ngspice ("timestep too small") at a clock edge unless trtol is 1 and the
* step is held at 1 ns
tran 1n 5.5u 0 1n
let ilogic = i(vmeas)
meas tran i_clk avg ilogic from=4u to=4.5u
meas tran i_stop avg ilogic from=5u to=5.5u
meas tran rdy_stop find v(rdy) at=5.5u
let in_run = rdy_stop gt {half}
if in_run
  let i_stop_na = 1e9*i_stop
  let i_run_na = 1e9*(i_stop + (i_clk - i_stop)*50e-9*1e6)
  echo "i_stop_na = $&i_stop_na"
  echo "i_run_na = $&i_run_na"
else
  echo "logic_iq: rdy is low at 5.5 us, so the logic is not in RUN"
end
.endc
.end
"""


def deck(header, kit, vdd):
    return "\n".join([
        "logic_iq: supply current of the gate-level logic on the kit's cells, in RUN",
        f".include {header}",
        f".include {kit}",
        f".include {NETLIST}",
        STIMULUS.format(vdd=vdd, half=0.5 * vdd),
    ])


def figures(text):
    """The two currents from ngspice's output; each must appear once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match.group(1) in FIGURES:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unparsed line {line.strip()!r}") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the run's output")
    return found


def main():
    env = os.environ
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_VDD", "PDK_ROOT"):
        if not env.get(key):
            raise MeasureError(f"{key} is not set: run through `signoff`")
    kit = os.path.join(env["PDK_ROOT"], KIT_CELLS)
    for path in (kit, NETLIST):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: missing")
    run_dir = env["SIGNOFF_DIR"]
    path = os.path.join(run_dir, "logic_iq.sp")
    with open(path, "w") as f:
        f.write(deck(env["SIGNOFF_HEADER"], kit, float(env["SIGNOFF_VDD"])))
    r = subprocess.run(["ngspice", "-b", path], cwd=run_dir, capture_output=True, text=True)
    with open(os.path.join(run_dir, "logic_iq.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise MeasureError(f"ngspice exited with {r.returncode} (see logic_iq.log)")
    for name, value in figures(r.stdout).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as e:
        print(f"logic_iq.py: {e}", file=sys.stderr)
        sys.exit(1)
