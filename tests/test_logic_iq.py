import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic_iq as li  # noqa: E402

RUN = """Circuit: logic_iq
i_stop                =  4.41000e-08 from=  7.00000e-06 to=  9.00000e-06
i_stop_na = 44.1
i_run_na = 612.5
"""


def test_figures_known():
    assert li.figures(RUN) == {"i_stop_na": 44.1, "i_run_na": 612.5}


def test_figures_missing_fails():
    with pytest.raises(li.MeasureError):
        li.figures(RUN.replace("i_run_na = 612.5\n", "logic_iq: rdy is low at 9 us\n"))


def test_figures_twice_fails():
    with pytest.raises(li.MeasureError):
        li.figures(RUN + "i_stop_na = 50\n")


def test_figures_garbled_fails():
    with pytest.raises(li.MeasureError):
        li.figures(RUN.replace("44.1", "4x.1"))


def test_deck_scales_with_vdd():
    text = li.deck("/h.lib", "/kit.spice", 1.3)
    assert ".include /kit.spice" in text and li.NETLIST in text
    assert "rdy_stop gt 0.65" in text
    assert "Vsup vsup 0 1.3" in text


def test_without_signoff_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic_iq.py")],
                       cwd=tmp_path, env=env, capture_output=True, text=True)
    assert r.returncode != 0 and "SIGNOFF_DIR" in r.stderr
