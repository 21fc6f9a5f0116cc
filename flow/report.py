#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


# ROUTE
# The detailed router writes each remaining violation as three lines, and an empty file when
# none remains. An empty file alone cannot tell a clean route from a report never filled, so the
# count is checked against the router's last count in its log.
VIOLATION = re.compile(r"^violation type: \S.*$")
SOURCES = re.compile(r"^\s+srcs:( \S+)+\s*$")
BOX = re.compile(r"^\s+bbox = \(-?\d+\.\d+, -?\d+\.\d+\) - \(-?\d+\.\d+, -?\d+\.\d+\) on Layer \S+\s*$")
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."


def route_violations(drc_path, log_path):
    count = 0
    for number, line in enumerate(read(drc_path).splitlines(), 1):
        if VIOLATION.match(line):
            count += 1
        elif not (line.strip() == "" or SOURCES.match(line) or BOX.match(line)):
            raise ReportError(f"{drc_path}:{number}: unreadable line {line!r}")

    log = read(log_path).splitlines()
    router_counts = []
    for number, line in enumerate(log, 1):
        if "Number of violations" in line:
            match = ROUTER_COUNT.match(line)
            if not match:
                raise ReportError(f"{log_path}:{number}: unreadable line {line!r}")
            router_counts.append(int(match.group(1)))
    if ROUTER_DONE not in (line.strip() for line in log):
        raise ReportError(f"{log_path}: detailed routing did not complete")
    if not router_counts:
        raise ReportError(f"{log_path}: no violation count")
    if router_counts[-1] != count:
        raise ReportError(f"{drc_path} lists {count} violations, the router counted {router_counts[-1]}")
    return count


# TIMING
# flow/timing.tcl prints a corner line and then marked sections in a fixed order.
SECTIONS = ["check_setup", "annotation", "dangling", "max", "min", "end"]
CORNER = re.compile(r"^corner (\w+)$")
MARK = re.compile(r"^== (\w+)$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
UNANNOTATED = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.$")


def split_sections(text, path):
    corner = None
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        if "[ERROR" in line or "[WARNING" in line or line.startswith(("Error", "Warning")):
            raise ReportError(f"{path}:{number}: {line.strip()}")
        match = CORNER.match(line)
        if match:
            if corner is not None:
                raise ReportError(f"{path}:{number}: a second corner line")
            corner = match.group(1)
            continue
        match = MARK.match(line)
        if match:
            current = match.group(1)
            if current in sections:
                raise ReportError(f"{path}:{number}: section {current} twice")
            sections[current] = []
            continue
        if current is not None:
            sections[current].append((number, line))
    if corner is None:
        raise ReportError(f"{path}: no corner line")
    if list(sections) != SECTIONS:
        raise ReportError(f"{path}: sections {list(sections)}, expected {SECTIONS}")
    return corner, sections


def worst_slack(lines, side, path):
    slacks = []
    blocks = 0
    path_type = None
    for number, line in lines:
        if line.startswith("Startpoint:"):
            if blocks and (path_type is None or len(slacks) != blocks):
                raise ReportError(f"{path}:{number}: the path before has no type or slack")
            blocks += 1
            path_type = None
            continue
        match = PATH_TYPE.match(line)
        if match:
            path_type = match.group(1)
            if path_type != side:
                raise ReportError(f"{path}:{number}: a {path_type} path among the {side} paths")
            continue
        if "slack" in line:
            match = SLACK.match(line)
            if not match or not blocks:
                raise ReportError(f"{path}:{number}: unreadable slack {line!r}")
            value = float(match.group(1))
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"{path}:{number}: slack {value} marked {match.group(2)}")
            slacks.append(value)
    if not blocks or path_type is None or len(slacks) != blocks:
        raise ReportError(f"{path}: no complete {side} path")
    return min(slacks)


def unannotated(lines, path):
    counts = {}
    pins = {}
    kind = None
    for number, line in lines:
        if not line.strip():
            continue
        match = UNANNOTATED.match(line)
        if match:
            kind = "partial" if match.group(2) else "whole"
            counts[kind] = int(match.group(1))
            pins[kind] = []
        elif kind is not None and line.startswith(" ") and len(line.split()) == 1:
            pins[kind].append(line.strip())
        else:
            raise ReportError(f"{path}:{number}: unreadable line {line!r}")
    if set(counts) != {"whole", "partial"}:
        raise ReportError(f"{path}: no parasitic annotation counts")
    for kind in counts:
        if counts[kind] != len(pins[kind]):
            raise ReportError(f"{path}: {counts[kind]} {kind} unannotated drivers, {len(pins[kind])} listed")
    return pins["whole"], pins["partial"]


def timing(path):
    corner, sections = split_sections(read(path), path)

    problems = [line for _, line in sections["check_setup"] if line.strip()]
    if problems:
        raise ReportError(f"{path}: check_setup: {problems[0].strip()}")

    # Only a driver without a net may lack parasitics.
    whole, partial = unannotated(sections["annotation"], path)
    dangling = {line.strip() for _, line in sections["dangling"] if line.strip()}
    if partial or set(whole) - dangling:
        raise ReportError(f"{path}: drivers without parasitics: {sorted(set(partial) | (set(whole) - dangling))}")

    return corner, worst_slack(sections["max"], "max", path), worst_slack(sections["min"], "min", path)


# AREA
# The final report's cell usage table; fillers are no logic. The table is checked against its
# own total and against the design area that the same report rounds to a whole um^2.
TABLE_START = re.compile(r"^Cell type report:\s+Count\s+Area\s*$")
TABLE_ROW = re.compile(r"^  (\S.*?)\s+(\d+)\s+(\d+\.\d+)\s*$")
DESIGN_AREA = re.compile(r"^Design area (\d+) um\^2 \d+% utilization\.\s*$")


def logic_area(path):
    lines = read(path).splitlines()
    starts = [index for index, line in enumerate(lines) if TABLE_START.match(line)]
    if len(starts) != 1:
        raise ReportError(f"{path}: {len(starts)} cell type tables")

    rows = {}
    total = None
    for index in range(starts[0] + 1, len(lines)):
        match = TABLE_ROW.match(lines[index])
        if not match:
            raise ReportError(f"{path}:{index + 1}: unreadable row {lines[index]!r}")
        name, area = match.group(1), float(match.group(3))
        if name == "Total":
            total = area
            break
        rows[name] = area
    if total is None or not rows:
        raise ReportError(f"{path}: cell type table without rows or total")
    if abs(sum(rows.values()) - total) > 0.01 * len(rows):
        raise ReportError(f"{path}: cell type rows add to {sum(rows.values()):.2f}, total {total:.2f}")

    design_areas = [int(match.group(1)) for match in map(DESIGN_AREA.match, lines) if match]
    if not design_areas:
        raise ReportError(f"{path}: no design area")

    area = total - rows.get("Fill cell", 0.0)
    if abs(area - design_areas[-1]) > 1.0:
        raise ReportError(f"{path}: logic area {area:.2f} um^2, design area {design_areas[-1]} um^2")
    return area


# GATE-LEVEL NETLIST
# ip/sar_gl.spice is generated from the flow's 6_final.v and committed; a stale copy would give the
# logic_iq bench a netlist of older RTL.
def netlist_stale(committed, rebuilt):
    return int(read(committed) != read(rebuilt))


# COMMAND LINE
def main(argv):
    parser = argparse.ArgumentParser(prog="report.py")
    commands = parser.add_subparsers(dest="command", required=True)
    route = commands.add_parser("route")
    route.add_argument("drc")
    route.add_argument("log")
    slack = commands.add_parser("timing")
    slack.add_argument("reports", nargs="+")
    area = commands.add_parser("area")
    area.add_argument("log")
    netlist = commands.add_parser("netlist")
    netlist.add_argument("committed")
    netlist.add_argument("rebuilt")
    args = parser.parse_args(argv)

    try:
        if args.command == "route":
            lines = [f"route_violations = {route_violations(args.drc, args.log)}"]
        elif args.command == "timing":
            lines = []
            for path in args.reports:
                corner, setup, hold = timing(path)
                lines += [f"corner {corner}", f"setup_slack_ns = {setup:.4f}", f"hold_slack_ns = {hold:.4f}"]
        elif args.command == "netlist":
            lines = [f"gl_netlist_stale = {netlist_stale(args.committed, args.rebuilt)}"]
        else:
            lines = [f"area_um2 = {logic_area(args.log):.2f}"]
    except (ReportError, OSError, UnicodeDecodeError) as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
