#!/usr/bin/env python3
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, check_logic_loaded, code_at, column, crossover,  # noqa: E402
                     load, load_params, mean_between)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MID = 32
CODE_LO, CODE_HI = 24, 40                  # the central slope: found codes lie within 8 of mid-scale
LOAD_A = 2e-3

# WHOLE-CIRCUIT WINDOWS (s)
T_EN = 5e-6
T_NOLOAD = (90e-6, 95e-6)
T_LOAD = 96e-6                             # 2 mA on with a 1 us edge
T_FULL = (115e-6, 120e-6)

# SOFT-START TRANSIENT (s)
T_EN_BLOCK = 1e-6
T_RELEASE = 15e-6
T_SS_END = 39e-6                           # RELEASE lasts 24 clocks


# DECKS

def code_lines(code, vdd):
    lines = []
    for k in range(5, -1, -1):
        bit = (code >> k) & 1
        lines.append(f"alter vt{k} dc = {bit * vdd}")
        lines.append(f"alter vtb{k} dc = {(1 - bit) * vdd}")
    return lines


def set_code_from(var, vdd):
    """Control lines that drive the trim sources from the control variable $var."""
    lines = [f"let rest = ${var}"]
    for k in range(5, -1, -1):
        lines += [f"let b = floor(rest/{2 ** k})",
                  f"let rest = rest - b*{2 ** k}",
                  f"let hi = b*{vdd}",
                  f"let lo = {vdd} - hi",
                  f"alter vt{k} dc = $&hi",
                  f"alter vtb{k} dc = $&lo"]
    return lines


TOP = """Vsup vsup 0 {{vdd}}
Rsup vsup vin 0.1
Vref vr 0 0.5
Rref vr vref 10k
Ven ven 0 {en}
Ren ven en 1k
Xdut vin 0 vout vref en inn_sw inn cal calb calb ssb lat_en 0
+ t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 bok vok pok dec decb ldo
Vinj inn inn_sw dc 0 ac 1
Iload vout 0 0
Vcal cal 0 {cal}
Vcalb calb 0 {calb}
Vssb ssb 0 {ssb}
Vlen lat_en 0 0
""" + "".join(f"Vt{k} t{k} 0 0\nVtb{k} tb{k} 0 0\n" for k in range(5, -1, -1))


def header(title, env):
    return [title,
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {ROOT}/ip/ldo.spice"]


def blocks_deck(env, vdd):
    """Operating points in RUN (code 32, 24, 40; 2 mA; the other end of VIN), the loop's crossover
    at no load, the calibration's balance by a successive-approximation search on operating
    points, and the VIN-good trips by DC sweeps up and down."""
    vother = 1.30 if vdd < 1.225 else 1.15
    deck = header("model blocks: soktrimldo's analog top with the logic's outputs as sources", env)
    deck.append(TOP.format(en="{vdd}", cal="0", calb="{vdd}", ssb="{vdd}"))
    # a 1 Tohm shunt on every node, as in the dc and loop benches: without it the operating point at
    # 2 mA at ss_cold settled 3.4 mV high, and the model's load regulation changed sign
    # noopiter: straight to gmin stepping, where direct iteration failed first at every point
    deck.append(".option rshunt=1e12 noopiter")
    c = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in (MID, CODE_LO, CODE_HI):
        write = ">" if code == MID else ">>"
        c += code_lines(code, vdd) + ["op", f"echo \"vout_{code} $&v(vout)\" {write} blocks.txt"]
    c += code_lines(MID, vdd)
    c += [f"alter iload dc = {LOAD_A}", "op", "echo \"vout_load $&v(vout)\" >> blocks.txt",
          "alter iload dc = 0"]
    c += [f"alter vsup dc = {vother}", "op", "echo \"vout_vother $&v(vout)\" >> blocks.txt",
          "echo \"vin_vother $&v(vin)\" >> blocks.txt", f"alter vsup dc = {vdd}", "op",
          "echo \"vin_vdd $&v(vin)\" >> blocks.txt"]
    c += ["ac dec 20 10 100meg", "wrdata model_loop.dat v(inn) v(inn_sw)"]

    # calibration mode: keep each trial bit while nd is above VREF
    c += [f"alter vcal dc = {vdd}", "alter vcalb dc = 0", "set code = 0"]
    for k in range(5, -1, -1):
        c += [f"let trial = $code + {2 ** k}", "set trial = \"$&trial\""]
        c += set_code_from("trial", vdd)
        c += ["op", "let dnd = v(xdut.nd) - v(vref)",
              "if dnd gt 0", "set code = \"$trial\"", "end"]
    c += set_code_from("code", vdd)
    c += ["op", "let dnd = v(xdut.nd) - v(vref)", "echo \"cal_code $code\" >> blocks.txt",
          "echo \"cal_dnd $&dnd\" >> blocks.txt",
          "let next = $code + 1", "if next lt 64", "set next = \"$&next\""]
    c += set_code_from("next", vdd)
    c += ["op", "let dnd = v(xdut.nd) - v(vref)", "echo \"cal_dnd_next $&dnd\" >> blocks.txt", "end"]

    # VIN good: the comparator keeps its state from one sweep point to the next
    c += ["dc vsup 0.95 1.25 1m", "wrdata model_vok_up.dat v(vok)",
          "dc vsup 1.25 0.95 -1m", "wrdata model_vok_down.dat v(vok)"]
    c += [".endc", ".end"]
    return "\n".join(deck + c) + "\n"


def por_deck(env):
    """The power-on reset alone, with the kit buffer that reads it, in a DC sweep of VIN upwards."""
    deck = ["model por: the power-on reset's trip",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            "Vsup vsup 0 0",
            "Rsup vsup vin 0.1",
            "Xpor vin 0 pok por",
            "Xbuf pok_i pok vin 0 sg13g2_buf_1",
            ".control", "set wr_singlescale", "set wr_vecnames",
            "dc vsup 0.3 1.2 1m", "wrdata model_por_up.dat v(pok) v(vin)",
            ".endc", ".end"]
    return "\n".join(deck) + "\n"


def release_deck(env, vdd):
    """EN rises with VIN steady (the bias's start), then the loop is released at code 32 with the
    soft-start limit held for RELEASE's 24 clocks."""
    deck = header("model release: soktrimldo's analog top, EN rising, then the soft-start release", env)
    en = f"pwl(0 0 {T_EN_BLOCK} 0 {T_EN_BLOCK + 0.1e-6} {{vdd}})"
    cal = f"pwl(0 {{vdd}} {T_RELEASE} {{vdd}} {T_RELEASE + 10e-9} 0)"
    calb = f"pwl(0 0 {T_RELEASE} 0 {T_RELEASE + 10e-9} {{vdd}})"
    ssb = f"pwl(0 {{vdd}} {T_RELEASE} {{vdd}} {T_RELEASE + 10e-9} 0 {T_SS_END} 0 {T_SS_END + 10e-9} {{vdd}})"
    deck.append(TOP.format(en=en, cal=cal, calb=calb, ssb=ssb))
    c = [".control", "set wr_singlescale", "set wr_vecnames"]
    c += code_lines(MID, vdd)
    c += ["tran 20n 60u 0 0.2u", "wrdata model_release.dat v(vout) v(bok) v(vin)", ".endc", ".end"]
    return "\n".join(deck + c) + "\n"


def whole_deck(env, logic):
    """The whole circuit calibrating itself through d_cosim (no code forced), then 2 mA."""
    deck = ["model whole: soktrimldo, whole circuit, EN rising with VIN steady",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {logic}",
            f".include {ROOT}/ip/ldo.spice",
            f".include {ROOT}/ip/soktrimldo.spice",
            "Vsup vsup 0 pwl(0 0 1u {vdd})",
            "Rsup vsup vin 0.1",
            "Vref vr 0 0.5",
            "Rref vr vref 10k",
            f"Ven ven 0 pwl(0 0 {T_EN} 0 {T_EN + 0.1e-6} {{vdd}})",
            "Ren ven en 1k",
            "* the clock is stopped once RDY is high",
            "Vclk vck 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u 80)",
            "Rclk vck clk 1k",
            f"Iload vout 0 pwl(0 0 {T_LOAD} 0 {T_LOAD + 1e-6} {LOAD_A})",
            "Xdut vin 0 vout vref clk en 0 rdy bo soktrimldo",
            "* a 1 Tohm shunt on every node, as in the whole-circuit benches",
            ".option rshunt=1e12",
            ".control", "set xtrtol=1", "set wr_singlescale", "set wr_vecnames",
            f"tran 20n {T_FULL[1] * 1e6:g}u 0 0.5u",
            "wrdata model_whole.dat v(vout) v(rdy) v(vin) "
            + " ".join(f"v(xdut.c{k})" for k in range(5, -1, -1)),
            ".endc", ".end"]
    return "\n".join(deck) + "\n"


# FIGURES FROM THE BLOCK RUNS

def balance_code(code, dnd, dnd_next):
    """Fractional code at which nd crosses VREF in calibration, from the search's code (the highest
    with nd above VREF) and nd at it and at the next code. nd falls as the code rises."""
    if code == 0 and dnd <= 0:
        return -0.5
    if dnd_next is None:
        return 63.5
    if not dnd > 0 >= dnd_next:
        raise MeasureError(f"no crossing of VREF between codes {code} and {code + 1} "
                           f"({dnd:.4g}, {dnd_next:.4g} V)")
    return code + dnd / (dnd - dnd_next)


def load_sweep(path):
    """A DC sweep's wrdata file, which may run downwards."""
    return load(path, rising=False)


def trip(vin, vok):
    """VIN at which vok changes state in a DC sweep of VIN (the first crossing of half of VIN)."""
    d = vok - 0.5 * vin
    change = np.nonzero((d[1:] > 0) != (d[:-1] > 0))[0]
    if change.size == 0:
        raise MeasureError("vok does not change state in the sweep")
    k = change[0]
    a = d[k] / (d[k] - d[k + 1])
    return float(vin[k] + a * (vin[k + 1] - vin[k]))


def first_crossing(t, y, level, t_from):
    sel = np.nonzero((t >= t_from) & (y >= level))[0]
    if sel.size == 0:
        raise MeasureError(f"no crossing of {level} after {t_from}")
    k = sel[0]
    if k == 0 or t[k - 1] < t_from:
        return float(t[k])
    a = (level - y[k - 1]) / (y[k] - y[k - 1])
    return float(t[k - 1] + a * (t[k] - t[k - 1]))


def parameters(run_dir, vdd, temp):
    b = load_params(os.path.join(run_dir, "blocks.txt"))
    for key in ("vout_32", "vout_24", "vout_40", "vout_load", "vout_vother", "vin_vother",
                "vin_vdd", "cal_code", "cal_dnd"):
        if key not in b:
            raise MeasureError(f"blocks.txt: no {key}")
    p = {"vdd_v": vdd, "temp_c": temp, "vref_v": 0.5}
    p["vout_mid_v"] = b["vout_32"]
    p["lsb_mv"] = 1e3 * (b["vout_40"] - b["vout_24"]) / (CODE_HI - CODE_LO)
    p["cal_balance_code"] = balance_code(int(b["cal_code"]), b["cal_dnd"], b.get("cal_dnd_next"))
    p["loadreg_mv_per_ma"] = (b["vout_32"] - b["vout_load"]) / LOAD_A
    p["linereg_mv_per_v"] = 1e3 * (b["vout_vother"] - b["vout_32"]) / (b["vin_vother"] - b["vin_vdd"])

    loop = load(os.path.join(run_dir, "model_loop.dat"))
    f = column(loop, "frequency")
    fu, _ = crossover(f, -column(loop, "v(inn_sw)") / column(loop, "v(inn)"))
    p["tau_us"] = 1e6 / (2 * math.pi * fu)

    up = load_sweep(os.path.join(run_dir, "model_vok_up.dat"))
    down = load_sweep(os.path.join(run_dir, "model_vok_down.dat"))
    vin_up = column(up, "v-sweep")
    vin_down = column(down, "v-sweep")
    p["vok_rise_v"] = trip(vin_up, column(up, "v(vok)"))
    p["vok_fall_v"] = trip(vin_down, column(down, "v(vok)"))
    por = load_sweep(os.path.join(run_dir, "model_por_up.dat"))
    p["por_trip_v"] = trip(column(por, "v(vin)"), column(por, "v(pok)"))

    rel = load(os.path.join(run_dir, "model_release.dat"))
    t = column(rel, "time")
    vin = column(rel, "v(vin)")
    p["bias_start_us"] = 1e6 * (first_crossing(t, column(rel, "v(bok)") / vin, 0.5, T_EN_BLOCK)
                                - T_EN_BLOCK)
    vout = column(rel, "v(vout)")
    # 0.2 to 0.6 V: VOUT reaches only 0.78 V by the end of RELEASE at ss_cold
    t20 = first_crossing(t, vout, 0.2, T_RELEASE)
    t60 = first_crossing(t, vout, 0.6, T_RELEASE)
    if t60 > T_SS_END:
        raise MeasureError("VOUT is below 0.6 V at the end of the soft start")
    p["ss_v_per_us"] = 0.4 / (1e6 * (t60 - t20))
    return p


def transistors(run_dir):
    check_logic_loaded(os.path.join(run_dir, "whole.log"))
    path = os.path.join(run_dir, "model_whole.dat")
    tab = load(path)
    t = column(tab, "time", path)
    v = column(tab, "v(vout)", path)
    rdy = column(tab, "v(rdy)", path)
    vin = column(tab, "v(vin)", path)
    if not rdy[t >= T_NOLOAD[0]].min() > 0.5 * vin[t >= T_NOLOAD[0]].min():
        raise MeasureError(f"{path}: RDY is not high from {T_NOLOAD[0]} s on")
    return {"code": code_at(tab, t, T_NOLOAD[1], path),
            "vout_0ma_v": mean_between(t, v, *T_NOLOAD),
            "vout_2ma_v": mean_between(t, v, *T_FULL)}


def read_model(text):
    figs = {}
    for ln in text.splitlines():
        parts = ln.split(" = ")
        if len(parts) == 2 and parts[0].startswith("model_"):
            try:
                figs[parts[0]] = float(parts[1])
            except ValueError:
                raise MeasureError(f"model: unparsed line {ln!r}") from None
    for key in ("model_code", "model_vout_0ma_v", "model_vout_2ma_v"):
        if key not in figs:
            raise MeasureError(f"model: no {key} printed")
    return figs


def write_params(path, p):
    with open(path, "w") as f:
        for k, v in p.items():
            f.write(f"{k} {v:.9g}\n")


# RUN

def ngspice(run_dir, name, text):
    deck = os.path.join(run_dir, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(text)
    with open(os.path.join(run_dir, f"{name}.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise MeasureError(f"ngspice {name}.sp exited with {r.returncode} (see {name}.log)")


def main():
    env = os.environ
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not env.get(key):
            raise MeasureError(f"{key} is not set: run through `signoff`")
    run_dir = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])

    # the logic's netlist names its library by the project root
    logic = os.path.join(run_dir, "sar_logic.spice")
    with open(os.path.join(ROOT, "ip", "sar_logic.spice")) as f:
        text = f.read()
    with open(logic, "w") as f:
        f.write(text.replace("$ROOT", ROOT))

    ngspice(run_dir, "blocks", blocks_deck(env, vdd))
    ngspice(run_dir, "release", release_deck(env, vdd))
    ngspice(run_dir, "por", por_deck(env))
    p = parameters(run_dir, vdd, temp)
    params = os.path.join(run_dir, "model_params.txt")
    write_params(params, p)

    ngspice(run_dir, "whole", whole_deck(env, logic))
    tr = transistors(run_dir)

    r = subprocess.run(["bash", os.path.join(ROOT, "model", "run.sh"), params,
                        os.path.join(run_dir, "model")], capture_output=True, text=True)
    with open(os.path.join(run_dir, "model.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise MeasureError(f"the model run exited with {r.returncode} (see model.log)")
    mod = read_model(r.stdout)

    print("parameters of the model, from block runs on transistors (core extracted) at this corner:")
    for k, v in p.items():
        print(f"  {k} {v:.6g}")
    print("from the model: code_model, vout0_model_v, vout2_model_v")
    print("from the transistors (whole circuit through d_cosim): code_transistors, vout0_v, vout2_v")
    print(f"code_model = {int(mod['model_code'])}")
    print(f"code_transistors = {tr['code']}")
    print(f"vout0_model_v = {mod['model_vout_0ma_v']:.6f}")
    print(f"vout0_v = {tr['vout_0ma_v']:.6f}")
    print(f"vout2_model_v = {mod['model_vout_2ma_v']:.6f}")
    print(f"vout2_v = {tr['vout_2ma_v']:.6f}")
    print(f"vout_diff_mv = {1e3 * (mod['model_vout_0ma_v'] - tr['vout_0ma_v']):.4f}")
    print(f"vout_diff_mv = {1e3 * (mod['model_vout_2ma_v'] - tr['vout_2ma_v']):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as e:
        print(f"model.py: {e}", file=sys.stderr)
        sys.exit(1)
