import importlib.util
import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "flow")
SCRIPT = os.path.join(ROOT, "flow", "report.py")

spec = importlib.util.spec_from_file_location("flow_report", SCRIPT)
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


def altered(tmp_path, name, old, new, count=1):
    content = text(name)
    assert content.count(old) >= count, f"{old!r} not in {name}"
    path = tmp_path / name
    path.write_text(content.replace(old, new, count))
    return str(path)


def run(*args):
    result = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)
    return result.returncode, result.stdout


# ROUTE
def test_route_counts_listed_violations():
    assert report.route_violations(case("route_three.rpt"), case("route_three.log")) == 3
    assert report.route_violations(case("route_clean.rpt"), case("route_clean.log")) == 0


def test_route_report_must_agree_with_router():
    with pytest.raises(report.ReportError):
        report.route_violations(case("route_clean.rpt"), case("route_three.log"))
    with pytest.raises(report.ReportError):
        report.route_violations(case("route_three.rpt"), case("route_clean.log"))


def test_route_missing_files_fail(tmp_path):
    with pytest.raises(report.ReportError):
        report.route_violations(str(tmp_path / "none.rpt"), case("route_clean.log"))
    with pytest.raises(report.ReportError):
        report.route_violations(case("route_clean.rpt"), str(tmp_path / "none.log"))
    assert run("route", str(tmp_path / "none.rpt"), case("route_clean.log")) == (1, "")


def test_route_garbled_lines_fail(tmp_path):
    drc = altered(tmp_path, "route_three.rpt", "(68.0600, 45.2150)", "(68.O600, 45.2150)")
    with pytest.raises(report.ReportError):
        report.route_violations(drc, case("route_three.log"))
    log = altered(tmp_path, "route_clean.log", "Number of violations = 0.", "Number of violations = none.")
    with pytest.raises(report.ReportError):
        report.route_violations(case("route_clean.rpt"), log)


def test_route_unfinished_router_fails(tmp_path):
    log = altered(tmp_path, "route_clean.log", "[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(report.ReportError):
        report.route_violations(case("route_clean.rpt"), log)


# TIMING
def test_timing_known_values():
    assert report.timing(case("timing_slow.rpt")) == ("slow", 9.3736, 0.3491)
    assert report.timing(case("timing_fast.rpt")) == ("fast", 9.7435, 0.1160)


def reverse_paths(content, section):
    head, rest = content.split(f"== {section}\n")
    body, tail = rest.split("\n== ", 1)
    blocks = re.split(r"\n(?=Startpoint:)", body)
    return f"{head}== {section}\n" + "\n".join(reversed(blocks)) + "\n== " + tail


@pytest.mark.parametrize("name", ["timing_slow.rpt", "timing_fast.rpt"])
def test_timing_worst_path_in_both_orders(tmp_path, name):
    content = reverse_paths(reverse_paths(text(name), "max"), "min")
    assert content != text(name)
    path = tmp_path / name
    path.write_text(content)
    assert report.timing(str(path)) == report.timing(case(name))


def test_timing_corners_in_both_orders():
    slow, fast = case("timing_slow.rpt"), case("timing_fast.rpt")
    expected = {
        "slow": ["setup_slack_ns = 9.3736", "hold_slack_ns = 0.3491"],
        "fast": ["setup_slack_ns = 9.7435", "hold_slack_ns = 0.1160"],
    }
    for order in ([slow, fast], [fast, slow]):
        code, out = run("timing", *order)
        assert code == 0
        lines = out.splitlines()
        for corner, figures in expected.items():
            start = lines.index(f"corner {corner}")
            assert lines[start + 1:start + 3] == figures


def test_timing_missing_report_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.timing(str(tmp_path / "none.rpt"))
    assert run("timing", case("timing_slow.rpt"), str(tmp_path / "none.rpt")) == (1, "")


@pytest.mark.parametrize("old, new", [
    ("9.3736   slack (MET)", "9.37x6   slack (MET)"),
    ("0.3491   slack (MET)", "0.3491   slack (VIOLATED)"),
    ("== check_setup\n", "== check_setup\nWarning: There is 1 unconstrained endpoint.\n"),
    (" clkload6/Y\n", " clkload6/Y\n _123_/Y\n"),
    ("Found 0 partially", "Found 1 partially"),
    ("Path Type: min", "Path Type: max"),
    ("== end\n", ""),
    ("corner slow\n", ""),
])
def test_timing_garbled_report_fails(tmp_path, old, new):
    path = altered(tmp_path, "timing_slow.rpt", old, new)
    with pytest.raises(report.ReportError):
        report.timing(path)


def test_timing_without_paths_fails(tmp_path):
    content = text("timing_slow.rpt")
    head, rest = content.split("== min\n")
    path = tmp_path / "timing_slow.rpt"
    path.write_text(head + "== min\nNo paths found.\n== end\n")
    with pytest.raises(report.ReportError):
        report.timing(str(path))


# AREA
def test_area_known_value():
    assert report.logic_area(case("final_report.log")) == pytest.approx(3162.50, abs=0.005)
    assert run("area", case("final_report.log")) == (0, "area_um2 = 3162.50\n")


def test_area_missing_report_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.logic_area(str(tmp_path / "none.log"))
    assert run("area", str(tmp_path / "none.log")) == (1, "")


@pytest.mark.parametrize("old, new", [
    ("Inverter                                 18      97.98", "Inverter                                 18      97,98"),
    ("Total                                   810    5171.04", "Total                                   810    5271.04"),
    ("Design area 3162 um^2", "Design area 3062 um^2"),
    ("Design area 3162 um^2 61% utilization.", ""),
])
def test_area_garbled_report_fails(tmp_path, old, new):
    path = altered(tmp_path, "final_report.log", old, new)
    with pytest.raises(report.ReportError):
        report.logic_area(path)


# GATE-LEVEL NETLIST

def test_netlist_same_and_stale(tmp_path):
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text(".subckt sar_gl a b\n.ends\n")
    b.write_text(".subckt sar_gl a b\n.ends\n")
    assert report.netlist_stale(a, b) == 0
    b.write_text(".subckt sar_gl a c\n.ends\n")
    assert report.netlist_stale(a, b) == 1
    assert report.netlist_stale(b, a) == 1


def test_netlist_missing_fails(tmp_path):
    a = tmp_path / "a.spice"
    a.write_text("x\n")
    with pytest.raises(report.ReportError):
        report.netlist_stale(a, tmp_path / "none.spice")
