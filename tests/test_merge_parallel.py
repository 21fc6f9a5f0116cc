import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "merge_parallel.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_parallel as mp  # noqa: E402

P = "sg13_lv_pmos"


def finger(name, d, s, ad, as_, w="5u", g="ng", b="VIN"):
    return f"{name} {d} {g} {s} {b} {P} ad={ad} pd=5u as={as_} ps=6u w={w} l=0.13u pre_layout=0\n"


def devices(text):
    return [mp.parse(line) for line in text if line.startswith("X")]


@pytest.mark.parametrize("swap", [False, True])
def test_parallel_fingers_join_and_keep_each_net_area(swap):
    a = finger("X1", "VOUT", "VIN", "1p", "3p")
    b = finger("X2", "VIN", "VOUT", "2p", "4p") if swap else finger("X2", "VOUT", "VIN", "4p", "2p")
    [(name, (d, g, s, bulk), model, params)] = devices(mp.merge([a, b]))
    assert (d, s, params["m"]) == ("VIN", "VOUT", "2")
    # VIN carries 3p + 2p, VOUT 1p + 4p, as per-finger means
    assert mp.number(params["ad"]) == pytest.approx(2.5e-12)
    assert mp.number(params["as"]) == pytest.approx(2.5e-12)
    assert mp.number(params["pd"]) == pytest.approx(6e-6 if not swap else 5.5e-6)


def test_other_sizes_and_nets_stay_apart():
    text = [finger("X1", "VOUT", "VIN", "1p", "1p"), finger("X2", "VOUT", "VIN", "1p", "1p", w="2u"),
            finger("X3", "a", "VIN", "1p", "1p"), finger("X4", "VOUT", "VIN", "1p", "1p", g="x")]
    assert len(devices(mp.merge(text))) == 4


def test_dummy_dropped_and_other_lines_kept():
    text = [".subckt pass VIN VOUT\n", finger("X1", "VIN", "VIN", "1p", "1p", g="VIN"),
            "X9 a b VSS rhigh l=25u w=0.5u b=0\n", "Cw0 VIN VOUT 1e-13\n", ".ends\n"]
    assert mp.merge(text) == [text[0]] + text[2:]


def test_garbled_parameter_fails():
    with pytest.raises(mp.NetlistError):
        mp.merge([f"X1 a g b VIN {P} ad=1p pd=1u as=1p ps=1u w=5u l=0.13u junk\n"])


def test_missing_or_empty_netlist_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    for path in (empty, tmp_path / "none.spice"):
        result = subprocess.run([sys.executable, SCRIPT, str(path), str(tmp_path / "out.spice")],
                                capture_output=True, text=True)
        assert result.returncode == 1


def test_only_named_groups_join():
    ref = [finger(f"X{k}", "gref", "VIN", "1p", "1p", w="1u", g="gref") for k in range(3)]
    dac = [finger(f"X{k + 3}", "d5", "VIN", "1p", "1p", w="1u", g="gref") for k in range(2)]
    text = mp.merge(ref + dac, joins=["gref@gref"])
    counts = sorted((d, int(params.get("m", "1"))) for _, (d, _, _, _), _, params in devices(text))
    assert counts == [("VIN", 1), ("VIN", 1), ("VIN", 3)]
    assert len(devices(mp.merge(ref + dac, joins=[]))) == 5
    assert len(devices(mp.merge(ref + dac, joins=["gref"]))) == 2
