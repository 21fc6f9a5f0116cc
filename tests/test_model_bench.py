import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model as mb  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_table(path, head, rows):
    with open(path, "w") as f:
        f.write(" " + " ".join(head) + "\n")
        for r in rows:
            f.write(" " + " ".join(f"{x:.12e}" for x in r) + "\n")


# BALANCE CODE

def test_balance_between_codes():
    assert mb.balance_code(31, 0.3, -0.1) == pytest.approx(31.75)
    assert mb.balance_code(31, 0.1, -0.3) == pytest.approx(31.25)


def test_balance_at_the_ends():
    assert mb.balance_code(0, -0.2, -0.4) == -0.5
    assert mb.balance_code(63, 0.2, None) == 63.5


def test_balance_without_a_crossing_fails():
    with pytest.raises(MeasureError):
        mb.balance_code(31, -0.3, 0.1)
    with pytest.raises(MeasureError):
        mb.balance_code(31, 0.3, 0.1)


# VIN-GOOD TRIPS

def test_trip_rising_and_falling():
    up = np.arange(0.95, 1.2505, 0.001)
    vok_up = np.where(up >= 1.1, up, 0.0)
    assert mb.trip(up, vok_up) == pytest.approx(1.0995, abs=6e-4)
    down = up[::-1]
    vok_down = np.where(down >= 1.08, down, 0.0)
    assert mb.trip(down, vok_down) == pytest.approx(1.0795, abs=6e-4)


def test_trip_without_a_change_fails():
    v = np.linspace(0.95, 1.25, 31)
    with pytest.raises(MeasureError):
        mb.trip(v, np.zeros_like(v))


# CROSSINGS AND FILES

def test_first_crossing():
    t = np.linspace(0, 10e-6, 101)
    y = 0.1e6 * t
    assert mb.first_crossing(t, y, 0.5, 1e-6) == pytest.approx(5e-6)
    with pytest.raises(MeasureError):
        mb.first_crossing(t, y, 2.0, 0)


def test_load_sweep(tmp_path):
    p = tmp_path / "s.dat"
    write_table(p, ["v-sweep", "v(vok)"], [(1.2, 1.2), (1.1, 1.1), (1.0, 0.0)])
    d = mb.load_sweep(str(p))
    assert list(d["v-sweep"]) == [1.2, 1.1, 1.0]
    with pytest.raises(MeasureError):
        mb.load_sweep(str(tmp_path / "none.dat"))
    p.write_text(" v-sweep v(vok)\n 1.0 0.0\n 1.1 x\n 1.2 1.2\n")
    with pytest.raises(MeasureError):
        mb.load_sweep(str(p))


def test_read_model():
    text = "model_code = 31\nmodel_vout_0ma_v = 1.000200\nmodel_vout_2ma_v = 0.999600\n"
    figs = mb.read_model(text)
    assert figs["model_code"] == 31 and figs["model_vout_2ma_v"] == pytest.approx(0.9996)
    with pytest.raises(MeasureError):
        mb.read_model("model_code = 31\nmodel_vout_0ma_v = 1.0002\n")
    with pytest.raises(MeasureError):
        mb.read_model(text.replace("0.999600", "0.99x"))


# PARAMETERS FROM A RUN FOLDER

def block_run(tmp_path, blocks):
    (tmp_path / "blocks.txt").write_text("".join(f"{k} {v}\n" for k, v in blocks.items()))
    # one-pole loop gain 1000/(1 + jf/100 Hz): crossover near 100 kHz
    f = np.logspace(1, 8, 141)
    lg = 1000 / (1 + 1j * f / 100)
    with open(tmp_path / "model_loop.dat", "w") as fh:
        fh.write(" frequency v(inn) v(inn) v(inn_sw) v(inn_sw)\n")
        for fi, g in zip(f, lg):
            fh.write(f" {fi:.12e} 1 0 {-g.real:.12e} {-g.imag:.12e}\n")
    up = np.arange(0.95, 1.2505, 0.001)
    write_table(tmp_path / "model_vok_up.dat", ["v-sweep", "v(vok)"],
                [(v, v if v >= 1.1 else 0.0) for v in up])
    write_table(tmp_path / "model_vok_down.dat", ["v-sweep", "v(vok)"],
                [(v, v if v >= 1.08 else 0.0) for v in up[::-1]])
    sweep = np.arange(0.3, 1.2005, 0.001)
    write_table(tmp_path / "model_por_up.dat", ["v-sweep", "v(pok)", "v(vin)"],
                [(v, v if v >= 0.82 else 0.0, v) for v in sweep])
    # bok at 1.4 us (0.4 us after EN); VOUT rises at 0.1 V/us from the release
    t = np.linspace(0, 60e-6, 6001)
    bok = np.where(t >= 1.4e-6, 1.2, 0.0)
    vout = np.clip((t - mb.T_RELEASE) * 0.1e6, 0, 1.0)
    write_table(tmp_path / "model_release.dat", ["time", "v(vout)", "v(bok)", "v(vin)"],
                [(t[i], vout[i], bok[i], 1.2) for i in range(t.size)])


BLOCKS = {"vout_32": 1.0010, "vout_24": 0.9958, "vout_40": 1.0062, "vout_load": 1.0004,
          "vout_vother": 1.0015, "vin_vother": 1.30, "vin_vdd": 1.20, "cal_code": 31,
          "cal_dnd": 0.3, "cal_dnd_next": -0.1}


def test_parameters_known(tmp_path):
    block_run(tmp_path, BLOCKS)
    p = mb.parameters(str(tmp_path), 1.2, 27)
    assert p["vout_mid_v"] == pytest.approx(1.0010)
    assert p["lsb_mv"] == pytest.approx(0.65)
    assert p["cal_balance_code"] == pytest.approx(31.75)
    assert p["loadreg_mv_per_ma"] == pytest.approx(0.3)
    assert p["linereg_mv_per_v"] == pytest.approx(5.0)
    assert p["tau_us"] == pytest.approx(1e6 / (2 * math.pi * 1e5), rel=0.02)
    assert p["vok_rise_v"] == pytest.approx(1.0995, abs=6e-4)
    assert p["vok_fall_v"] == pytest.approx(1.0795, abs=6e-4)
    assert p["por_trip_v"] == pytest.approx(0.8195, abs=6e-4)
    assert p["bias_start_us"] == pytest.approx(0.4, abs=0.02)
    assert p["ss_v_per_us"] == pytest.approx(0.1, rel=0.01)


def test_parameters_signs(tmp_path):
    # VOUT rising with load and falling with VIN: both signs must follow
    block_run(tmp_path, dict(BLOCKS, vout_load=1.0016, vout_vother=1.0005))
    p = mb.parameters(str(tmp_path), 1.2, 27)
    assert p["loadreg_mv_per_ma"] == pytest.approx(-0.3)
    assert p["linereg_mv_per_v"] == pytest.approx(-5.0)


def test_parameters_missing_value(tmp_path):
    block_run(tmp_path, {k: v for k, v in BLOCKS.items() if k != "vout_load"})
    with pytest.raises(MeasureError):
        mb.parameters(str(tmp_path), 1.2, 27)


@pytest.mark.parametrize("name", ["model_release.dat", "model_por_up.dat"])
def test_parameters_missing_file(tmp_path, name):
    block_run(tmp_path, BLOCKS)
    os.remove(tmp_path / name)
    with pytest.raises(MeasureError):
        mb.parameters(str(tmp_path), 1.2, 27)


# THE TRANSISTORS' RUN

def whole_run(tmp_path, code, rdy_from):
    t = np.linspace(0, mb.T_FULL[1], 1201)
    vout = np.where(t < mb.T_LOAD, 1.002, 0.9995)
    rows = []
    for i in range(t.size):
        bits = [1.2 * ((code >> k) & 1) for k in range(5, -1, -1)]
        rows.append((t[i], vout[i], 1.2 if t[i] >= rdy_from else 0.0, 1.2, *bits))
    write_table(tmp_path / "model_whole.dat",
                ["time", "v(vout)", "v(rdy)", "v(vin)"] + [f"v(xdut.c{k})" for k in range(5, -1, -1)],
                rows)


def test_transistors_known(tmp_path):
    whole_run(tmp_path, 0b011101, 60e-6)
    tr = mb.transistors(str(tmp_path))
    assert tr["code"] == 29
    assert tr["vout_0ma_v"] == pytest.approx(1.002)
    assert tr["vout_2ma_v"] == pytest.approx(0.9995)


def test_transistors_without_rdy_fails(tmp_path):
    whole_run(tmp_path, 32, 100e-6)
    with pytest.raises(MeasureError):
        mb.transistors(str(tmp_path))
