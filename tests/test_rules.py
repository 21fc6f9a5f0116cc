import json
import os
import re
import subprocess
import sys

import pytest

# One thread a process, to avoid OpenBLAS starting a pool for every script run.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
sys.path.insert(0, os.path.join(HERE, "cases"))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rules  # noqa: E402
import rules_layouts as cases  # noqa: E402
from rules_layouts import line, nplus, spaced_pair, tie  # noqa: E402

TOLERANCE = 0.002  # um


class Result:
    def __init__(self, process):
        self.code = process.returncode
        self.stdout = process.stdout
        self.stderr = process.stderr
        self.figures = {}
        self.violations = []
        for text in process.stdout.splitlines():
            if text.startswith("violation "):
                self.violations.append(text)
            elif " = " in text:
                name, value = text.split(" = ")
                self.figures[name] = float(value)

    def places(self, rule):
        found = []
        for text in self.violations:
            if text.startswith(f"violation {rule} at "):
                numbers = re.match(r"violation \S+ at \(([^)]*)\)", text).group(1)
                found.append([float(n) for n in re.split(r"[,;] ", numbers)])
        return found


def judge(path, *options):
    process = subprocess.run([sys.executable, SCRIPT, str(path), *options],
                             capture_output=True, text=True)
    return Result(process)


def judge_shapes(tmp_path, shapes, name="case.gds"):
    return judge(cases.write_top(tmp_path / name, shapes))


# LU.b DISTANCE

def test_tie_at_19_um_passes(tmp_path):
    result = judge_shapes(tmp_path, cases.latchup_case(nplus(0, 0, 2, 2), tie(19, 0, 21, 2)))
    assert result.code == 0, result.stdout + result.stderr
    assert result.figures["lu_b_max_distance_um"] == pytest.approx(19.0, abs=TOLERANCE)
    assert result.violations == []


def test_tie_at_21_um_fails(tmp_path):
    result = judge_shapes(tmp_path, cases.latchup_case(nplus(0, 0, 2, 2), tie(21, 0, 23, 2)))
    assert result.code == 1
    assert result.figures["lu_b_max_distance_um"] == pytest.approx(21.0, abs=TOLERANCE)
    [(x, y)] = result.places("LU.b")
    assert x == pytest.approx(0.0, abs=0.002)
    assert 0.0 <= y <= 2.0
    assert "21.000 um" in result.violations[0]


def test_distance_is_euclidean(tmp_path):
    result = judge_shapes(tmp_path, cases.latchup_case(nplus(0, 0, 1, 1), tie(13, 13, 14, 14)))
    assert result.code == 0
    assert result.figures["lu_b_max_distance_um"] == pytest.approx(13 * 2 ** 0.5, abs=TOLERANCE)


@pytest.mark.parametrize("length, broken", [(36, False), (40, True)])
def test_farthest_point_inside_an_edge(tmp_path, length, broken):
    shapes = nplus(0, 0, length, 2) + tie(-3, 0, -1, 2) + tie(length + 1, 0, length + 3, 2)
    result = judge_shapes(tmp_path, cases.latchup_case(shapes))
    assert result.code == (1 if broken else 0)
    expected = length / 2 + 1
    assert result.figures["lu_b_max_distance_um"] == pytest.approx(expected, abs=TOLERANCE)
    if broken:
        [(x, y)] = result.places("LU.b")
        assert x == pytest.approx(length / 2, abs=0.002)


@pytest.mark.parametrize("far_first", [False, True])
def test_worst_of_two_areas(tmp_path, far_first):
    near = nplus(0, 0, 2, 2) + tie(5, 0, 7, 2)
    far = nplus(0, 30, 2, 32) + tie(23, 30, 25, 32)
    groups = (far, near) if far_first else (near, far)
    result = judge_shapes(tmp_path, cases.latchup_case(*groups))
    assert result.code == 1
    assert result.figures["lu_b_max_distance_um"] == pytest.approx(23.0, abs=TOLERANCE)
    [(x, y)] = result.places("LU.b")
    assert x == pytest.approx(0.0, abs=0.002)
    assert 30.0 <= y <= 32.0


@pytest.mark.parametrize("far_first", [False, True])
def test_worst_of_two_passing_areas(tmp_path, far_first):
    near = nplus(0, 0, 2, 2) + tie(5, 0, 7, 2)
    far = nplus(0, 30, 2, 32) + tie(19, 30, 21, 32)
    groups = (far, near) if far_first else (near, far)
    result = judge_shapes(tmp_path, cases.latchup_case(*groups))
    assert result.code == 0
    assert result.figures["lu_b_max_distance_um"] == pytest.approx(19.0, abs=TOLERANCE)


# LU.b LAYERS

NEAR_PAIR = nplus(0, 0, 2, 2) + tie(5, 0, 7, 2)


def test_nplus_in_nwell_is_not_judged(tmp_path):
    tap = [("NWell", -1, 29, 3, 33)] + nplus(0, 30, 2, 32)
    result = judge_shapes(tmp_path, cases.latchup_case(NEAR_PAIR, tap))
    assert result.code == 0
    assert result.figures["lu_b_max_distance_um"] == pytest.approx(5.0, abs=TOLERANCE)


def test_nplus_under_pwell_block_is_not_judged(tmp_path):
    blocked = [("PWell.block", -1, 29, 3, 33)] + nplus(0, 30, 2, 32)
    result = judge_shapes(tmp_path, cases.latchup_case(NEAR_PAIR, blocked))
    assert result.code == 0
    assert result.figures["lu_b_max_distance_um"] == pytest.approx(5.0, abs=TOLERANCE)


def test_activ_under_nsd_block_is_not_nplus(tmp_path):
    blocked = [("nSD.block", -1, 29, 3, 33)] + nplus(0, 30, 2, 32)
    result = judge_shapes(tmp_path, cases.latchup_case(NEAR_PAIR, blocked))
    assert result.code == 0
    assert result.figures["lu_b_max_distance_um"] == pytest.approx(5.0, abs=TOLERANCE)


def test_pplus_in_nwell_is_not_a_tie(tmp_path):
    source = [("NWell", 4, -1, 8, 3)] + tie(5, 0, 7, 2)
    result = judge_shapes(tmp_path, cases.latchup_case(nplus(0, 0, 2, 2), source,
                                                       tie(19, 0, 21, 2)))
    assert result.code == 0
    assert result.figures["lu_b_max_distance_um"] == pytest.approx(19.0, abs=TOLERANCE)


def test_nplus_without_tie_fails(tmp_path):
    result = judge_shapes(tmp_path, nplus(0, 0, 2, 2) + cases.BASE_WIDE)
    assert result.code == 1
    assert result.figures["lu_b_max_distance_um"] == float("inf")
    assert len(result.places("LU.b")) == 1


def test_layout_is_flattened(tmp_path):
    path = cases.write(tmp_path / "case.gds",
                       {"top": tie(21, 0, 23, 2) + cases.BASE_WIDE, "device": nplus(0, 0, 2, 2)},
                       instances=[("top", "device", 4, 0)])
    result = judge(path)
    assert result.code == 0
    assert result.figures["lu_b_max_distance_um"] == pytest.approx(17.0, abs=TOLERANCE)


@pytest.mark.parametrize("dbu", [0.0005, 0.005])
def test_database_unit_is_read(tmp_path, dbu):
    shapes = cases.latchup_case(nplus(0, 0, 2, 2), tie(19, 0, 21, 2),
                                spaced_pair("Metal1", 0.35, 0.21, 5, y=10))
    result = judge(cases.write(tmp_path / "case.gds", {"top": shapes}, dbu=dbu))
    assert result.code == 1
    assert result.figures["lu_b_max_distance_um"] == pytest.approx(19.0, abs=TOLERANCE)
    assert result.figures["wide_space_margin_metal1_um"] == pytest.approx(-0.01, abs=1e-4)


# WIDE-METAL SPACING

def test_metal1_space_021_fails(tmp_path):
    result = judge_shapes(tmp_path, cases.wide_case(spaced_pair("Metal1", 0.35, 0.21, 5)))
    assert result.code == 1
    assert result.figures["wide_space_margin_metal1_um"] == pytest.approx(-0.01, abs=1e-4)
    assert len(result.places("M1.e")) == 1


def test_metal1_space_023_passes(tmp_path):
    result = judge_shapes(tmp_path, cases.wide_case(spaced_pair("Metal1", 0.35, 0.23, 5)))
    assert result.code == 0, result.stdout + result.stderr
    assert result.figures["wide_space_margin_metal1_um"] == pytest.approx(0.01, abs=1e-4)
    assert result.violations == []


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_metaln_space_023_fails(tmp_path, layer):
    result = judge_shapes(tmp_path, cases.wide_case(spaced_pair(layer, 0.5, 0.23, 5)))
    assert result.code == 1
    figure = f"wide_space_margin_{layer.lower()}_um"
    assert result.figures[figure] == pytest.approx(-0.01, abs=1e-4)
    assert len(result.places(f"M{layer[-1]}.e")) == 1


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_metaln_space_025_passes(tmp_path, layer):
    result = judge_shapes(tmp_path, cases.wide_case(spaced_pair(layer, 0.5, 0.25, 5)))
    assert result.code == 0
    assert result.figures[f"wide_space_margin_{layer.lower()}_um"] == pytest.approx(0.01, abs=1e-4)



@pytest.mark.parametrize("layer, space, broken", [("Metal2", 0.22, True), ("Metal2", 0.26, False),
                                                  ("Metal1", 0.20, True)])
def test_two_wide_lines_facing(tmp_path, layer, space, broken):
    shapes = line(layer, 0, 0, 5, 2.0) + line(layer, 0, 2.0 + space, 5, 4.0 + space)
    result = judge_shapes(tmp_path, cases.wide_case(shapes))
    assert result.code == (1 if broken else 0), result.stdout + result.stderr
    required = 0.22 if layer == "Metal1" else 0.24
    figure = f"wide_space_margin_{layer.lower()}_um"
    assert result.figures[figure] == pytest.approx(space - required, abs=1e-4)

def test_metal1_line_of_030_is_not_wide(tmp_path):
    shapes = spaced_pair("Metal1", 0.30, 0.21, 5)
    result = judge_shapes(tmp_path, cases.wide_case(shapes, cases.BASE_WIDE))
    assert result.code == 0
    assert "wide_space_metal1: no wide line" in result.stdout
    assert "wide_space_margin_metal1_um" not in result.figures


def test_metal2_line_of_035_is_not_wide(tmp_path):
    shapes = spaced_pair("Metal2", 0.35, 0.21, 5)
    result = judge_shapes(tmp_path, cases.wide_case(shapes, cases.BASE_WIDE))
    assert result.code == 0
    assert "wide_space_metal2: no wide line" in result.stdout


@pytest.mark.parametrize("run, broken", [(0.9, False), (1.0, False), (1.1, True)])
def test_run_above_1_um(tmp_path, run, broken):
    shapes = line("Metal1", 0, 0, 5, 0.35) + line("Metal1", 1, 0.56, 1 + run, 0.86)
    result = judge_shapes(tmp_path, cases.wide_case(shapes))
    assert result.code == (1 if broken else 0)
    assert len(result.places("M1.e")) == (1 if broken else 0)


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f"), ("Metal3", "M3.f")])
def test_wide_and_long_needs_060(tmp_path, layer, rule):
    result = judge_shapes(tmp_path, cases.wide_case(spaced_pair(layer, 12, 0.5, 20)))
    assert result.code == 1
    assert result.figures[f"wide_space_margin_{layer.lower()}_um"] == pytest.approx(-0.1, abs=1e-4)
    assert len(result.places(rule)) == 1
    assert result.places(rule[:-1] + "e") == []


def test_wide_and_long_at_065_passes(tmp_path):
    result = judge_shapes(tmp_path, cases.wide_case(spaced_pair("Metal1", 12, 0.65, 20)))
    assert result.code == 0
    assert result.figures["wide_space_margin_metal1_um"] == pytest.approx(0.05, abs=1e-4)


@pytest.mark.parametrize("width, run", [(9.5, 20), (12, 9.5)])
def test_060_needs_width_and_run_above_10_um(tmp_path, width, run):
    result = judge_shapes(tmp_path, cases.wide_case(spaced_pair("Metal1", width, 0.3, run)))
    assert result.code == 0
    assert result.figures["wide_space_margin_metal1_um"] == pytest.approx(0.08, abs=1e-4)


@pytest.mark.parametrize("space, broken", [(4.9, True), (5.1, False)])
def test_topmetal2(tmp_path, space, broken):
    shapes = line("TopMetal2", 0, 0, 60, 6) + line("TopMetal2", 0, 6 + space, 60, 8 + space)
    result = judge_shapes(tmp_path, cases.wide_case(shapes))
    assert result.code == (1 if broken else 0)
    assert result.figures["wide_space_margin_topmetal2_um"] == pytest.approx(space - 5, abs=1e-4)
    assert len(result.places("TM2.bR")) == (1 if broken else 0)


def test_topmetal2_run_of_50_um_passes(tmp_path):
    shapes = line("TopMetal2", 0, 0, 60, 6) + line("TopMetal2", 0, 10.9, 50, 12.9)
    result = judge_shapes(tmp_path, cases.wide_case(shapes))
    assert result.code == 0
    assert result.places("TM2.bR") == []


def test_topmetal2_inside_inductor_is_not_wide(tmp_path):
    shapes = (line("TopMetal2", 0, 0, 60, 6) + line("TopMetal2", 0, 10.9, 60, 12.9)
              + [("IND", -1, -1, 61, 14)])
    result = judge_shapes(tmp_path, cases.wide_case(shapes, cases.BASE_WIDE))
    assert result.code == 0
    assert "wide_space_topmetal2: no wide line" in result.stdout


@pytest.mark.parametrize("space, margin", [(1.5, 1.28), (2.21, 1.99), (2.23, None)])
def test_margin_search_reaches_2_um_beyond_the_rule(tmp_path, space, margin):
    result = judge_shapes(tmp_path, cases.wide_case(spaced_pair("Metal1", 0.35, space, 5)))
    assert result.code == 0
    if margin is None:
        assert "wide_space_margin_metal1_um" not in result.figures
        assert "wide_space_metal1: clear" in result.stdout
    else:
        assert result.figures["wide_space_margin_metal1_um"] == pytest.approx(margin, abs=1e-4)


@pytest.mark.parametrize("tight_first", [False, True])
def test_worst_of_two_spaces(tmp_path, tight_first):
    tight = spaced_pair("Metal1", 0.35, 0.21, 5, y=0)
    loose = spaced_pair("Metal1", 0.35, 0.23, 5, y=10)
    groups = (tight, loose) if tight_first else (loose, tight)
    result = judge_shapes(tmp_path, cases.wide_case(*groups))
    assert result.code == 1
    assert result.figures["wide_space_margin_metal1_um"] == pytest.approx(-0.01, abs=1e-4)
    [place] = result.places("M1.e")
    assert place[1] == pytest.approx(0.35, abs=1e-3)


@pytest.mark.parametrize("tight_first", [False, True])
def test_worst_of_two_passing_spaces(tmp_path, tight_first):
    tight = spaced_pair("Metal2", 0.5, 0.25, 5, y=0)
    loose = spaced_pair("Metal2", 0.5, 0.30, 5, y=10)
    groups = (tight, loose) if tight_first else (loose, tight)
    result = judge_shapes(tmp_path, cases.wide_case(*groups))
    assert result.code == 0
    assert result.figures["wide_space_margin_metal2_um"] == pytest.approx(0.01, abs=1e-4)


def test_metal1_rule_is_not_applied_to_metal2(tmp_path):
    shapes = spaced_pair("Metal1", 0.35, 0.23, 5) + spaced_pair("Metal2", 0.5, 0.23, 5, y=10)
    result = judge_shapes(tmp_path, cases.wide_case(shapes))
    assert result.code == 1
    assert result.places("M1.e") == []
    assert len(result.places("M2.e")) == 1


# CELL CHOICE

def test_cell_option(tmp_path):
    path = cases.write(tmp_path / "case.gds", {
        "good": cases.latchup_case(nplus(0, 0, 2, 2), tie(19, 0, 21, 2)),
        "bad": cases.latchup_case(nplus(0, 0, 2, 2), tie(21, 0, 23, 2)),
    })
    assert judge(path, "--cell", "good").code == 0
    assert judge(path, "--cell", "bad").code == 1
    several = judge(path)
    assert several.code == 2
    assert "several top cells" in several.stderr


# INPUTS THAT MUST FAIL

def test_missing_file(tmp_path):
    result = judge(tmp_path / "absent.gds")
    assert result.code == 2
    assert "no such file" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 20)
    result = judge(path)
    assert result.code == 2
    assert "not a GDS" in result.stderr


def test_truncated_gds(tmp_path):
    whole = cases.write_top(tmp_path / "whole.gds",
                            cases.latchup_case(nplus(0, 0, 2, 2), tie(19, 0, 21, 2)))
    data = whole.read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    result = judge(path)
    assert result.code == 2
    assert "unreadable" in result.stderr


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert judge(path).code == 2


def test_empty_layout(tmp_path):
    result = judge_shapes(tmp_path, [])
    assert result.code == 2
    assert "empty" in result.stderr


def test_missing_cell(tmp_path):
    path = cases.write_top(tmp_path / "case.gds",
                           cases.latchup_case(nplus(0, 0, 2, 2), tie(19, 0, 21, 2)))
    result = judge(path, "--cell", "nosuch")
    assert result.code == 2
    assert "no cell named nosuch" in result.stderr


def test_no_nplus_area(tmp_path):
    result = judge_shapes(tmp_path, spaced_pair("Metal1", 0.35, 0.23, 5))
    assert result.code == 2
    assert "LU.b has nothing to judge" in result.stderr


def test_no_wide_line(tmp_path):
    result = judge_shapes(tmp_path, nplus(0, 0, 2, 2) + tie(19, 0, 21, 2))
    assert result.code == 2
    assert "wide-metal spacing has nothing to judge" in result.stderr



# SEVERAL CELLS

def test_declared_capacitor_without_nplus(tmp_path):
    path = cases.write_top(tmp_path / "case.gds", spaced_pair("Metal1", 0.35, 0.23, 5))
    result = judge(path, "--no-nplus", "top")
    assert result.code == 0, result.stdout + result.stderr
    assert "lu_b: no N+ area outside a well, as declared" in result.stdout


def test_declared_cell_with_nplus_is_judged(tmp_path):
    path = cases.write_top(tmp_path / "case.gds",
                           cases.latchup_case(nplus(0, 0, 2, 2), tie(21, 0, 23, 2)))
    result = judge(path, "--no-nplus", "top")
    assert result.code == 1
    assert result.figures["lu_b_max_distance_um"] == pytest.approx(21.0, abs=TOLERANCE)


def test_worst_of_two_files_in_both_orders(tmp_path):
    good = cases.write_top(tmp_path / "good.gds",
                           cases.latchup_case(nplus(0, 0, 2, 2), tie(19, 0, 21, 2)))
    bad = cases.write_top(tmp_path / "bad.gds",
                          cases.latchup_case(nplus(0, 0, 2, 2), tie(21, 0, 23, 2)))
    for paths in ((good, bad), (bad, good)):
        process = subprocess.run([sys.executable, SCRIPT, *map(str, paths)],
                                 capture_output=True, text=True)
        assert process.returncode == 1
        assert process.stdout.count("lu_b_max_distance_um = ") == 2
        assert "lu_b_max_distance_um = 21.000" in process.stdout
        assert "broken in top: LU.b" in process.stdout


def test_missing_second_file_fails(tmp_path):
    good = cases.write_top(tmp_path / "good.gds",
                           cases.latchup_case(nplus(0, 0, 2, 2), tie(19, 0, 21, 2)))
    process = subprocess.run([sys.executable, SCRIPT, str(good), str(tmp_path / "none.gds")],
                             capture_output=True, text=True)
    assert process.returncode == 2
    assert "no such file" in process.stderr

# KIT VALUES

def test_values_match_kit():
    deck = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                        "drc", "rule_decks")
    with open(os.path.join(deck, "sg13g2_tech_default.json")) as handle:
        values = json.load(handle)["drc_rules"]
    assert rules.LU_B == values["LU_b"]
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for rule, layer, width, run, space in rules.WIDE_RULES:
        key = keys.get(rule, "Mn_" + rule[-1])
        assert (width, run, space) == (values[key + "_w"], values[key + "_cr"], values[key])

    with open(os.path.join(deck, "layers_def.drc")) as handle:
        numbers = dict(re.findall(r"^(\w+) = get_polygons\((\d+, \d+)\)", handle.read(), re.M))
    kit_names = {"metal1": "metal1_drw", "metal2": "metal2_drw", "metal3": "metal3_drw",
                 "metal4": "metal4_drw", "metal5": "metal5_drw", "topmetal2": "topmetal2_drw"}
    for layer, name in kit_names.items():
        assert "%d, %d" % rules.METALS[layer] == numbers[name]
    for number, name in [(rules.ACTIV, "activ_drw"), (rules.PSD, "psd_drw"),
                         (rules.NSD_BLOCK, "nsd_block"), (rules.NWELL, "nwell_drw"),
                         (rules.PWELL_BLOCK, "pwell_block"), (rules.IND, "ind_drw")]:
        assert "%d, %d" % number == numbers[name]
