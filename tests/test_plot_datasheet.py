import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import plot_datasheet as plots  # noqa: E402

SCRIPT = os.path.join(ROOT, "tools", "plot_datasheet.py")


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)


def write_table(path, head, rows):
    with open(path, "w") as f:
        f.write(head + "\n")
        for row in rows:
            f.write(" ".join(f"{x:.9g}" for x in row) + "\n")


# ------------------------------------------------------------ HISTOGRAM LEGEND

def test_spread_known_mean_and_three_sigma():
    mean, three_sigma = plots.spread([1.0, 2.0, 3.0, 4.0, 5.0])
    assert mean == pytest.approx(3.0)
    assert three_sigma == pytest.approx(3 * math.sqrt(2.5), rel=1e-9)   # n - 1, not n


def test_spread_keeps_the_sign_of_the_mean():
    mean, three_sigma = plots.spread([-4.0, -2.0, 0.0])
    assert mean == pytest.approx(-2.0)
    assert three_sigma == pytest.approx(6.0)


def test_spread_needs_two_samples():
    with pytest.raises(plots.MeasureError):
        plots.spread([1.0])


# ------------------------------------------------------------ SMALL SIGNAL

def write_ac(path, freq, columns):
    with open(path, "w") as f:
        f.write(" frequency " + " ".join(f"{c} {c}" for c in columns) + "\n")
        for k, fk in enumerate(freq):
            f.write(f" {fk:.9e} " + " ".join(f"{columns[c][k].real:.9e} {columns[c][k].imag:.9e}"
                                             for c in columns) + "\n")


def test_loop_gain_sign_and_size(tmp_path):
    freq = np.array([10.0, 100.0, 1000.0])
    write_ac(tmp_path / "loop_0.dat", freq,
             {"v(inn)": np.full(3, 1e-3 + 0j), "v(inn_sw)": np.full(3, -1 + 0j)})
    _, lg = plots.loop_gain(str(tmp_path / "loop_0.dat"))
    assert 20 * np.log10(np.abs(lg)) == pytest.approx([60, 60, 60])
    assert plots.phase_deg(lg) == pytest.approx([0, 0, 0], abs=1e-9)


def test_supply_rejection_is_positive_in_db(tmp_path):
    freq = np.array([10.0, 1e3, 1e5])
    write_ac(tmp_path / "psrr.dat", freq,
             {"v(vin)": np.full(3, 1 + 0j), "v(vout)": np.array([1e-3, 1e-2, 1.0]) + 0j})
    _, h = plots.supply_rejection(str(tmp_path / "psrr.dat"))
    assert -20 * np.log10(np.abs(h)) == pytest.approx([60, 40, 0])


# ------------------------------------------------------------ TRIM

def test_read_trim_known(tmp_path):
    codes = list(range(0, 64, 2)) + [63]
    write_table(tmp_path / "trim.dat", "code v(vout) v(nd)", [(c, 0.98 + 6.5e-4 * c, 0.4) for c in codes])
    (tmp_path / "trim_cal.txt").write_text("cal_code 27\n")
    code, vout, balance = plots.read_trim(str(tmp_path))
    assert balance == 27 and code[-1] == 63 and vout[1] == pytest.approx(0.9813)


def test_read_trim_needs_every_code_run(tmp_path):
    write_table(tmp_path / "trim.dat", "code v(vout) v(nd)",
                [(c, 0.98 + 6.5e-4 * c, 0.4) for c in range(0, 62, 2)])
    (tmp_path / "trim_cal.txt").write_text("cal_code 27\n")
    with pytest.raises(plots.MeasureError):
        plots.read_trim(str(tmp_path))


def test_read_trim_without_the_search_fails(tmp_path):
    codes = list(range(0, 64, 2)) + [63]
    write_table(tmp_path / "trim.dat", "code v(vout) v(nd)", [(c, 0.98 + 6.5e-4 * c, 0.4) for c in codes])
    with pytest.raises(plots.MeasureError):
        plots.read_trim(str(tmp_path))


# ------------------------------------------------------------ DECK AND LOGS

def test_pwl_with_params_and_suffixes(tmp_path):
    (tmp_path / "run.sp").write_text(
        "title\n.param t0=1u tramp=20u\n.param vdd=1.2\n.temp 85\n"
        ".param vother = {vdd < 1.225 ? 1.30 : 1.15}\n.param vhalf={vdd/2}\n"
        "Ven ven 0 pwl(0 0 {t0} 0 {t0+tramp} {vdd} 100u {vhalf}\n+ 100.1u 0)\n"
        "Iload vout 0 pwl(0 10u 20u 2m)\n")
    t, v = plots.pwl(str(tmp_path), "Ven")
    assert t == pytest.approx([0, 1e-6, 21e-6, 100e-6, 100.1e-6])
    assert v == pytest.approx([0, 0, 1.2, 0.6, 0])
    t, i = plots.pwl(str(tmp_path), "iload")
    assert i == pytest.approx([10e-6, 2e-3])
    assert plots.conditions(str(tmp_path)) == (pytest.approx(1.2), pytest.approx(85))


def test_pwl_garbled_fails(tmp_path):
    (tmp_path / "run.sp").write_text("title\nIload vout 0 pwl(0 10u 20u two)\n")
    with pytest.raises(plots.MeasureError):
        plots.pwl(str(tmp_path), "Iload")


def test_spans_known_edges():
    t = np.arange(10.0)
    mask = np.array([1, 1, 0, 0, 1, 1, 1, 0, 0, 1], bool)
    assert plots.spans(t, mask) == [(0, 2), (4, 7), (9, 9)]


def test_post_log_garbled_or_repeated_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("trimmed_mv = 0.5\nuntrimmed_mv = abc\n")
    with pytest.raises(plots.MeasureError):
        plots.figures(str(path))
    path.write_text("trimmed_mv = 0.5\ntrimmed_mv = 0.7\nerr_mv = 1\nerr_mv = 2\n")
    found = plots.figures(str(path))
    assert found["err_mv"] == [1, 2]
    with pytest.raises(plots.MeasureError):
        plots.single(found, "trimmed_mv", str(path))


# ------------------------------------------------------------ COMMAND LINE

def test_missing_spec_folder_fails(tmp_path):
    p = run(tmp_path / "none", tmp_path / "out")
    assert p.returncode != 0
    assert "none" in p.stderr


def test_empty_spec_folder_fails_every_plot(tmp_path):
    (tmp_path / "spec").mkdir()
    p = run(tmp_path / "spec", tmp_path / "out")
    assert p.returncode == 1
    for name, _ in plots.PLOTS:
        assert f"{name} not written" in p.stderr
    assert not list((tmp_path / "out").glob("*.png"))


def test_garbled_loop_data_fails(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt_vdd_1.15"
    folder.mkdir(parents=True)
    (folder / "loop_0.dat").write_text(
        " frequency v(inn) v(inn) v(inn_sw) v(inn_sw)\n 10 1 0 -1 0\n 20 1 0 x 0\n")
    p = run(tmp_path / "spec", tmp_path / "out")
    assert p.returncode == 1
    assert "loop.png not written" in p.stderr and "loop_0.dat: unparsed line" in p.stderr


def test_footnote_follows_the_simulated_netlists(tmp_path):
    def folder(name, text):
        (tmp_path / name).mkdir()
        (tmp_path / name / "cells.spice").write_text(text)
        return str(tmp_path / name)
    ext = folder("a", "* core, extracted by the project\n\n.subckt core A B\n.ends\n"
                      "* sg13g2_buf_1, extracted by Magic\n.subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    ext2 = folder("b", "* pass, extracted by the project\n* pass\n.subckt pass VIN ng\n.ends\n")
    sch = folder("c", ".subckt core VIN VSS\n.ends\n")
    mixed = folder("d", "* core, extracted by Magic\n.subckt core A\n.ends\n.subckt pass B\n.ends\n")
    wrong = folder("e", "* pass, extracted by Magic\n.subckt core A\n.ends\n")
    empty = folder("f", "* nothing\n")
    assert plots.netlist_of([ext, ext2]) == plots.NETLIST_EXTRACTED
    assert plots.netlist_of([sch]) == plots.NETLIST_SCHEMATIC
    assert plots.netlist_of([wrong]) == plots.NETLIST_SCHEMATIC
    for runs in ([ext, sch], [sch, ext], [mixed], [empty], [str(tmp_path / "none")]):
        with pytest.raises(plots.MeasureError):
            plots.netlist_of(runs)
