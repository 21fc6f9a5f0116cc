import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import *  # noqa: F401,F403

# name, model, w, l, ng, m, drain, gate, source, bulk: as in ip/calsw.spice
CALSW_DEVICES = [
    ("XNr",  "nmos", 0.5,  0.25, 1, 1, "inn", "cal",  "vref", "VSS"),
    ("XPr",  "pmos", 1.0,  0.13, 1, 1, "inn", "calb", "vref", "VIN"),
    ("XNf",  "nmos", 0.5,  0.25, 1, 1, "inn", "calb", "fb",   "VSS"),
    ("XPf",  "pmos", 1.0,  0.13, 1, 1, "inn", "cal",  "fb",   "VIN"),
    ("XPc1", "pmos", 20.0, 0.13, 4, 1, "mc",  "pub",  "VIN",  "VIN"),
    ("XPc2", "pmos", 20.0, 0.5,  4, 1, "ng",  "pub",  "mc",   "VIN"),
    ("XNc",  "nmos", 0.3,  1.0,  1, 1, "mc",  "pub",  "VSS",  "VSS"),
    ("XIp1", "pmos", 0.3,  1.0,  1, 1, "enb", "en",   "VIN",  "VIN"),
    ("XIn1", "nmos", 0.3,  0.13, 1, 1, "enb", "en",   "VSS",  "VSS"),
    ("XIp2", "pmos", 0.6,  0.13, 1, 1, "enr", "enb",  "VIN",  "VIN"),
    ("XIn2", "nmos", 0.3,  0.13, 1, 1, "enr", "enb",  "VSS",  "VSS"),
    ("XPe1", "pmos", 20.0, 0.13, 4, 1, "me",  "enr",  "VIN",  "VIN"),
    ("XPe2", "pmos", 20.0, 0.5,  4, 1, "ng",  "enr",  "me",   "VIN"),
    ("XNe",  "nmos", 0.3,  1.0,  1, 1, "me",  "enr",  "VSS",  "VSS"),
]

# rows, bottom to top: the two ng T-switches on top, nearest the pass gate's line
CALSW_ROWS = [
    ("VSS", ["XNr", "XNf", "XNc", "XNe", "XIn1", "XIn2"]),
    ("VIN", ["XPr", "XPf", "XIp1", "XIp2"]),
    ("VIN", ["XPc1", "XPc2", "XPe2", "XPe1"]),
]
CALSW_PORTS = ["VIN", "VSS", "fb", "vref", "inn", "cal", "calb", "pub", "ng", "en"]


if __name__ == "__main__":
    write(device_rows("calsw", CALSW_DEVICES, CALSW_ROWS, CALSW_PORTS))
