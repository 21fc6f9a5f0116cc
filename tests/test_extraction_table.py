import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
os.chdir(ROOT)

import extraction_table as et  # noqa: E402


def write_values(path, records):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},mV,x" for row, where, value in records]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def records(pm, psrr):
    out = []
    for row in et.spec_rows():
        if row["figure"].split(".")[0] not in et.BENCHES:
            continue
        for corner in et.CORNERS:
            values = {"phase_margin": pm, "psrr": psrr}.get(row["name"], (1.0, 1.0))
            out += [(row["name"], f"{corner} vdd=1.15", v) for v in values]
    return out


@pytest.mark.parametrize("order", [1, -1])
def test_worst_change_in_both_orders(tmp_path, order):
    extracted = write_values(tmp_path / "e.csv", records((60.0, 80.0)[::order], (37.0, 39.0)[::order]))
    schematic = write_values(tmp_path / "s.csv", records((64.0, 85.0)[::order], (38.5, 40.0)[::order]))
    text = et.table(extracted, schematic)
    assert "| phase_margin | tt | 64 … 85 | 60 … 80 | -4 |" in text
    assert "| psrr | ss_cold | 38.5 … 40 | 37 … 39 | -1.5 |" in text


def test_missing_row_fails(tmp_path):
    kept = [r for r in records((60.0,), (37.0,)) if not (r[0] == "psrr" and r[1].startswith("tt"))]
    extracted = write_values(tmp_path / "e.csv", kept)
    schematic = write_values(tmp_path / "s.csv", records((64.0,), (38.5,)))
    with pytest.raises(SystemExit):
        et.table(extracted, schematic)
