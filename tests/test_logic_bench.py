import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
FAULTS = os.path.join(HERE, "faults")
BENCH = os.path.join(ROOT, "tests", "logic", "logic_bench.sh")
RUNNER = os.path.join(ROOT, "model", "run.sh")
PARAMS_TT = os.path.join(CASES, "model_params_tt.txt")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_bench(tmp_path, rtl):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "out"))
    p = subprocess.run(["bash", BENCH, str(rtl)], capture_output=True, text=True, env=env,
                       timeout=300)
    return p.returncode, figures(p.stdout), p.stdout


def patched_rtl(tmp_path, patch, folder=CASES):
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "rtl", "sar.sv"), copy / "rtl" / "sar.sv")
    with open(os.path.join(folder, patch)) as f:
        subprocess.run(["patch", "-p1", "-s"], cwd=copy, stdin=f, check=True)
    return copy / "rtl" / "sar.sv"


def write_params(path, **changes):
    lines = []
    with open(PARAMS_TT) as f:
        for line in f:
            name = line.split()[0] if line.split() else ""
            if name in changes:
                if changes[name] is None:
                    continue
                line = f"{name} {changes[name]}\n"
            lines.append(line)
    path.write_text("".join(lines))
    return path


def run_model(tmp_path, params):
    p = subprocess.run(["bash", RUNNER, str(params), str(tmp_path / "model")],
                       capture_output=True, text=True, timeout=120)
    return p.returncode, figures(p.stdout), p.stdout + p.stderr


# ------------------------------------------------------------ logic bench

def test_bench_clean_design(tmp_path):
    code, figs, out = run_bench(tmp_path, os.path.join(ROOT, "rtl", "sar.sv"))
    assert code == 0, out
    assert figs["failures"] == 0, out
    assert figs["unknown_outputs"] == 0, out


def test_bench_wrong_code(tmp_path):
    code, figs, out = run_bench(tmp_path, patched_rtl(tmp_path, "sar_dec_polarity.patch"))
    assert code == 0, out
    assert figs["failures"] > 0
    assert re.search(r"balance 32\.170: code \d+, expected 32", out)


def test_bench_unknown_output(tmp_path):
    code, figs, out = run_bench(tmp_path, patched_rtl(tmp_path, "sar_lat_clk_unreset.patch"))
    assert code == 0, out
    assert figs["failures"] > 0 or figs["unknown_outputs"] > 0


def test_bench_second_rearm(tmp_path):
    code, figs, out = run_bench(tmp_path, patched_rtl(tmp_path, "logic_brown_copy.patch", FAULTS))
    assert code == 0, out
    assert figs["failures"] > 0
    assert "state sequence RUN WAIT SEARCH RELEASE RUN WAIT" in out
    assert figs["unknown_outputs"] == 0


def test_bench_missing_rtl(tmp_path):
    code, figs, _ = run_bench(tmp_path, tmp_path / "none.sv")
    assert code != 0
    assert "failures" not in figs


# ------------------------------------------------------------ model parameters

def test_model_missing_name(tmp_path):
    code, figs, out = run_model(tmp_path, write_params(tmp_path / "p.txt", tau_us=None))
    assert code != 0
    assert "no value for tau_us" in out
    assert "model_code" not in figs


def test_model_missing_por_trip(tmp_path):
    code, figs, out = run_model(tmp_path, write_params(tmp_path / "p.txt", por_trip_v=None))
    assert code != 0
    assert "no value for por_trip_v" in out
    assert "model_code" not in figs


@pytest.mark.parametrize("trip", [1.09, 0.0])
def test_model_por_trip_out_of_order(tmp_path, trip):
    code, figs, out = run_model(tmp_path, write_params(tmp_path / "p.txt", por_trip_v=trip))
    assert code != 0
    assert "por_trip_v must lie between 0 and vok_fall_v" in out
    assert "model_code" not in figs


def test_model_garbled_line(tmp_path):
    code, figs, out = run_model(tmp_path, write_params(tmp_path / "p.txt", lsb_mv="0.6.5"))
    assert code != 0
    assert "not a 'name value' line" in out
    assert "model_code" not in figs


def test_model_unknown_name(tmp_path):
    params = tmp_path / "p.txt"
    write_params(params)
    with open(params, "a") as f:
        f.write("gain_db 60\n")
    code, _, out = run_model(tmp_path, params)
    assert code != 0
    assert "unknown parameter gain_db" in out


def test_model_missing_file(tmp_path):
    code, _, _ = run_model(tmp_path, tmp_path / "none.txt")
    assert code != 0


# ------------------------------------------------------------ model equation

@pytest.mark.parametrize("balance, expected_code", [(40.3, 40), (20.6, 20)])
def test_model_vout_equation(tmp_path, balance, expected_code):
    vout_mid_v, lsb_mv, loadreg_mv_per_ma = 0.99, 0.5, 1.5
    params = write_params(tmp_path / "p.txt", vout_mid_v=vout_mid_v, lsb_mv=lsb_mv,
                          cal_balance_code=balance, loadreg_mv_per_ma=loadreg_mv_per_ma)
    code, figs, out = run_model(tmp_path, params)
    assert code == 0, out
    assert figs["model_code"] == expected_code
    vout_0ma = vout_mid_v + lsb_mv * (figs["model_code"] - 32) / 1000
    assert figs["model_vout_0ma_v"] == pytest.approx(vout_0ma, abs=0.1e-3)
    assert figs["model_vout_2ma_v"] == pytest.approx(vout_0ma - loadreg_mv_per_ma * 2 / 1000,
                                                     abs=0.1e-3)
    # bias 5 us, half a clock to the next edge, one more reset clock, OFF 1, WAIT 13, SEARCH 18,
    # RELEASE 24
    assert figs["model_rdy_us"] == pytest.approx(62.5, abs=0.01)
