import csv
import json
import os
import re
import sys
import tomllib

LIMITS = ("signoff/soktrimldo.limits.toml", "signoff/soktrimldo.toml")
VALUES = "build/signoff/soktrimldo/spec/values.csv"
CORNERS = ("tt", "ss_cold", "ff_hot")


def fmt(x):
    return f"{x:.4g}"


def spec_rows():
    rows = []
    for path in LIMITS:
        with open(path, "rb") as f:
            rows += tomllib.load(f).get("spec", [])
    return rows


# signoff's name for a run's netlists (values.csv, column netlist) in the datasheet's words: both
# configurations name the extracted netlists (extracted = ...), so "configured" means extracted here
NETLIST_WORDS = {"configured": "extracted", "extracted": "extracted", "schematic": "schematic"}


# a row whose about text fixes one VIN ("at VIN 1.15 V") carries it into the README's limit cell,
# which has no room for the about text
ONE_VIN = re.compile(r"\bat VIN [0-9.]+ V\b")


def pending_keys(path="signoff/pending"):
    with open(path) as f:
        return {line.split()[0] for line in f if line.strip() and not line.startswith("#")}


def table(values_csv):
    rows = spec_rows()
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
        vin = ONE_VIN.search(r.get("about", ""))
        if vin:
            # the words must name the VIN that the row runs at, or the table would state a wrong one
            if float(vin.group(0).split()[2]) != r.get("at", {}).get("vdd"):
                raise SystemExit(f"{r['name']}: about says '{vin.group(0)}', but at.vdd is "
                                 f"{r.get('at', {}).get('vdd')}")
            limit = limit.strip() + " " + vin.group(0)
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
        if st == "not met or not run" and f"soktrimldo:spec:{r['name']}" in pending_keys():
            st = "not met, in signoff/pending"
        out.append(f"| {r['name']} | {limit.strip()} | " + " | ".join(cells) + f" | {net} | {st} |")
    return "\n".join(out)


SOURCE = {"model_agreement": "model against transistors (every block extracted)",
          "logic_bench": "RTL and model, Icarus", "logic_reset": "RTL, Icarus",
          "flow_route": "stock flow", "flow_setup": "stock flow, slow and fast",
          "flow_hold": "stock flow, slow and fast"}


def characteristics(values_csv):
    """Datasheet table: min and max over the three corners, the typical corner's value, the limit
    and where the figure comes from."""
    rows = spec_rows()
    seen = {}
    netlists = {}
    with open(values_csv, newline="") as f:
        for rec in csv.DictReader(f):
            where = rec["where"].split()
            if any(w.startswith("sample") for w in where):
                continue
            seen.setdefault(rec["row"], {}).setdefault(where[0], []).append(float(rec["value"]))
            netlists.setdefault(rec["row"], set()).add(rec["netlist"])
    out = ["| parameter | limit | min | typ (tt) | max | unit | from |",
           "|---|---|---|---|---|---|---|"]
    for r in rows:
        if r.get("stretch") or r.get("samples") or r["name"] not in seen:
            continue
        lim = []
        if "min" in r:
            lim.append(f"≥ {r['min']}")
        if "max" in r:
            lim.append(f"≤ {r['max']}")
        by_corner = seen[r["name"]]
        every = [v for vs in by_corner.values() for v in vs]
        tt = by_corner.get("tt", [])
        typ = "—" if not tt else (fmt(tt[0]) if min(tt) == max(tt) else f"{fmt(min(tt))} … {fmt(max(tt))}")
        src = SOURCE.get(r["name"], "transistors, " + ", ".join(
            sorted({NETLIST_WORDS[n] for n in netlists[r["name"]]})))
        about = r.get("about", "").replace("|", "\\|")
        out.append(f"| {r['name']}: {about} | {' and '.join(lim)} | {fmt(min(every))} | "
                   f"{typ} | {fmt(max(every))} | {r.get('unit', '')} | {src} |")
    return "\n".join(out)


def replace_between(path, tag, text):
    with open(path) as f:
        doc = f.read()
    a, b = doc.index(f"<!-- {tag} -->"), doc.index(f"<!-- /{tag} -->")
    doc = doc[:a] + f"<!-- {tag} -->\n" + text + "\n" + doc[b:]
    with open(path, "w") as f:
        f.write(doc)


USAGE = "usage: python3 tools/results_table.py [VALUES_CSV] [--write README.md] [--datasheet PAGE_MD]"


def main(argv):
    values, targets, args = VALUES, {}, argv[1:]
    while args:
        arg = args.pop(0)
        if arg in ("--write", "--datasheet"):
            if not args:
                raise SystemExit(USAGE)
            targets[arg] = args.pop(0)
        elif arg.startswith("--") or values != VALUES:
            raise SystemExit(USAGE)
        else:
            values = arg
    if "--datasheet" in targets:
        replace_between(targets["--datasheet"], "characteristics", characteristics(values))
    if "--write" in targets:
        replace_between(targets["--write"], "results", table(values))
    if not targets:
        print(table(values))


if __name__ == "__main__":
    main(sys.argv)
