import csv
import sys

from results_table import CORNERS, fmt, spec_rows

USAGE = "usage: python3 tools/extraction_table.py EXTRACTED_VALUES_CSV SCHEMATIC_VALUES_CSV PAGE_MD"
BENCHES = ("loop", "psrr", "step", "dc", "trim", "bias", "latch", "vgood")


def read(values_csv):
    seen = {}
    with open(values_csv, newline="") as f:
        for rec in csv.DictReader(f):
            corner = rec["where"].split()[0]
            if corner.startswith("sample"):
                continue
            seen.setdefault((rec["row"], corner), []).append(float(rec["value"]))
    return seen


def judged(row, values):
    """The value that a one-sided row is judged on (the worst), or None for a two-sided row."""
    if "min" in row and "max" not in row:
        return min(values)
    if "max" in row and "min" not in row:
        return max(values)
    return None


def cell(values):
    return fmt(values[0]) if min(values) == max(values) else f"{fmt(min(values))} … {fmt(max(values))}"


def table(extracted_csv, schematic_csv):
    extracted, schematic = read(extracted_csv), read(schematic_csv)
    out = ["| row | corner | schematic | extracted | change of the worst |", "|---|---|---|---|---|"]
    for row in spec_rows():
        if row["figure"].split(".")[0] not in BENCHES:
            continue
        for corner in CORNERS:
            e, s = extracted.get((row["name"], corner)), schematic.get((row["name"], corner))
            if not e or not s:
                raise SystemExit(f"extraction_table.py: no {row['name']} at {corner} in both runs")
            worst_e, worst_s = judged(row, e), judged(row, s)
            change = "two-sided" if worst_e is None else f"{worst_e - worst_s:+.3g}"
            out.append(f"| {row['name']} | {corner} | {cell(s)} | {cell(e)} | {change} |")
    return "\n".join(out)


def main(argv):
    if len(argv) != 4:
        raise SystemExit(USAGE)
    text = table(argv[1], argv[2])
    with open(argv[3]) as f:
        page = f.read()
    start, end = "<!-- table -->", "<!-- /table -->"
    if start not in page or end not in page:
        raise SystemExit(f"extraction_table.py: {argv[3]} has no {start} ... {end}")
    head, rest = page.split(start, 1)
    _, tail = rest.split(end, 1)
    with open(argv[3], "w") as f:
        f.write(head + start + "\n" + text + "\n" + end + tail)


if __name__ == "__main__":
    main(sys.argv)
