#!/usr/bin/env python3
"""Writes the flow's gate-level netlist of the logic as one SPICE subcircuit on the kit's cells."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell")
LIBERTY = os.path.join(KIT, "lib/sg13g2_stdcell_typ_1p20V_25C.lib")
CELLS = os.path.join(KIT, "spice/sg13g2_stdcell.spice")
NETLIST = "build/flow/results/ihp-sg13g2/sar/base/6_final.v"
SUPPLY = {"VDD": "VIN", "VSS": "VSS"}
CONSTANT = {"1": "VIN", "0": "VSS"}


class NetlistError(Exception):
    pass


def kit_pins(path):
    """Pin order of every subcircuit in a SPICE or CDL library, continuation lines included."""
    pins = {}
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"{path}: no .subckt")
    return pins


def read_json(netlist, liberty, top):
    """The top module as Yosys's JSON."""
    if not os.path.isfile(netlist):
        raise NetlistError(f"{netlist}: no such file")
    with tempfile.TemporaryDirectory() as folder:
        out = os.path.join(folder, "netlist.json")
        script = f"read_liberty -lib {liberty}; read_verilog {netlist}; hierarchy -check -top {top}; write_json {out}"
        env = dict(os.environ, TMPDIR="/tmp")
        result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, env=env)
        if result.returncode != 0:
            raise NetlistError(f"yosys failed on {netlist}:\n{result.stderr or result.stdout}")
        with open(out) as handle:
            design = json.load(handle)
    if top not in design["modules"]:
        raise NetlistError(f"{netlist}: no module {top}")
    return design["modules"][top]


def bit_names(name, entry):
    """One name a bit: the plain name for one bit, name[i] for a bus."""
    bits = entry["bits"]
    if len(bits) == 1:
        return [(bits[0], name)]
    offset = entry.get("offset", 0)
    indices = range(offset + len(bits) - 1, offset - 1, -1) if entry.get("upto") else range(offset, offset + len(bits))
    return [(bit, f"{name}[{index}]") for bit, index in zip(bits, indices)]


def spice_name(name, taken):
    """A node name SPICE reads: [a-zA-Z0-9_], unique among those already given."""
    base = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    if not re.match(r"[A-Za-z]", base):
        base = "n" + base          # a bare number could be read as ground (0)
    candidate, count = base, 1
    while candidate.lower() in taken:
        count += 1
        candidate = f"{base}_{count}"
    taken.add(candidate.lower())
    return candidate


def convert(module, pins, name):
    taken = {net.lower() for net in SUPPLY.values()}
    nets = {}

    # PORTS
    ports = []
    for port, entry in module["ports"].items():
        named = bit_names(port, entry)
        if len(named) > 1:
            named = sorted(named, key=lambda item: -int(item[1].rsplit("[", 1)[1][:-1]))
        for bit, label in named:
            if bit in CONSTANT:
                raise NetlistError(f"port {label} is tied to a constant")
            if bit not in nets:
                nets[bit] = spice_name(label, taken)
            ports.append(nets[bit])

    # NETS
    for label, entry in sorted(module.get("netnames", {}).items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        for bit, bit_label in bit_names(label, entry):
            if bit not in nets and bit not in CONSTANT:
                nets[bit] = spice_name(bit_label, taken)

    # INSTANCES
    lines = []
    for instance, cell in module["cells"].items():
        kind = cell["type"]
        connections = cell.get("connections", {})
        if kind not in pins:
            if not connections:
                continue           # fill, tap and decap cells have no logic pins
            raise NetlistError(f"{instance}: cell {kind} is not in the kit's SPICE library")
        unknown = set(connections) - set(pins[kind])
        if unknown:
            raise NetlistError(f"{instance}: {kind} has no pin {', '.join(sorted(unknown))}")
        row = []
        for pin in pins[kind]:
            if pin in SUPPLY:
                row.append(SUPPLY[pin])
                continue
            bits = connections.get(pin, [])
            if len(bits) > 1:
                raise NetlistError(f"{instance}: pin {pin} has {len(bits)} bits")
            if not bits or bits[0] in ("x", "z"):
                row.append(spice_name(f"nc_{instance}_{pin}", taken))
            elif bits[0] in CONSTANT:
                row.append(CONSTANT[bits[0]])
            else:
                row.append(nets[bits[0]])
        lines.append(f"X{spice_name(instance, taken)} {' '.join(row)} {kind}")
    if not lines:
        raise NetlistError("the module has no instances")

    header = [f"* {name}: generated by tools/gl_spice.py from the stock flow's 6_final.v (make gl); do not edit",
              f".subckt {name} {' '.join(ports + list(SUPPLY.values()))}"]
    return "\n".join(header + lines + [f".ends {name}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    parser.add_argument("out", nargs="?", default="build/gl/sar_gl.spice")
    parser.add_argument("--top", default="sar")
    parser.add_argument("--name", default="sar_gl")
    parser.add_argument("--liberty", default=LIBERTY)
    parser.add_argument("--cells", default=CELLS, help="the kit's SPICE or CDL library, for the pin order")
    args = parser.parse_args(argv)
    try:
        text = convert(read_json(args.netlist, args.liberty, args.top), kit_pins(args.cells), args.name)
    except NetlistError as error:
        print(f"gl_spice: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
