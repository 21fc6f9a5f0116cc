import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from test_measure import run, write_tran  # noqa: E402

VDD = 1.2
SLOPE = 1e5
DIPS = {"a": (150e-6, 1.06, 10e-6, 270e-6), "b": (270e-6, 0.5, 2e-6, 390e-6),
        "c": (390e-6, 0.0, 2e-6, 515e-6)}
CODE = 0b100001


def vin_wave(t):
    pts = [(0, 0), (1e-6, VDD), (80e-6, VDD), (82e-6, 1.15), (90e-6, 1.15), (92e-6, 1.30),
           (100e-6, 1.30), (102e-6, 1.15), (110e-6, 1.15), (110.2e-6, 1.30), (120e-6, 1.30),
           (120.2e-6, 1.15), (130e-6, 1.15), (132e-6, VDD)]
    for fall, low, width, _ in DIPS.values():
        bottom = fall + (VDD - low) / SLOPE
        pts += [(fall, VDD), (bottom, low), (bottom + width, low), (bottom + width + (VDD - low) / SLOPE, VDD)]
    pts.append((515e-6, VDD))
    x, y = zip(*pts)
    return np.interp(t, x, y)


def brownout_case(tmp_path, detect, ready, settle, vout_dip=0.98, bo_glitch=False, rdy_glitch=False,
                  bo_missing="", bo_stuck=""):
    """detect, ready, settle: per dip, seconds after VIN crosses 1.12 V (BO) and after VIN is back
    above 1.15 V (RDY, VOUT inside the band)."""
    t = np.arange(0, 515e-6 + 1e-9, 0.05e-6)
    vin = vin_wave(t)
    rdy = np.where(t > 60e-6, 1.0, 0.0)
    bo = np.zeros_like(t)
    v = np.where(t > 40e-6, 1.0, 0.0)
    for k, (fall, low, width, end) in DIPS.items():
        bottom = fall + (VDD - low) / SLOPE
        t_trip = fall + (VDD - 1.12) / SLOPE
        t_ret = bottom + width + (1.15 - low) / SLOPE
        t_bo = t_trip + detect[k]
        t_rdy = t_ret + ready[k]
        win = (t >= t_bo) & (t < t_rdy)
        if k != bo_missing:
            bo[win] = 1.0
        if k == bo_stuck:
            bo[t >= t_bo] = 1.0
        rdy[win] = 0.0
        if k == "a":
            v[(t > t_ret) & (t < t_ret + settle[k])] = vout_dip
        else:
            v[(t > bottom) & (t < t_ret + settle[k])] = 0.0
    if bo_glitch:
        bo[(t > 95e-6) & (t < 95.5e-6)] = 1.0
    if rdy_glitch:
        rdy[(t > 112e-6) & (t < 112.5e-6)] = 0.0
    cols = {"v(vout)": v, "v(rdy)": rdy * vin, "v(bo)": bo * vin, "v(vin)": vin}
    for k in range(5, -1, -1):
        cols[f"v(xdut.c{k})"] = ((CODE >> k) & 1) * vin
    write_tran(str(tmp_path / "brownout.dat"), t, cols)
    times = {"vdd": VDD, "t_en": 5e-6, "steps0": 78e-6, "steps1": 145e-6, "slope": SLOPE}
    for k, (fall, low, width, end) in DIPS.items():
        times.update({f"{k}_fall": fall, f"{k}_low": low,
                      f"{k}_up": fall + (VDD - low) / SLOPE + width, f"{k}_end": end})
    (tmp_path / "brownout_times.txt").write_text("".join(f"{a} {b}\n" for a, b in times.items()))
    return run("brownout", str(tmp_path))


def test_brownout_known(tmp_path):
    rc, figs, err = brownout_case(tmp_path, {"a": 2e-6, "b": 3e-6, "c": 0.5e-6},
                                  {"a": 60e-6, "b": 75e-6, "c": 80e-6}, {"a": 20e-6, "b": 10e-6, "c": 90e-6})
    assert rc == 0, err
    assert figs["detect_us"] == pytest.approx([2.0, 3.0, 0.5], abs=0.06)
    # recovery is the later of RDY and VOUT's settling, in both orders
    assert figs["recovery_us"] == pytest.approx([60.0, 75.0, 90.0], abs=0.06)
    assert figs["vout_min_v"] == pytest.approx([0.98])
    assert figs["false_trips"] == [0]
    assert figs["code"] == [CODE] * 4


def test_brownout_vout_min_is_the_lowest(tmp_path):
    rc, figs, err = brownout_case(tmp_path, {"a": 2e-6, "b": 2e-6, "c": 2e-6},
                                  {"a": 60e-6, "b": 60e-6, "c": 60e-6}, {"a": 20e-6, "b": 1e-6, "c": 1e-6},
                                  vout_dip=0.5)
    assert rc == 0, err
    assert figs["vout_min_v"] == pytest.approx([0.5])


@pytest.mark.parametrize("glitch", ["bo", "rdy"])
def test_brownout_false_trip_counted(tmp_path, glitch):
    rc, figs, err = brownout_case(tmp_path, {"a": 2e-6, "b": 2e-6, "c": 2e-6},
                                  {"a": 60e-6, "b": 60e-6, "c": 60e-6}, {"a": 1e-6, "b": 1e-6, "c": 1e-6},
                                  bo_glitch=glitch == "bo", rdy_glitch=glitch == "rdy")
    assert rc == 0, err
    assert figs["false_trips"] == [1]


def test_brownout_unflagged_dip_fails(tmp_path):
    rc, _, err = brownout_case(tmp_path, {"a": 2e-6, "b": 2e-6, "c": 2e-6},
                               {"a": 60e-6, "b": 60e-6, "c": 60e-6}, {"a": 1e-6, "b": 1e-6, "c": 1e-6},
                               bo_missing="b")
    assert rc != 0 and "dip b" in err


def test_brownout_flag_left_high_fails(tmp_path):
    rc, _, err = brownout_case(tmp_path, {"a": 2e-6, "b": 2e-6, "c": 2e-6},
                               {"a": 60e-6, "b": 60e-6, "c": 60e-6}, {"a": 1e-6, "b": 1e-6, "c": 1e-6},
                               bo_stuck="c")
    assert rc != 0 and "still high" in err


def test_brownout_not_recovered_fails(tmp_path):
    rc, _, err = brownout_case(tmp_path, {"a": 2e-6, "b": 2e-6, "c": 2e-6},
                               {"a": 60e-6, "b": 60e-6, "c": 200e-6}, {"a": 1e-6, "b": 1e-6, "c": 1e-6})
    assert rc != 0


def test_brownout_missing_times_fail(tmp_path):
    brownout_case(tmp_path, {"a": 2e-6, "b": 2e-6, "c": 2e-6},
                  {"a": 60e-6, "b": 60e-6, "c": 60e-6}, {"a": 1e-6, "b": 1e-6, "c": 1e-6})
    (tmp_path / "brownout_times.txt").unlink()
    rc, _, err = run("brownout", str(tmp_path))
    assert rc != 0 and "missing" in err


# CALIBRATION DIPS

def dips_case(tmp_path, codes, ready, settle, release_state=True, strobe_code=32, ref_rdy=True):
    """codes: final code of trans 1, 2 and 3; ready, settle: after VIN's return (trans 2, 3)."""
    times = {"vdd": VDD, "t_en": 5e-6, "slope": SLOPE, "low": 0.8,
             "strobe_fall": 20e-6, "strobe_up": 29e-6, "strobe_end": 138e-6,
             "release_fall": 45e-6, "release_up": 54e-6, "release_end": 163e-6}
    (tmp_path / "dips_times.txt").write_text("".join(f"{a} {b}\n" for a, b in times.items()))
    for k, stop in ((1, 75e-6), (2, 138e-6), (3, 163e-6)):
        t = np.arange(0, stop + 1e-9, 0.05e-6)
        vin = np.full_like(t, VDD)
        rdy = np.where(t > 60e-6, 1.0, 0.0) if ref_rdy or k > 1 else np.zeros_like(t)
        ss = np.zeros_like(t)
        v = np.where(t > 40e-6, 1.0, 0.0)
        code = np.full(t.shape, codes[0] if k == 1 else strobe_code, dtype=int)
        if k > 1:
            name = "strobe" if k == 2 else "release"
            fall, up = times[f"{name}_fall"], times[f"{name}_up"]
            vin = np.interp(t, [0, fall, fall + 4e-6, up, up + 4e-6, 1], [VDD, VDD, 0.8, 0.8, VDD, VDD])
            t_ret = up + 3.5e-6
            rdy = np.where(t > t_ret + ready[k - 2], 1.0, 0.0)
            v = np.where(t > t_ret + settle[k - 2], 1.0, 0.9)
            code[t > t_ret] = codes[k - 1]
            if k == 3 and release_state:
                ss[(t > 35e-6) & (t < 59e-6)] = 1.0
        cols = {"v(vout)": v, "v(rdy)": rdy * vin, "v(bo)": 0 * vin, "v(vin)": vin,
                "v(xdut.lat_clk)": 0 * vin, "v(xdut.ss)": ss * vin}
        for b in range(5, -1, -1):
            cols[f"v(xdut.c{b})"] = ((code >> b) & 1) * vin
        write_tran(str(tmp_path / f"dips_{k}.dat"), t, cols)
    return run("dips", str(tmp_path))


def test_dips_known(tmp_path):
    rc, figs, err = dips_case(tmp_path, (33, 34, 31), (70e-6, 50e-6), (30e-6, 80e-6))
    assert rc == 0, err
    assert figs["code"] == [33]
    assert figs["code_error"] == [1, -2]
    assert figs["recovery_us"] == pytest.approx([70.0, 80.0], abs=0.06)


def test_dips_release_missed_fails(tmp_path):
    rc, _, err = dips_case(tmp_path, (33, 33, 33), (70e-6, 70e-6), (1e-6, 1e-6), release_state=False)
    assert rc != 0 and "RELEASE" in err


def test_dips_strobe_missed_fails(tmp_path):
    rc, _, err = dips_case(tmp_path, (33, 33, 33), (70e-6, 70e-6), (1e-6, 1e-6), strobe_code=48)
    assert rc != 0 and "strobe" in err


def test_dips_reference_not_ready_fails(tmp_path):
    rc, _, err = dips_case(tmp_path, (33, 33, 33), (70e-6, 70e-6), (1e-6, 1e-6), ref_rdy=False)
    assert rc != 0 and "undisturbed" in err


def test_dips_missing_tran_fails(tmp_path):
    dips_case(tmp_path, (33, 33, 33), (70e-6, 70e-6), (1e-6, 1e-6))
    (tmp_path / "dips_3.dat").unlink()
    rc, _, err = run("dips", str(tmp_path))
    assert rc != 0
