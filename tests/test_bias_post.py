"""Tests of benches/post/bias.py: a known start time, a reference that never starts (issue: scored
as 0 us against its own leakage), bok low, the worse of two lines in both orders, an EN pulse that
does not stop the reference, and missing or garbled input, which must fail."""
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import bias as b  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "post", "bias.py")


def record(t_ip=5e-6, t_in=5e-6, level=100e-9, leak=0.2e-9, t_ref=1e-6, bok=1.2, pulse=None,
           stop=True):
    t = np.arange(0, 60e-6, 0.05e-6)
    ip = np.where(t >= t_ip, level, leak)
    inn = np.where(t >= t_in, level, leak)
    tlo, thi = (-1.0, -1.0) if pulse is None else pulse
    if pulse is not None and stop:
        ip = np.where((t >= tlo) & (t <= thi), leak, ip)
        inn = np.where((t >= tlo) & (t <= thi), leak, inn)
    return {"time": list(t), "ip": list(ip), "in": list(inn), "bok": [bok] * t.size,
            "vin": [1.2] * t.size, "en": [1.2] * t.size, "tref": [t_ref] * t.size,
            "tlo": [tlo] * t.size, "thi": [thi] * t.size}


def test_known_start():
    r = b.measure_case(record(t_ip=5e-6, t_in=5e-6, t_ref=1e-6))
    assert r["start_us"] == pytest.approx(4.0, abs=0.06)
    assert r["iref_na"] == pytest.approx(100.0, rel=1e-6)


def test_already_there_is_zero():
    assert b.measure_case(record(t_ip=0.5e-6, t_in=0.5e-6, t_ref=2e-6))["start_us"] == 0.0


@pytest.mark.parametrize("t_ip,t_in", [(3e-6, 9e-6), (9e-6, 3e-6)])
def test_worse_line_counts_both_orders(t_ip, t_in):
    assert b.measure_case(record(t_ip=t_ip, t_in=t_in, t_ref=1e-6))["start_us"] == \
        pytest.approx(8.0, abs=0.06)


def test_never_started_fails():
    # only leakage from the start: within 10 % of its own final value, so "0 if already there"
    # would score it 0 us; the absolute window around the design current must fail it
    with pytest.raises(b.CaseError, match="did not start"):
        b.measure_case(record(t_ip=1.0, t_in=1.0, bok=0.0))


def test_never_started_fails_even_with_bok_high():
    with pytest.raises(b.CaseError, match="did not start"):
        b.measure_case(record(t_ip=1.0, t_in=1.0))


def test_bok_low_fails():
    with pytest.raises(b.CaseError, match="bok"):
        b.measure_case(record(bok=0.1))


def test_pulse_that_does_not_stop_fails():
    with pytest.raises(b.CaseError, match="EN low"):
        b.measure_case(record(pulse=(30e-6, 32e-6), stop=False, t_ref=32e-6))


def test_pulse_known():
    r = b.measure_case(record(pulse=(30e-6, 32e-6), t_ref=32e-6))
    assert r["start_us"] == pytest.approx(0.0, abs=0.06)   # back at 32 us in this record


def write(path, data, cols=b.COLUMNS):
    with open(path, "w") as f:
        f.write(" ".join(cols) + "\n")
        for k in range(len(data["time"])):
            f.write(" ".join(f"{data[c][k]:.9e}" for c in cols) + "\n")


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)


def test_script_all_cases(tmp_path):
    for case in b.CASES:
        write(tmp_path / f"bias_{case}.txt", record(t_ip=7e-6, t_in=7e-6, t_ref=2e-6))
    p = run(tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr
    worst = [ln for ln in p.stdout.splitlines() if ln.startswith("start_worst_us = ")]
    assert len(worst) == 1 and float(worst[0].split(" = ")[1]) == pytest.approx(5.0, abs=0.06)


def test_script_missing_case_fails(tmp_path):
    for case in b.CASES[:-1]:
        write(tmp_path / f"bias_{case}.txt", record())
    p = run(tmp_path)
    assert p.returncode != 0 and "start_worst_us" not in p.stdout


def test_script_garbled_fails(tmp_path):
    for case in b.CASES:
        write(tmp_path / f"bias_{case}.txt", record())
    text = (tmp_path / "bias_en.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "bias_en.txt").write_text("\n".join(text) + "\n")
    p = run(tmp_path)
    assert p.returncode != 0


def test_script_wrong_columns_fail(tmp_path):
    for case in b.CASES:
        write(tmp_path / f"bias_{case}.txt", record())
    d = record()
    write(tmp_path / "bias_ramp1m.txt", d, cols=("time", "in", "ip", "bok", "vin", "en", "tref",
                                                 "tlo", "thi"))
    p = run(tmp_path)
    assert p.returncode != 0
