import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import *  # noqa: F401,F403

# name, model, w, l, ng, m, drain, gate, source, bulk: as in ip/por.spice
POR_DEVICES = [
    ("XMq1", "pmos", 0.15, 100.0, 1, 1, "qa",  "q",   "VIN", "VIN"),
    ("XMq2", "pmos", 0.15, 100.0, 1, 1, "qb",  "q",   "qa",  "VIN"),
    ("XMq3", "pmos", 0.15, 100.0, 1, 1, "q",   "q",   "qb",  "VIN"),
    ("XMns", "nmos", 1.0,  10.0,  1, 1, "q",   "q",   "VSS", "VSS"),
    ("XMss", "nmos", 0.15, 10.0,  1, 1, "g",   "q",   "VSS", "VSS"),
    ("XMd",  "pmos", 0.15, 40.0,  1, 1, "s",   "s",   "VIN", "VIN"),
    ("XM1",  "pmos", 0.15, 4.0,   1, 1, "g",   "VSS", "s",   "VIN"),
    ("XI1p", "pmos", 0.15, 100.0, 1, 1, "gb",  "g",   "VIN", "VIN"),
    ("XI1n", "nmos", 0.15, 0.13,  1, 1, "gb",  "g",   "VSS", "VSS"),
    ("XMc",  "pmos", 0.15, 40.0,  1, 1, "d",   "s",   "VIN", "VIN"),
    ("XMdd", "nmos", 0.3,  0.13,  1, 1, "d",   "gb",  "VSS", "VSS"),
    ("XCd",  "nmos", 1.0,  1.0,   1, 1, "VSS", "d",   "VSS", "VSS"),
    ("XMr",  "pmos", 0.15, 0.13,  1, 1, "R",   "R",   "VIN", "R"),
    ("XCr",  "nmos", 2.0,  2.0,   1, 1, "VSS", "R",   "VSS", "VSS"),
    ("XMx",  "pmos", 0.15, 1.0,   1, 1, "x",   "VIN", "R",   "R"),
    ("XMxl", "nmos", 0.15, 40.0,  1, 1, "x",   "q",   "VSS", "VSS"),
    ("XMdx", "nmos", 0.3,  0.13,  1, 1, "d",   "x",   "VSS", "VSS"),
    ("XI2p", "pmos", 0.3,  0.13,  1, 1, "e",   "d",   "VIN", "VIN"),
    ("XI2n", "nmos", 0.15, 0.13,  1, 1, "e",   "d",   "VSS", "VSS"),
    ("XI3p", "pmos", 0.3,  0.13,  1, 1, "pok", "e",   "VIN", "VIN"),
    ("XI3n", "nmos", 0.15, 0.13,  1, 1, "pok", "e",   "VSS", "VSS"),
]

# rows, bottom to top: one 100 um device a row, the two 40 um mirrors sharing theirs with the
# short PMOS
POR_ROWS = [
    ("VSS", ["XMns", "XMss", "XI1n", "XMdd", "XCd", "XI2n", "XI3n"]),
    ("VSS", ["XMxl", "XCr", "XMdx"]),
    ("R",   ["XMr", "XMx"]),
    ("VIN", ["XMd", "XMc", "XM1", "XI2p", "XI3p"]),
    ("VIN", ["XI1p"]),
    ("VIN", ["XMq3"]),
    ("VIN", ["XMq2"]),
    ("VIN", ["XMq1"]),
]
POR_PORTS = ["VIN", "VSS", "pok"]


if __name__ == "__main__":
    write(device_rows("por", POR_DEVICES, POR_ROWS, POR_PORTS))
