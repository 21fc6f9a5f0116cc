"""Results table for README.md, written between <!-- results --> and <!-- /results -->.

Usage: python3 tools/results_table.py [VALUES_CSV] [--write README.md]
"""
import csv
import json
import os
import sys
import tomllib

LIMITS = ("signoff/soktrimldo.limits.toml", "signoff/soktrimldo.toml")
VALUES = "build/signoff/soktrimldo/spec/values.csv"
CORNERS = ("tt", "ss_cold", "ff_hot")


def fmt(x):
    return f"{x:.4g}"


def table(values_csv):
    rows = []
    for path in LIMITS:
        with open(path, "rb") as f:
            rows += tomllib.load(f).get("spec", [])
    seen = {}
    with open(values_csv, newline="") as f:
        for rec in csv.DictReader(f):
            where = rec["where"].split()
            col = "mismatch" if any(w.startswith("sample") for w in where) else where[0]
            key = (rec["row"], col)
            seen.setdefault(key, []).append(float(rec["value"]))
            seen.setdefault((rec["row"], "netlist"), set()).add(rec["netlist"])
    status = {}
    report = os.path.join(os.path.dirname(os.path.dirname(values_csv)), "report.json")
    with open(report) as f:
        for it in json.load(f)["checks"]["spec"]["items"]:
            status[it["name"]] = it["status"]
    out = ["| row | limit | tt | ss_cold | ff_hot | mismatch, 12 samples at tt | netlist | status |",
           "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lim = []
        if "min" in r:
            lim.append(f"≥ {r['min']}")
        if "max" in r:
            lim.append(f"≤ {r['max']}")
        limit = (" and ".join(lim) or "reported") + f" {r.get('unit', '')}"
        if r.get("stretch"):
            limit += " (stretch)"
        cells = []
        for col in CORNERS + ("mismatch",):
            v = seen.get((r["name"], col))
            cells.append("—" if not v else (fmt(min(v)) if min(v) == max(v)
                                             else f"{fmt(min(v))} … {fmt(max(v))}"))
        net = ", ".join(sorted(seen.get((r["name"], "netlist"), []))) or "not run"
        st = "stretch, gates nothing" if r.get("stretch") else {
            "pass": "met", "fail": "not met or not run"}.get(status.get(r["name"]), "not judged")
        out.append(f"| {r['name']} | {limit.strip()} | " + " | ".join(cells) + f" | {net} | {st} |")
    return "\n".join(out)


def main(argv):
    args = [a for a in argv[1:] if not a.startswith("--")]
    text = table(args[0] if args else VALUES)
    if "--write" in argv:
        path = argv[argv.index("--write") + 1]
        with open(path) as f:
            doc = f.read()
        a, b = doc.index("<!-- results -->"), doc.index("<!-- /results -->")
        doc = doc[:a] + "<!-- results -->\n" + text + "\n" + doc[b:]
        with open(path, "w") as f:
            f.write(doc)
    else:
        print(text)


if __name__ == "__main__":
    main(sys.argv)
