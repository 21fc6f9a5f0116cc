import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402

MEASURE = os.path.join(ROOT, "benches", "measure.py")


def write_tran(path, t, cols):
    with open(path, "w") as f:
        f.write(" time " + " ".join(cols) + "\n")
        for i in range(len(t)):
            f.write(f" {t[i]:.12e} " + " ".join(f"{cols[c][i]:.12e}" for c in cols) + "\n")


def write_ac(path, f, cols):
    with open(path, "w") as fh:
        fh.write(" frequency " + " ".join(f"{c} {c}" for c in cols) + "\n")
        for i in range(len(f)):
            fh.write(f" {f[i]:.12e} " + " ".join(
                f"{cols[c][i].real:.12e} {cols[c][i].imag:.12e}" for c in cols) + "\n")


def run(bench, cwd):
    p = subprocess.run([sys.executable, MEASURE, bench], cwd=cwd, capture_output=True, text=True)
    figs = {}
    for ln in p.stdout.splitlines():
        k, v = ln.split(" = ")
        figs.setdefault(k, []).append(float(v))
    return p.returncode, figs, p.stderr


# LOAD

def test_load_missing(tmp_path):
    with pytest.raises(m.MeasureError):
        m.load(str(tmp_path / "none.dat"))


def test_load_garbled(tmp_path):
    p = tmp_path / "g.dat"
    p.write_text(" time v(a)\n 0 1\n 1e-6 abc\n 2e-6 1\n")
    with pytest.raises(m.MeasureError):
        m.load(str(p))


def test_load_short_row(tmp_path):
    p = tmp_path / "g.dat"
    p.write_text(" time v(a)\n 0 1\n 1e-6\n 2e-6 1\n")
    with pytest.raises(m.MeasureError):
        m.load(str(p))


def test_load_time_not_rising(tmp_path):
    p = tmp_path / "g.dat"
    p.write_text(" time v(a)\n 0 1\n 2e-6 1\n 1e-6 1\n")
    with pytest.raises(m.MeasureError):
        m.load(str(p))


def test_load_ac_pairs(tmp_path):
    p = tmp_path / "a.dat"
    write_ac(str(p), [1.0, 10.0], {"v(x)": np.array([1 + 2j, 3 - 4j])})
    tab = m.load(str(p))
    assert tab["v(x)"][1] == 3 - 4j


# SMALL SIGNAL

def two_pole(f, fu0, fp):
    """Integrator with unity gain at fu0 times a pole at fp (gain 1e4 flat below 1 Hz)."""
    s = 1j * f
    return (fu0 / s) / (1 + s / fp) / (1 + 1e-4 * fu0 / s)


def test_crossover_known_pm():
    f = np.logspace(0, 8, 801)
    # with fp = fu0: |T| = 1 at fu0*0.786, pm = 90 - atan(0.786) = 51.8 deg
    fu, pm = m.crossover(f, two_pole(f, 1e5, 1e5))
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert fu == pytest.approx(1e5 * x, rel=0.01)
    assert pm == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.5)


def test_crossover_single_pole_is_90():
    f = np.logspace(0, 8, 801)
    fu, pm = m.crossover(f, two_pole(f, 2e5, 1e12))
    assert fu == pytest.approx(2e5, rel=0.01)
    assert pm == pytest.approx(90, abs=0.5)


def test_crossover_sign_swap_is_caught():
    f = np.logspace(0, 8, 801)
    _, pm = m.crossover(f, -two_pole(f, 1e5, 1e12))
    assert abs(pm - 90) > 100  # positive feedback does not read as 90 deg


def test_crossover_never_crosses():
    f = np.logspace(0, 3, 31)
    with pytest.raises(m.MeasureError):
        m.crossover(f, two_pole(f, 1e6, 1e12))


def test_gain_db_at():
    f = np.logspace(1, 5, 41)
    h = 100.0 / (1 + 1j * f / 1e4)
    assert m.gain_db_at(f, h, 1e3) == pytest.approx(20 * math.log10(100 / math.hypot(1, 0.1)), abs=0.01)
    with pytest.raises(m.MeasureError):
        m.gain_db_at(f, h, 1e6)


# TRANSIENT

def test_settle_known_entry_from_above_and_below():
    t = np.linspace(0, 100e-6, 10001)
    ref = 10e-6
    down = 1.0 + 0.2 * np.exp(-np.maximum(t - ref, 0) / 5e-6)   # enters 1.015 at 5u*ln(0.2/0.015)
    up = 1.0 - 0.2 * np.exp(-np.maximum(t - ref, 0) / 5e-6)
    want = 5e-6 * math.log(0.2 / 0.015)
    assert m.settle_time(t, down, ref, 0.985, 1.015) == pytest.approx(want, rel=0.002)
    assert m.settle_time(t, up, ref, 0.985, 1.015) == pytest.approx(want, rel=0.002)


def test_settle_already_inside_is_zero():
    t = np.linspace(0, 10e-6, 101)
    assert m.settle_time(t, np.full_like(t, 1.001), 1e-6, 0.985, 1.015) == 0.0


def test_settle_counts_the_last_entry():
    t = np.linspace(0, 100e-6, 1001)
    y = np.where((t > 20e-6) & (t < 30e-6), 1.1, 1.0)   # leaves the band 20..30 us
    got = m.settle_time(t, y, 5e-6, 0.985, 1.015)
    assert got == pytest.approx(25e-6, abs=0.2e-6)


def test_settle_never_fails():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(m.MeasureError):
        m.settle_time(t, np.full_like(t, 0.5), 1e-6, 0.985, 1.015)


def test_extreme_dev_both_signs():
    t = np.linspace(0, 10e-6, 101)
    y = 1.0 - 0.08 * np.exp(-((t - 5e-6) / 1e-6) ** 2) + 0.03 * np.exp(-((t - 8e-6) / 0.5e-6) ** 2)
    assert m.extreme_dev(t, y, 0, 10e-6, 1.0, -1) == pytest.approx(0.08, abs=1e-3)
    assert m.extreme_dev(t, y, 0, 10e-6, 1.0, +1) == pytest.approx(0.03, abs=1e-3)



def test_reversals_known_counts():
    t = np.linspace(0, 10e-6, 2001)
    ramp = 1.0 + 0.003 * t / 10e-6                                # 3 mV, below the size
    assert m.reversals(t, ramp, 0, 10e-6, 0.005) == 0
    ring = 1.0 + 0.06 * np.exp(-t / 2e-6) * np.sin(2 * np.pi * t / 4e-6)
    # peaks near +36, -13, +4.9, -1.8 mV: swings of 49, 18 and 6.7 mV turn, 2.5 mV does not
    assert m.reversals(t, ring, 0, 10e-6, 0.005) == 3
    burst = 1.0 + np.where((t // 0.25e-6) % 2 == 0, 0.03, -0.03)   # 40 half periods of 60 mV
    assert m.reversals(t, burst, 0, 10e-6, 0.005) == 39
    assert m.reversals(t, burst, 0, 10e-6, 0.1) == 0              # size above the swing
    assert m.reversals(t, -burst, 0, 10e-6, 0.005) == 39           # sign swapped


def test_reversals_window_outside_fails():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(m.MeasureError):
        m.reversals(t, np.ones_like(t), 20e-6, 30e-6, 0.005)


def test_bench_line_burst_counted(tmp_path):
    t = np.linspace(0, 110e-6, 11001)
    v = np.full_like(t, 1.0)
    burst = (t > 50e-6) & (t < 52e-6)
    v[burst] += np.where(((t[burst] - 50e-6) // 0.25e-6) % 2 == 0, 0.03, -0.03)
    for load, trace in (("0", np.full_like(t, 1.0)), ("2m", v)):
        write_tran(str(tmp_path / f"line_{load}.dat"), t, {"v(vout)": trace, "v(vin)": np.full_like(t, 1.2)})
    (tmp_path / "line_times.txt").write_text("step1 20e-6\nstep2 50e-6\nstep3 80e-6\nt_end 110e-6\n")
    rc, figs, err = run("line", tmp_path)
    assert rc == 0, err
    assert figs["reversals"] == [0, 0, 0, 0, 8, 0]   # 8 half periods, then back
    assert max(figs["peak_mv"]) == pytest.approx(30, abs=0.5)

def test_mean_between_ramp():
    t = np.linspace(0, 10e-6, 11)
    y = t * 1e6          # 0..10
    assert m.mean_between(t, y, 2e-6, 6e-6) == pytest.approx(4.0, abs=1e-9)
    with pytest.raises(m.MeasureError):
        m.mean_between(t, y, 2e-6, 20e-6)


# BENCHES, THROUGH THE CLI

def _write_trim(tmp_path, v, codes=None):
    """VOUT at the codes that the trim deck runs (every second code and 63), from a curve given
    at every code."""
    codes = m.TRIM_CODES if codes is None else codes
    with open(tmp_path / "trim.dat", "w") as f:
        f.write("code v(vout)\n")
        for c in codes:
            f.write(f"{c} {v[c]:.9f}\n")


def _write_cal(tmp_path, code):
    (tmp_path / "trim_cal.txt").write_text(f"cal_code {code}\n")


def test_bench_trim_known_lsb(tmp_path):
    v = 0.978 + 0.0007 * np.arange(64)
    v[40:] += 0.0006           # one wide step (1.0 mV a code over codes 38..40), the next narrow
    v[42:] -= 0.0006           # (0.4 mV a code over codes 40..42)
    _write_trim(tmp_path, v)
    _write_cal(tmp_path, 19)
    rc, figs, _ = run("trim", tmp_path)
    assert rc == 0
    assert figs["lsb_mv"][0] == pytest.approx(0.7, abs=1e-4)
    assert figs["step_max_mv"][0] == pytest.approx(1.0, abs=1e-4)
    assert figs["step_min_mv"][0] == pytest.approx(0.4, abs=1e-4)


def test_bench_trim_falling_span_keeps_lsb_positive(tmp_path):
    _write_trim(tmp_path, 1.022 - 0.0007 * np.arange(64))
    _write_cal(tmp_path, 0)
    rc, figs, _ = run("trim", tmp_path)
    assert rc == 0 and figs["lsb_mv"][0] == pytest.approx(0.7, abs=1e-4)
    assert figs["span_mv"][0] == pytest.approx(-44.1, abs=1e-3)


@pytest.mark.parametrize("cross,best", [(40, 31), (25, 31)])
def test_bench_trim_calibration_code(tmp_path, cross, best):
    # VOUT crosses 1.000 V between codes 31 and 32 (nearer 31), an odd code that the deck does not
    # run; the search ended on `cross`
    v = 1.0 - 0.0007 * (31.3 - np.arange(64))
    _write_trim(tmp_path, v)
    _write_cal(tmp_path, cross)
    rc, figs, err = run("trim", tmp_path)
    assert rc == 0, err
    assert figs["cal_code"] == [cross] and figs["best_code"] == [best]
    assert figs["cal_error_codes"] == [cross - best]
    assert figs["cal_vout_mv"][0] == pytest.approx(0.7 * (cross - 31.3), abs=1e-3)


def test_bench_trim_missing_calibration_search_fails(tmp_path):
    _write_trim(tmp_path, 1.0 + 0.0007 * (np.arange(64) - 32))
    rc, figs, err = run("trim", tmp_path)
    assert rc != 0 and "trim_cal.txt" in err


@pytest.mark.parametrize("value", ["31.5", "64", "abc"])
def test_bench_trim_garbled_calibration_code_fails(tmp_path, value):
    _write_trim(tmp_path, 1.0 + 0.0007 * (np.arange(64) - 32))
    (tmp_path / "trim_cal.txt").write_text(f"cal_code {value}\n")
    rc, figs, err = run("trim", tmp_path)
    assert rc != 0 and not figs


def test_bench_trim_missing_codes_fail(tmp_path):
    _write_trim(tmp_path, np.full(64, 1.0), codes=range(0, 60, 2))
    _write_cal(tmp_path, 32)
    rc, figs, _ = run("trim", tmp_path)
    assert rc != 0 and not figs


@pytest.mark.parametrize("v0,v2", [(1.0021, 0.9990), (0.9990, 1.0021)])
def test_bench_dc_both_orders(tmp_path, v0, v2):
    (tmp_path / "dc.txt").write_text(
        f"vout_0 {v0}\nvout_2m {v2}\nvsd_2m 0.15\nvdsat_2m -0.12\nng_2m 0.6\n")
    rc, figs, _ = run("dc", tmp_path)
    assert rc == 0
    assert figs["loadreg_mv"][0] == pytest.approx(3.1, abs=1e-6)
    assert figs["pass_vsd_margin_mv"][0] == pytest.approx(30.0, abs=1e-6)


def test_bench_dc_garbled_fails(tmp_path):
    (tmp_path / "dc.txt").write_text("vout_0 1.0\nvout_2m\n")
    rc, figs, _ = run("dc", tmp_path)
    assert rc != 0 and not figs


def test_bench_step_known(tmp_path):
    t = np.linspace(0, 140e-6, 14001)
    v = np.full_like(t, 1.0)
    v -= 0.12 * np.exp(-((t - 25e-6) / 1e-6) ** 2)              # 120 mV dip after t_up
    rel = np.maximum(t - 60e-6, 0)
    v += np.where(t > 60e-6, 0.05 * np.exp(-rel / 4e-6) * np.minimum(rel / 0.5e-6, 1), 0)
    write_tran(str(tmp_path / "step.dat"), t, {"v(vout)": v})
    (tmp_path / "step_times.txt").write_text("t_up 20e-6\nt_dn 60e-6\nt_end 140e-6\n")
    rc, figs, err = run("step", tmp_path)
    assert rc == 0, err
    assert figs["undershoot_mv"][0] == pytest.approx(120, abs=0.5)
    assert figs["overshoot_mv"][0] == pytest.approx(50 * math.exp(-0.5 / 4), abs=1.0)
    assert figs["recover_us"][0] == pytest.approx(4 * math.log(0.05 / 0.015), abs=0.1)


def test_bench_step_missing_times_fail(tmp_path):
    t = np.linspace(0, 140e-6, 101)
    write_tran(str(tmp_path / "step.dat"), t, {"v(vout)": np.ones_like(t)})
    rc, figs, _ = run("step", tmp_path)
    assert rc != 0 and not figs


def test_bench_loop_and_psrr(tmp_path):
    f = np.logspace(1, 8, 141)
    for load in m.LOADS:
        lg = two_pole(f, 1e5, 1e5)
        vinn = np.ones_like(f, dtype=complex)
        write_ac(str(tmp_path / f"loop_{load}.dat"), f, {"v(inn)": vinn, "v(inn_sw)": -lg})
    rc, figs, err = run("loop", tmp_path)
    assert rc == 0, err
    assert len(figs["pm_deg"]) == 6
    assert figs["pm_deg"][0] == pytest.approx(51.8, abs=0.5)
    h = 0.01 / (1 + 1j * f / 1e5)   # -40 dB
    write_ac(str(tmp_path / "psrr.dat"), f, {"v(vin)": np.ones_like(f, dtype=complex), "v(vout)": h})
    rc, figs, err = run("psrr", tmp_path)
    assert rc == 0, err
    assert figs["psrr_db"][0] == pytest.approx(40.0, abs=0.01)


def test_bench_loop_missing_load_fails(tmp_path):
    rc, figs, _ = run("loop", tmp_path)
    assert rc != 0 and not figs


def test_unknown_bench_fails(tmp_path):
    rc, _, _ = run("nosuch", tmp_path)
    assert rc != 0


# WHOLE-CIRCUIT BENCHES

def _edit_column(path, name, fn):
    """Rewrite one column of a wrdata file in place: value = fn(time, value)."""
    lines = path.read_text().splitlines()
    i = lines[0].split().index(name)
    out = [lines[0]]
    for ln in lines[1:]:
        w = ln.split()
        w[i] = f"{fn(float(w[0]), float(w[i])):.12e}"
        out.append(" " + " ".join(w))
    path.write_text("\n".join(out) + "\n")


def _bits(code, vin, n):
    return {f"v(xdut.c{k})": np.full(n, vin * ((code >> k) & 1)) for k in range(6)}


def _enable_case(tmp_path, rdy_from=50e-6, code=26):
    t = np.arange(0, 205.05e-6, 0.1e-6)
    n = t.size
    v = np.where(t < 30e-6, 0.0, np.minimum(1.0, (t - 30e-6) / 10e-6))
    for a, b, lvl in ((40e-6, 122e-6, 1.002), (122e-6, 140e-6, 1.010), (140e-6, 162e-6, 0.995),
                      (162e-6, 182e-6, 0.998), (182e-6, 206e-6, 1.004)):
        v = np.where((t >= a) & (t < b), lvl, v)
    vin = np.full(n, 1.2)
    cols = {"v(vout)": v, "v(rdy)": np.where(t >= rdy_from, 1.2, 0.0), "v(vin)": vin,
            "ivin": np.full(n, 6e-6)}
    cols.update(_bits(code, 1.2, n))
    write_tran(tmp_path / "enable.dat", t, cols)
    (tmp_path / "enable_times.txt").write_text(
        "t_en 5e-6\nrun0 110e-6\nrun1 120e-6\nbyp0 132e-6\nbyp1 137e-6\nload0 155e-6\n"
        "load1 160e-6\nvstep0 175e-6\nvstep1 180e-6\nend0 200e-6\nend1 205e-6\n")


def test_bench_enable_known(tmp_path):
    _enable_case(tmp_path)
    rc, f, err = run("enable", tmp_path)
    assert rc == 0, err
    assert f["t_us"][0] == pytest.approx(45.0, abs=0.2)      # RDY at 50 us, t_en 5 us
    assert f["vout_v"][0] == pytest.approx(1.002, abs=1e-6)
    assert f["trimmed_mv"][0] == pytest.approx(2.0, abs=1e-3)
    assert f["untrimmed_mv"][0] == pytest.approx(10.0, abs=1e-3)
    assert f["err_mv"] == pytest.approx([2.0, -5.0, -2.0, 4.0], abs=1e-3)
    assert f["iq_ua"][0] == pytest.approx(6.0, rel=1e-6)
    assert f["code"][0] == 26


def test_bench_enable_settling_later_than_rdy(tmp_path):
    # RDY at 20 us but VOUT inside the band only from 39.85 us: the later one counts
    _enable_case(tmp_path, rdy_from=20e-6)
    rc, f, err = run("enable", tmp_path)
    assert rc == 0, err
    assert f["t_us"][0] == pytest.approx(39.85 - 5.0, abs=0.2)


def test_bench_enable_rdy_never_high_fails(tmp_path):
    _enable_case(tmp_path, rdy_from=1.0)
    rc, f, err = run("enable", tmp_path)
    assert rc != 0 and "RDY" in err


def test_bench_enable_mid_level_code_fails(tmp_path):
    _enable_case(tmp_path)
    _edit_column(tmp_path / "enable.dat", "v(xdut.c3)", lambda t, v: 0.6)
    rc, f, err = run("enable", tmp_path)
    assert rc != 0 and "logic level" in err


def test_bench_enable_missing_times_fail(tmp_path):
    _enable_case(tmp_path)
    (tmp_path / "enable_times.txt").unlink()
    rc, f, err = run("enable", tmp_path)
    assert rc != 0


def _power_up_case(tmp_path, vdd):
    t = np.arange(0, 200e-6, 0.1e-6)
    n = t.size
    vin = np.clip((t - 1e-6) / 20e-6, 0, 1) * vdd
    v = np.where(t < 60e-6, 0.5, 1.0)
    v = np.where((t >= 110e-6) & (t < 150e-6), 0.2, v)
    rdy = np.where(((t >= 70e-6) & (t < 110e-6)) | (t >= 145e-6), vdd, 0.0)
    write_tran(tmp_path / "power_up.dat", t, {"v(vout)": v, "v(rdy)": rdy, "v(vin)": vin})
    (tmp_path / "power_up_times.txt").write_text(
        f"t0 1e-6\nt_ramp 20e-6\nvdd {vdd}\nw0 100e-6\nen1 120e-6\nw1 199e-6\n")


@pytest.mark.parametrize("vdd", [1.2, 1.3])
def test_bench_power_up_known(tmp_path, vdd):
    _power_up_case(tmp_path, vdd)
    rc, f, err = run("power_up", tmp_path)
    assert rc == 0, err
    t_ref = 1.0 + 20.0 * 1.15 / vdd                     # the stimulus's instant, not a crossing
    assert f["t_us"][0] == pytest.approx(70.0 - t_ref, abs=0.2)
    assert f["t_pulse_us"][0] == pytest.approx(30.0, abs=0.2)   # VOUT back at 150 us, EN at 120


def test_bench_power_up_no_pulse_fails(tmp_path):
    _power_up_case(tmp_path, 1.2)
    (tmp_path / "power_up_times.txt").write_text("t0 1e-6\nt_ramp 20e-6\nvdd 1.2\nw0 100e-6\n")
    rc, f, err = run("power_up", tmp_path)
    assert rc != 0 and "pulse" in err


def _power_up_search_case(tmp_path, code, rdy_high=False):
    t = np.arange(0, 200e-6, 0.1e-6)
    vdd = 1.2
    vin = np.clip((t - 1e-6) / 20e-6, 0, 1) * vdd
    v = np.where(t < 60e-6, 0.5, 1.0)
    v = np.where((t >= 110e-6) & (t < 150e-6), 0.2, v)
    rdy = np.where(((t >= 70e-6) & (t < 110e-6)) | (t >= 145e-6), vdd, 0.0)
    if rdy_high:
        rdy = np.where((t >= 112e-6) & (t < 116e-6), vdd, rdy)
    cols = {"v(vout)": v, "v(rdy)": rdy, "v(vin)": vin}
    for k in range(6):
        bit = (code >> k) & 1
        cols[f"v(xdut.c{k})"] = np.where((t >= 110e-6) & (t < 120e-6), bit * vdd, 0.0)
    write_tran(tmp_path / "power_up.dat", t, cols)
    (tmp_path / "power_up_times.txt").write_text(
        f"t0 1e-6\nt_ramp 20e-6\nvdd {vdd}\nw0 100e-6\nsearch1 114e-6\nen1 120e-6\nw1 199e-6\n")


def test_bench_power_up_pulse_in_search(tmp_path):
    _power_up_search_case(tmp_path, 0b101100)
    rc, f, err = run("power_up", tmp_path)
    assert rc == 0, err
    assert f["search_code"] == [44]
    assert f["t_pulse_us"][0] == pytest.approx(30.0, abs=0.2)


@pytest.mark.parametrize("code, rdy_high", [(32, False), (44, True)])
def test_bench_power_up_pulse_outside_search_fails(tmp_path, code, rdy_high):
    _power_up_search_case(tmp_path, code, rdy_high)
    rc, f, err = run("power_up", tmp_path)
    assert rc != 0 and "SEARCH" in err


def _hold_case(tmp_path, cold=21, hot=25, applied2=None, rdy=True, late=3e-6):
    applied2 = cold if applied2 is None else applied2
    plan = ((1, None, [1.0] * 4), (2, applied2, [1.004, 0.998, 1.003, 1.006]),
            (3, hot, [0.996, 0.990, 0.993, 0.997]))
    for k, app, lv in plan:
        t = np.arange(0, 176.05e-6 if k > 1 else 72.05e-6, 0.1e-6)
        n = t.size
        v = np.full(n, 1.0)
        for (a, b), x in zip(((97e-6, 100e-6), (119e-6, 122e-6), (139e-6, 142e-6),
                              (173e-6, 176e-6)), lv):
            v = np.where((t >= a - late) & (t <= b + 1e-6), x, v)
        cols = {"v(vout)": v, "v(rdy)": np.full(n, 1.2 if rdy else 0.0), "v(vin)": np.full(n, 1.2),
                "v(fen)": np.where(t >= 74e-6, 1.2, 0.0) if app is not None else np.zeros(n)}
        for b in range(5, -1, -1):
            cols[f"v(f{b})"] = np.full(n, 1.2 * (((app or 0) >> b) & 1))
        found = (cold, hot, cold)[k - 1]
        cols.update(_bits(found, 1.2, n))
        write_tran(tmp_path / f"hold_{k}.dat", t, cols)
    (tmp_path / "hold_times.txt").write_text(
        "t_en 5e-6\nt_read 72e-6\nt_frc 74e-6\nlo0_c 77e-6\nlo0_0 97e-6\nlo0_1 100e-6\n"
        "lo2_c 101e-6\nlo2_0 119e-6\nlo2_1 122e-6\nhi2_c 124e-6\nhi2_0 139e-6\nhi2_1 142e-6\n"
        "hi0_c 143e-6\nhi0_0 173e-6\nhi0_1 176e-6\n")


def test_bench_hold_known(tmp_path):
    _hold_case(tmp_path)
    rc, f, err = run("hold", tmp_path)
    assert rc == 0, err
    assert f["code_cold"] == [21] and f["code_hot"] == [25] and f["code_cold_again"] == [21]
    assert f["applied"] == [21, 25]
    assert f["err_mv"] == pytest.approx([4, -2, 3, 6, -4, -10, -7, -3], abs=0.05)
    # each level arrives 3 us before its window: 94-77, 116-101, 136-124, 170-143 us
    assert f["settle_us"] == pytest.approx([17, 15, 12, 27] * 2, abs=0.15)


def test_bench_hold_unsettled_window_fails(tmp_path):
    # the levels arrive 0.5 us after each window opens: VOUT is still moving there
    _hold_case(tmp_path, late=-0.5e-6)
    rc, f, err = run("hold", tmp_path)
    assert rc != 0 and "not settled" in err


def test_bench_hold_wrong_applied_code_fails(tmp_path):
    _hold_case(tmp_path, applied2=20)
    rc, f, err = run("hold", tmp_path)
    assert rc != 0 and "applied code" in err


def test_bench_hold_rdy_low_fails(tmp_path):
    _hold_case(tmp_path, rdy=False)
    rc, f, err = run("hold", tmp_path)
    assert rc != 0 and "RDY" in err


def test_bench_hold_missing_file_fails(tmp_path):
    _hold_case(tmp_path)
    (tmp_path / "hold_3.dat").unlink()
    rc, f, err = run("hold", tmp_path)
    assert rc != 0


@pytest.mark.parametrize("bench,case", [("enable", "_enable_case"), ("hold", "_hold_case")])
def test_logic_library_not_loaded_fails(tmp_path, bench, case):
    globals()[case](tmp_path)
    (tmp_path / "run.log").write_text(
        "Instance: a.xdut.xlog.acosim   Message: d_cosim failed to load simulation binary "
        "/x/build/sar_cosim.so.\n")
    rc, f, err = run(bench, tmp_path)
    assert rc != 0 and "make cosim" in err and not f


def test_clean_run_log_passes(tmp_path):
    _enable_case(tmp_path)
    (tmp_path / "run.log").write_text("No. of Data Rows : 10\n")
    rc, f, err = run("enable", tmp_path)
    assert rc == 0, err


# WORST INSTANT IN A WINDOW

@pytest.mark.parametrize("up,down,want", [(0.020, 0.010, 20.0), (0.010, 0.020, -20.0)])
def test_worst_error_both_orders(up, down, want):
    # a ripple whose mean is near zero: the row holds every instant, so the peak counts
    t = np.linspace(0, 10e-6, 2001)
    ph = np.sin(2 * np.pi * t / 2e-6)
    v = 1.0 + np.where(ph > 0, up * ph, down * ph)
    assert 1e3 * m.worst_error(t, v, 1e-6, 9e-6, 1.0) == pytest.approx(want, abs=0.05)
    assert abs(1e3 * (m.mean_between(t, v, 1e-6, 9e-6) - 1.0)) < 7


def test_worst_error_window_outside_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(m.MeasureError):
        m.worst_error(t, np.ones(11), 0.5e-6, 2e-6, 1.0)


def test_bench_hold_ripple_in_window_fails(tmp_path):
    _hold_case(tmp_path)
    # one 18 mV dip inside window lo0: not a static window
    _edit_column(tmp_path / "hold_2.dat", "v(vout)",
                 lambda t, v: v - 0.018 if abs(t - 98e-6) < 0.05e-6 else v)
    rc, f, err = run("hold", tmp_path)
    assert rc != 0 and "not settled" in err


