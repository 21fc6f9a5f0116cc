#!/usr/bin/env python3
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A figure that cannot be measured."""


# READING

def load(path, rising=True):
    """Read a wrdata file: {column name: array}. An AC file (first column 'frequency') holds
    re/im pairs, which are joined into complex arrays. The first column must rise, unless rising
    is False (a DC sweep run downwards). Raises MeasureError on any defect."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    head, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError as e:
        raise MeasureError(f"{path}: unparsed line ({e})") from None
    if data.ndim != 2 or data.shape[1] != len(head):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    out = {head[0]: data[:, 0]}
    if head[0] == "frequency":
        if (len(head) - 1) % 2:
            raise MeasureError(f"{path}: AC columns are not re/im pairs")
        for i in range(1, len(head), 2):
            if head[i] != head[i + 1]:
                raise MeasureError(f"{path}: AC pair {head[i]}/{head[i + 1]}")
            out[head[i]] = data[:, i] + 1j * data[:, i + 1]
    else:
        for i in range(1, len(head)):
            out[head[i]] = data[:, i]
    x = data[:, 0]
    if rising and np.any(np.diff(x) <= 0):
        raise MeasureError(f"{path}: {head[0]} does not rise")
    return out


def column(table, name, path="data"):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name]


# SMALL-SIGNAL

def crossover(freq, lg):
    """Unity-gain frequency and phase margin of a loop gain lg(f) (negative feedback taken out, so
    lg is about +|T| at low frequency). pm = 180 + phase at the first downward crossing of 1."""
    mag = np.abs(lg)
    if mag[0] <= 1:
        raise MeasureError("loop gain below 1 at the lowest frequency")
    ph = np.degrees(np.unwrap(np.angle(lg)))
    ph = ph - 360.0 * round(ph[0] / 360.0)
    below = np.nonzero(mag <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to 1")
    k = below[0]
    lf0, lf1 = math.log10(freq[k - 1]), math.log10(freq[k])
    lm0, lm1 = math.log10(mag[k - 1]), math.log10(mag[k])
    a = lm0 / (lm0 - lm1)
    fu = 10 ** (lf0 + a * (lf1 - lf0))
    phu = ph[k - 1] + a * (ph[k] - ph[k - 1])
    return fu, 180.0 + phu


def gain_db_at(freq, h, f0):
    """|h| in dB at f0, interpolated in log frequency."""
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"{f0} Hz outside the sweep")
    return float(np.interp(math.log10(f0), np.log10(freq), 20 * np.log10(np.abs(h))))


# TRANSIENT

def value_at(t, y, t0):
    if not t[0] <= t0 <= t[-1]:
        raise MeasureError(f"t = {t0} outside the record")
    return float(np.interp(t0, t, y))


def mean_between(t, y, t0, t1):
    """Time average of y over [t0, t1] (trapezoids on the simulator's own time points)."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0}..{t1} outside the record")
    tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    yy = np.interp(tt, t, y)
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2 / (t1 - t0))


def settle_time(t, y, t_ref, lo, hi, t_end=None):
    """Time from t_ref until y enters [lo, hi] for good (up to t_end), 0 if it is inside from t_ref
    on. Raises if y is outside the band at t_end (it never settled)."""
    t_end = t[-1] if t_end is None else t_end
    if not t[0] <= t_ref < t_end <= t[-1]:
        raise MeasureError("settling window outside the record")
    sel = (t > t_ref) & (t < t_end)
    tt = np.concatenate(([t_ref], t[sel], [t_end]))
    yy = np.interp(tt, t, y)
    inside = (yy >= lo) & (yy <= hi)
    if not inside[-1]:
        raise MeasureError(f"not inside {lo}..{hi} at the end ({yy[-1]:.6g})")
    out = np.nonzero(~inside)[0]
    if out.size == 0:
        return 0.0
    k = out[-1]
    # interpolate the last entry into the band between samples k and k+1
    edge = hi if yy[k] > hi else lo
    a = (edge - yy[k]) / (yy[k + 1] - yy[k])
    return float(tt[k] + a * (tt[k + 1] - tt[k]) - t_ref)


def worst_error(t, y, t0, t1, ref):
    """The deviation from ref with the largest magnitude in [t0, t1], with its sign (the window's
    edges interpolated). A row that holds VOUT within a band holds every instant of the window, so
    a ripple or a slow limit cycle counts at its peak, not at its average."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0}..{t1} outside the record")
    tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    d = np.interp(tt, t, y) - ref
    return float(d[np.argmax(np.abs(d))])


def reversals(t, y, t0, t1, size):
    """Number of times y turns back by more than size in [t0, t1]: a ringing step response turns
    once or twice, a burst of spikes many times."""
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise MeasureError("window holds fewer than two samples")
    w = y[sel]
    count = 0
    high = low = w[0]
    direction = 0
    for value in w[1:]:
        high, low = max(high, value), min(low, value)
        if direction >= 0 and high - value > size:
            count += direction > 0
            direction, low = -1, value
        elif direction <= 0 and value - low > size:
            count += direction < 0
            direction, high = 1, value
    return count


def extreme_dev(t, y, t0, t1, ref, sign):
    """Largest excursion of y beyond ref in [t0, t1]: sign -1 for a drop (ref - min), +1 for a
    rise (max - ref). Never negative."""
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise MeasureError("window holds fewer than two samples")
    w = y[sel]
    dev = (ref - w.min()) if sign < 0 else (w.max() - ref)
    return max(0.0, float(dev))


# BENCHES

LOADS = ["0", "10u", "100u", "500u", "1m", "2m"]


def bench_loop(out):
    """loop_<load>.dat: v(inn) (driven side) and v(inn_sw) (returned side) of the series injection."""
    for load in LOADS:
        p = f"loop_{load}.dat"
        tab = load_file(p)
        f = column(tab, "frequency", p)
        lg = -column(tab, "v(inn_sw)", p) / column(tab, "v(inn)", p)
        fu, pm = crossover(f, lg)
        out(f"fu_khz_{load}", fu / 1e3)
        out("pm_deg", pm)
        out(f"lg1k_db_{load}", gain_db_at(f, lg, 1e3))


def bench_psrr(out):
    p = "psrr.dat"
    tab = load_file(p)
    f = column(tab, "frequency", p)
    h = column(tab, "v(vout)", p) / column(tab, "v(vin)", p)
    out("psrr_db", -gain_db_at(f, h, 1e3))


def bench_dc(out):
    """dc.txt: operating points at VIN 1.15 V, no load and 2 mA: vout_0, vout_2m, and at 2 mA the
    pass's VSD, its VSD,sat (the model's vdss) and the gate ng."""
    p = load_params("dc.txt")
    need = ["vout_0", "vout_2m", "vsd_2m", "vdsat_2m", "ng_2m"]
    for k in need:
        if k not in p:
            raise MeasureError(f"dc.txt: no {k}")
    out("loadreg_mv", abs(p["vout_0"] - p["vout_2m"]) * 1e3)
    out("pass_vsd_margin_mv", (p["vsd_2m"] - abs(p["vdsat_2m"])) * 1e3)
    out("ng_2ma_v", p["ng_2m"])


def bench_step(out):
    """step.dat: VOUT under a 10 uA -> 2 mA step (1 us edge) starting at t_up, and back at t_dn.
    The times come from the deck's stimulus (step_times.dat), never from a crossing."""
    times = load_params("step_times.txt")
    tab = load_file("step.dat")
    t = column(tab, "time", "step.dat")
    v = column(tab, "v(vout)", "step.dat")
    t_up, t_dn, t_end = times["t_up"], times["t_dn"], times["t_end"]
    v0 = value_at(t, v, t_up)
    out("undershoot_mv", 1e3 * extreme_dev(t, v, t_up, t_dn, v0, -1))
    v1 = value_at(t, v, t_dn)
    out("overshoot_mv", 1e3 * extreme_dev(t, v, t_dn, t_end, v1, +1))
    out("recover_us", 1e6 * settle_time(t, v, t_dn, 0.985, 1.015, t_end))


def bench_line(out):
    """line_0.dat, line_2m.dat: VIN steps at step1, step2, step3 (2 us edges) at no load and 2 mA.
    For each step: peak_mv, the largest deviation from VOUT just before it, with its sign,
    settle_us, the time until VOUT stays inside 1.000 V +-15 mV, before the next step, and
    reversals, the turns of VOUT by more than REVERSAL_V within 10 us of the step."""
    times = load_params("line_times.txt")
    starts = [times[k] for k in sorted(times) if k.startswith("step")]
    if not starts:
        raise MeasureError("line_times.txt: no step")
    ends = starts[1:] + [times["t_end"]]
    for load in ("0", "2m"):
        p = f"line_{load}.dat"
        tab = load_file(p)
        t = column(tab, "time", p)
        v = column(tab, "v(vout)", p)
        for t0, t1 in zip(starts, ends):
            v0 = value_at(t, v, t0)
            out("peak_mv", 1e3 * worst_error(t, v, t0, t1, v0))
            out("settle_us", 1e6 * settle_time(t, v, t0, VOUT_NOM - BAND, VOUT_NOM + BAND, t1))
            out("reversals", reversals(t, v, t0, min(t0 + 10e-6, t1), REVERSAL_V))


def bench_hold_edge(out):
    """hold_edge.dat: one row per case (offset_mv t_find t_hold code vout_find vout_hold), the code
    found by the search at t_find and VOUT with it at t_find and at t_hold. A code at an end of the
    range means that the case left the range, where the figure means nothing."""
    p = "hold_edge.dat"
    if not os.path.isfile(p):
        raise MeasureError(f"{p}: missing")
    with open(p) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if not lines or lines[0] != ["offset_mv", "t_find", "t_hold", "code", "vout_find", "vout_hold"]:
        raise MeasureError(f"{p}: unexpected header")
    if len(lines) != 5:
        raise MeasureError(f"{p}: four cases expected, found {len(lines) - 1}")
    for row in lines[1:]:
        try:
            _, _, _, code, v_find, v_hold = (float(x) for x in row)
        except ValueError:
            raise MeasureError(f"{p}: unparsed line {' '.join(row)!r}") from None
        if code != int(code) or not 0 < code < 63:
            raise MeasureError(f"{p}: code {code:g} is not inside the trim range")
        out("code", int(code))
        out("err_find_mv", 1e3 * (v_find - VOUT_NOM))
        out("err_mv", 1e3 * (v_hold - VOUT_NOM))


TRIM_CODES = np.array(list(range(0, 64, 2)) + [63])


def bench_trim(out):
    """trim.dat: VOUT in RUN at every second code and at 63 (columns code, v(vout)), no load.
    trim_cal.txt: cal_code, the code that the search ends on when run on operating points in
    calibration (it keeps a trial bit while nd is above VREF). The closed loop's best code is taken
    from VOUT interpolated between the codes run, which are 0.5 to 0.9 mV apart."""
    tab = load_file("trim.dat")
    code = column(tab, "code", "trim.dat")
    v = column(tab, "v(vout)", "trim.dat")
    if code.size != TRIM_CODES.size or np.any(code != TRIM_CODES):
        raise MeasureError("trim.dat: codes 0, 2, ..., 62, 63 expected in order")
    steps = np.diff(v) / np.diff(code) * 1e3
    out("lsb_mv", abs(v[-1] - v[0]) * 1e3 / 63)
    out("step_max_mv", float(np.max(np.abs(steps))))
    out("step_min_mv", float(np.min(np.abs(steps))))
    out("span_mv", (v[-1] - v[0]) * 1e3)
    cal = load_params("trim_cal.txt")
    if "cal_code" not in cal:
        raise MeasureError("trim_cal.txt: no cal_code")
    cal_code = int(cal["cal_code"])
    if cal_code != cal["cal_code"] or not 0 <= cal_code <= 63:
        raise MeasureError(f"trim_cal.txt: cal_code {cal['cal_code']} is not a code")
    every = np.interp(np.arange(64), code, v)
    best_code = int(np.argmin(np.abs(every - VOUT_NOM)))
    out("cal_code", cal_code)
    out("best_code", best_code)
    out("cal_error_codes", cal_code - best_code)
    out("cal_vout_mv", 1e3 * (every[cal_code] - VOUT_NOM))


def load_params(path):
    """name value lines written by a deck (echo ... > file)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    d = {}
    with open(path) as f:
        for ln in f:
            if not ln.strip():
                continue
            parts = ln.split()
            if len(parts) != 2:
                raise MeasureError(f"{path}: unparsed line {ln.strip()!r}")
            try:
                d[parts[0]] = float(parts[1])
            except ValueError:
                raise MeasureError(f"{path}: unparsed value {ln.strip()!r}") from None
    return d


VOUT_NOM = 1.000
BAND = 0.015
REVERSAL_V = 0.005


def code_at(tab, t, t0, path, pins="v(xdut.c{k})"):
    """A 6-bit code from logic-level lines (the read-back c5..c0 by default) at t0."""
    vin = value_at(t, column(tab, "v(vin)", path), t0)
    code = 0
    for k in range(5, -1, -1):
        v = value_at(t, column(tab, pins.format(k=k), path), t0)
        if 0.25 * vin < v < 0.75 * vin:
            raise MeasureError(f"{path}: code bit {k} at {v:.3f} V is not a logic level")
        code = 2 * code + (v > 0.5 * vin)
    return code


def ready_time(t, rdy, vin, t_ref, t_end):
    """First time after t_ref at which RDY is above half of VIN and stays so until t_end."""
    sel = (t >= t_ref) & (t <= t_end)
    hi = rdy[sel] > 0.5 * vin[sel]
    if not hi.any() or not hi[-1]:
        raise MeasureError("RDY is not high at the end of the window")
    lo = np.nonzero(~hi)[0]
    return float(t[sel][lo[-1] + 1]) if lo.size else float(t_ref)


LOGIC_NOT_LOADED = ("d_cosim failed to load", "Cannot open shared library")


def check_logic_loaded(log="run.log"):
    """A whole-circuit run whose d_cosim library did not load goes on with every logic output at
    0 and no error status from ngspice: fail it by name rather than by a missing RDY."""
    if not os.path.isfile(log):
        if os.environ.get("SIGNOFF_DIR"):
            raise MeasureError(f"{log}: missing")
        return
    with open(log, errors="replace") as f:
        text = f.read()
    for pattern in LOGIC_NOT_LOADED:
        if pattern in text:
            raise MeasureError(f"{log}: the calibration logic's library was not loaded "
                               f"({pattern!r}); build it with `make cosim`")


def bench_enable(out):
    check_logic_loaded()
    p = "enable.dat"
    tt = load_params("enable_times.txt")
    tab = load_file(p)
    t = column(tab, "time", p)
    v = column(tab, "v(vout)", p)
    vin = column(tab, "v(vin)", p)
    t_en = tt["t_en"]
    t_rdy = ready_time(t, column(tab, "v(rdy)", p), vin, t_en, tt["run1"])
    t_set = settle_time(t, v, t_en, VOUT_NOM - BAND, VOUT_NOM + BAND, tt["run1"])
    out("t_us", 1e6 * max(t_rdy - t_en, t_set))
    v_run = mean_between(t, v, tt["run0"], tt["run1"])
    out("vout_v", v_run)
    out("trimmed_mv", 1e3 * (v_run - VOUT_NOM))
    out("err_mv", 1e3 * worst_error(t, v, tt["run0"], tt["run1"], VOUT_NOM))
    out("iq_ua", 1e6 * mean_between(t, column(tab, "ivin", p), tt["run0"], tt["run1"]))
    out("code", code_at(tab, t, tt["run1"], p))
    out("untrimmed_mv", 1e3 * (mean_between(t, v, tt["byp0"], tt["byp1"]) - VOUT_NOM))
    for a, b in (("load0", "load1"), ("vstep0", "vstep1"), ("end0", "end1")):
        out("err_mv", 1e3 * worst_error(t, v, tt[a], tt[b], VOUT_NOM))


def bench_power_up(out):
    """VIN ramps 0 -> vdd in t_ramp from t0 with EN high; then EN-low pulses, each followed by a
    recalibration. t_us from t_ref = t0 + t_ramp*1.15/vdd (review R9); t_pulse_us from each EN
    rise. Each needs RDY high and VOUT inside the band for good by the end of its window."""
    check_logic_loaded()
    p = "power_up.dat"
    tt = load_params("power_up_times.txt")
    tab = load_file(p)
    t = column(tab, "time", p)
    v = column(tab, "v(vout)", p)
    vin = column(tab, "v(vin)", p)
    rdy = column(tab, "v(rdy)", p)
    t_ref = tt["t0"] + tt["t_ramp"] * 1.15 / tt["vdd"]
    t_rdy = ready_time(t, rdy, vin, t_ref, tt["w0"])
    t_set = settle_time(t, v, t_ref, VOUT_NOM - BAND, VOUT_NOM + BAND, tt["w0"])
    out("t_us", 1e6 * max(t_rdy - t_ref, t_set))
    k = 1
    while f"en{k}" in tt:
        t_en, t_w = tt[f"en{k}"], tt[f"w{k}"]
        if f"search{k}" in tt:
            t_s = tt[f"search{k}"]
            trial = code_at(tab, t, t_s, p)
            if value_at(t, rdy, t_s) > 0.5 * value_at(t, vin, t_s) or trial == 32:
                raise MeasureError(f"EN-low pulse {k} at {t_s * 1e6:.1f} us is not inside SEARCH "
                                   f"(RDY high or code at mid-scale)")
            out("search_code", trial)
        t_rdy = ready_time(t, rdy, vin, t_en, t_w)
        t_set = settle_time(t, v, t_en, VOUT_NOM - BAND, VOUT_NOM + BAND, t_w)
        out("t_pulse_us", 1e6 * max(t_rdy - t_en, t_set))
        k += 1
    if k == 1:
        raise MeasureError("power_up_times.txt: no EN-low pulse")


HOLD_SETTLE = 1e-3  # V: a held-code window must be static


def bench_hold(out):
    """hold_1.dat: calibration at 0 C; hold_2.dat: at 85 C with the 0 C code forced from t_frc;
    hold_3.dat: at 0 C with the 85 C code forced. err_mv in four windows of trans 2 and 3."""
    check_logic_loaded()
    tt = load_params("hold_times.txt")
    tabs = []
    for k in (1, 2, 3):
        p = f"hold_{k}.dat"
        tab = load_file(p)
        tabs.append((p, tab, column(tab, "time", p)))
    found = []
    for p, tab, t in tabs:
        found.append(code_at(tab, t, tt["t_read"], p))
    out("code_cold", found[0])
    out("code_hot", found[1])
    out("code_cold_again", found[2])
    for (p, tab, t), want in ((tabs[1], found[0]), (tabs[2], found[1])):
        vin = column(tab, "v(vin)", p)
        for a in ("lo0", "lo2", "hi2", "hi0"):
            t0, t1 = tt[a + "_0"], tt[a + "_1"]
            if value_at(t, column(tab, "v(fen)", p), t0) < 0.5 * value_at(t, vin, t0):
                raise MeasureError(f"{p}: the force input is low at {t0:g} s")
            got = code_at(tab, t, t0, p, pins="v(f{k})")
            if got != want:
                raise MeasureError(f"{p}: applied code {got} is not the code found ({want})")
            if value_at(t, column(tab, "v(rdy)", p), t1) < 0.5 * value_at(t, vin, t1):
                raise MeasureError(f"{p}: RDY is low at {t1:g} s")
            v = column(tab, "v(vout)", p)
            t_change = tt[a + "_c"]
            level = mean_between(t, v, t0, t1)
            settle = settle_time(t, v, t_change, level - HOLD_SETTLE, level + HOLD_SETTLE, t1)
            if t_change + settle > t0:
                raise MeasureError(f"{p}: VOUT has not settled within {HOLD_SETTLE * 1e3:g} mV "
                                   f"before window {a} ({settle * 1e6:.1f} us after {t_change:g} s)")
            out("settle_us", 1e6 * settle)
            out("err_mv", 1e3 * worst_error(t, v, t0, t1, VOUT_NOM))
        out("applied", want)


# BROWN-OUT
VIN_GOOD = 1.15       # V: the lowest VIN of the range; a dip has ended once VIN is back above it
TRIP_TOP = 1.12       # V: top of the falling trip's window; detection is timed from this crossing


def logic_high(y, vin):
    """A logic output of a cell on VIN is high above half of VIN; below 0.5 V of VIN the cells
    drive nothing defined, so such samples read low."""
    return (y > 0.5 * vin) & (vin > 0.5)


def first_high(t, y, vin, t0, t1):
    """First time in [t0, t1] at which the output y is high, or None."""
    sel = np.nonzero((t >= t0) & (t <= t1))[0]
    if sel.size == 0:
        raise MeasureError(f"window {t0:g}..{t1:g} s holds no sample")
    hi = logic_high(y[sel], vin[sel])
    return float(t[sel][np.argmax(hi)]) if hi.any() else None


def count_edges(t, y, vin, t0, t1, rising):
    """Rising (or falling) edges of a logic output in [t0, t1]."""
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 2:
        raise MeasureError(f"window {t0:g}..{t1:g} s holds too few samples")
    hi = logic_high(y[sel], vin[sel]).astype(int)
    steps = np.diff(hi)
    return int(np.sum(steps == (1 if rising else -1)))


def dip_recovery(t, v, vin, rdy, t_ret, t_end):
    """Time from VIN's return above 1.15 V until RDY is high and VOUT is inside the band for good,
    and the time at which RDY rose."""
    if value_at(t, rdy, t_ret) > 0.5 * value_at(t, vin, t_ret):
        raise MeasureError(f"RDY is high when VIN returns at {t_ret:g} s: the dip was not flagged")
    t_rdy = ready_time(t, rdy, vin, t_ret, t_end)
    t_set = settle_time(t, v, t_ret, VOUT_NOM - BAND, VOUT_NOM + BAND, t_end)
    return max(t_rdy - t_ret, t_set), t_rdy


def bench_brownout(out):
    """VIN steps inside the range (no flag may rise), then dips a (1.06 V, 10 us), b (0.5 V, 2 us)
    and c (0 V, 2 us, with the scrambled start) at 0.1 V/us, CLK running. For each dip: BO from VIN
    crossing 1.12 V, recovery from VIN back above 1.15 V, and for dip a the lowest VOUT until RDY."""
    check_logic_loaded()
    p = "brownout.dat"
    tt = load_params("brownout_times.txt")
    tab = load_file(p)
    t = column(tab, "time", p)
    v = column(tab, "v(vout)", p)
    vin = column(tab, "v(vin)", p)
    rdy = column(tab, "v(rdy)", p)
    bo = column(tab, "v(bo)", p)
    vdd, slope = tt["vdd"], tt["slope"]

    s0, s1 = tt["steps0"], tt["steps1"]
    if value_at(t, rdy, s0) < 0.5 * value_at(t, vin, s0):
        raise MeasureError(f"RDY is not high at {s0:g} s: the first calibration has not ended")
    code0 = code_at(tab, t, s0, p)
    out("code", code0)
    trips = (count_edges(t, bo, vin, s0, s1, rising=True)
             + count_edges(t, rdy, vin, s0, s1, rising=False)
             + int(value_at(t, bo, s0) > 0.5 * value_at(t, vin, s0))
             + int(code_at(tab, t, s1, p) != code0))
    out("false_trips", trips)

    for k in "abc":
        fall, low, up, end = tt[f"{k}_fall"], tt[f"{k}_low"], tt[f"{k}_up"], tt[f"{k}_end"]
        t_trip = fall + (vdd - TRIP_TOP) / slope
        t_ret = up + (VIN_GOOD - low) / slope
        if value_at(t, bo, fall) > 0.5 * value_at(t, vin, fall):
            raise MeasureError(f"dip {k}: BO is high before VIN falls")
        t_bo = first_high(t, bo, vin, fall, t_ret)
        if t_bo is None:
            raise MeasureError(f"dip {k}: BO did not rise")
        out("detect_us", 1e6 * (t_bo - t_trip))
        recovery, t_rdy = dip_recovery(t, v, vin, rdy, t_ret, end)
        out("recovery_us", 1e6 * recovery)
        if value_at(t, bo, end) > 0.5 * value_at(t, vin, end):
            raise MeasureError(f"dip {k}: BO is still high at {end:g} s")
        if k == "a":
            sel = (t >= t_ret) & (t <= t_rdy)
            out("vout_min_v", float(v[sel].min()) if sel.any() else value_at(t, v, t_ret))
        out("code", code_at(tab, t, end, p))


DIP_LOW_STATE_V = 1.08  # V: VIN at which the detector's falling trip is expected (nominal)


def bench_dips(out):
    """dips_1.dat: undisturbed start; dips_2.dat: VIN at 0.8 V over the first strobe; dips_3.dat:
    the same dip in RELEASE. Each disturbed start must end on the undisturbed code within one LSB,
    RDY high and VOUT inside the band within 100 us of VIN's return above 1.15 V."""
    check_logic_loaded()
    tt = load_params("dips_times.txt")
    slope, low = tt["slope"], tt["low"]
    p = "dips_1.dat"
    tab = load_file(p)
    t = column(tab, "time", p)
    t_read = float(t[-1])
    if value_at(t, column(tab, "v(rdy)", p), t_read) < 0.5 * value_at(t, column(tab, "v(vin)", p), t_read):
        raise MeasureError(f"{p}: RDY is not high at the end of the undisturbed start")
    code_ref = code_at(tab, t, t_read, p)
    out("code", code_ref)
    for k, name in ((2, "strobe"), (3, "release")):
        p = f"dips_{k}.dat"
        tab = load_file(p)
        t = column(tab, "time", p)
        v = column(tab, "v(vout)", p)
        vin = column(tab, "v(vin)", p)
        rdy = column(tab, "v(rdy)", p)
        fall, up, end = tt[f"{name}_fall"], tt[f"{name}_up"], tt[f"{name}_end"]
        if end > t[-1] + 1e-9:
            raise MeasureError(f"{p}: ends at {t[-1]:g} s, before {end:g} s")
        if value_at(t, rdy, fall) > 0.5 * value_at(t, vin, fall):
            raise MeasureError(f"{p}: RDY is high when VIN falls: the dip is not in the calibration")
        if name == "release":
            t_state = fall + (tt["vdd"] - DIP_LOW_STATE_V) / slope
            if value_at(t, column(tab, "v(xdut.ss)", p), t_state) < 0.5 * value_at(t, vin, t_state):
                raise MeasureError(f"{p}: the dip at {fall:g} s is not in RELEASE")
        elif code_at(tab, t, fall, p) != 32:
            raise MeasureError(f"{p}: the dip at {fall:g} s is not at the first strobe (code not 32)")
        t_ret = up + (VIN_GOOD - low) / slope
        recovery, _ = dip_recovery(t, v, vin, rdy, t_ret, end)
        out("recovery_us", 1e6 * recovery)
        out("code_error", code_at(tab, t, end, p) - code_ref)


load_file = load

BENCHES = {"enable": bench_enable, "power_up": bench_power_up, "loop": bench_loop, "psrr": bench_psrr, "dc": bench_dc, "step": bench_step,
           "trim": bench_trim, "hold": bench_hold, "line": bench_line,
           "hold_edge": bench_hold_edge, "brownout": bench_brownout, "dips": bench_dips}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    # signoff starts a post in the project's root and names the run folder in SIGNOFF_DIR
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir:
        os.chdir(run_dir)
    lines = []

    def out(name, value):
        lines.append(f"{name.strip()} = {value:.6g}")

    try:
        BENCHES[argv[1]](out)
    except MeasureError as e:
        print(f"measure.py {argv[1]}: {e}", file=sys.stderr)
        return 1
    for ln in lines:
        print(ln)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
