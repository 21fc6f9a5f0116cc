"""Plot of one whole-circuit start-up for doc/enable.png (generated file: this script made it).

Reads enable.dat of an enable bench run (benches/enable.sp, written by its wrdata line) and draws
VOUT, RDY and the code bits read back from the logic over the start-up: bias start, WAIT, the six
latch decisions, the soft ramp and RUN, then the BYP window and the 2 mA load step.

Usage: build/venv/bin/python tools/plot_enable.py RUN_FOLDER doc/enable.png
(RUN_FOLDER is e.g. build/signoff/soktrimldo.sim.enable/spec/enable/tt; matplotlib comes from
`make plots`, which installs it into build/venv.)
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(folder, png):
    d = np.genfromtxt(f"{folder}/enable.dat", names=True)
    t = d["time"] * 1e6
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                 gridspec_kw={"height_ratios": [2, 1]})
    a1.plot(t, d["vvout"], lw=0.8, label="VOUT")
    a1.plot(t, d["vrdy"], lw=0.8, label="RDY")
    a1.axhspan(0.985, 1.015, color="0.85", lw=0, label="1.000 V ± 15 mV")
    a1.set_ylabel("V")
    a1.set_ylim(-0.05, 1.35)
    a1.legend(loc="lower right", fontsize=7)
    code = np.zeros_like(t)
    for k in range(6):
        code += (d[f"vxdutc{k}"] > 0.6) * (1 << k)
    a2.step(t, code, lw=0.8, where="post")
    a2.set_ylabel("code read back")
    a2.set_xlabel("time (µs); EN rises at 5 µs, BYP 107–120 µs, 2 mA 121–155 µs, VIN step at 136 µs")
    a2.xaxis.label.set_size(7)
    fig.suptitle("soktrimldo enable bench at tt, VIN 1.2 V (core extracted, other blocks schematic)", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_enable.py RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
