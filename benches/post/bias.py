"""Start-up time of the bias reference, from the waveforms that benches/bias.sp writes.

For each case the deck writes bias_<case>.txt (wrdata, one scale column, a header of names) with
the sensed line currents ip (unit PMOS on vbp) and in (unit NMOS on vbn), bok, vin, en, and the
stimulus's own instants as constant columns: tref (t_ref of the case), tlo and thi (the EN-low
window of a pulse case, -1 when there is none).

For each line current:
  final   = mean over the last FINAL_WINDOW_S of the record
  start   = time at which the current enters final*(1 +- BAND) for the last time, less t_ref;
            0 when it was already inside (review R9: t_ref comes from the stimulus).
A case's start_us is the worse (later) of the two lines. A case fails, and prints no start_us,
when the final current lies outside an absolute window around the design current (a reference
that never started carries only leakage and would otherwise settle "into its own band"), when
bok is not high at the end, when the current never settles, or, in a pulse case, when EN low did
not stop the reference. Any failure prints "error: ..." and the script exits non-zero.

Usage: python3 benches/post/bias.py [FOLDER]   (default: $SIGNOFF_DIR, else the current folder)
"""

import os
import sys

CASES = ("ramp20u", "ramp1m", "en", "pulse0u5", "pulse2u", "pulse10u")
COLUMNS = ("time", "ip", "in", "bok", "vin", "en", "tref", "tlo", "thi")

I_DESIGN = 100e-9        # A, Ib of a unit device at tt (architecture: bias lines)
I_MIN = 0.5 * I_DESIGN   # absolute window for the final current at any corner and VIN
I_MAX = 2.0 * I_DESIGN
BAND = 0.10              # the 90 % band: within +-10 % of the final current
FINAL_WINDOW_S = 5e-6    # the final current is the mean over the record's last 5 us
BOK_HIGH = 0.9           # bok counts as high above 90 % of VIN at the end
PULSE_DROP = 0.5         # during an EN-low pulse the current must fall below 50 % of final


class CaseError(Exception):
    """A case whose figure cannot be trusted."""


def read_case(path):
    """{column: [floats]} from a wrdata file with a header line. Raises CaseError if unreadable."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CaseError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise CaseError(f"{path}: fewer than two data rows")
    header = lines[0]
    if tuple(header) != COLUMNS:
        raise CaseError(f"{path}: columns {header}, expected {list(COLUMNS)}")
    data = {name: [] for name in header}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise CaseError(f"{path}:{number}: {len(words)} fields, expected {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CaseError(f"{path}:{number}: not a number in {words}") from None
        for name, value in zip(header, values):
            data[name].append(value)
    time = data["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise CaseError(f"{path}: time does not increase")
    return data


def final_value(time, values, window=FINAL_WINDOW_S):
    """Time-weighted mean of values over the last `window` seconds."""
    start = time[-1] - window
    if start <= time[0]:
        raise CaseError("record shorter than the final window")
    area = 0.0
    for k in range(1, len(time)):
        t0, t1 = max(time[k - 1], start), time[k]
        if t1 <= start:
            continue
        frac0 = (t0 - time[k - 1]) / (time[k] - time[k - 1])
        v0 = values[k - 1] + frac0 * (values[k] - values[k - 1])
        area += 0.5 * (v0 + values[k]) * (t1 - t0)
    return area / window


def entry_time(time, values, target, band=BAND):
    """Time at which values enter target*(1 +- band) for the last time (interpolated at the band edge).

    Returns time[0] when values never leave the band, and None when the last sample is outside it.
    """
    low, high = target * (1 - band), target * (1 + band)
    if target <= 0:
        raise CaseError(f"band around a non-positive value {target}")
    last_out = None
    for k in range(len(values) - 1, -1, -1):
        if not low <= values[k] <= high:
            last_out = k
            break
    if last_out is None:
        return time[0]
    if last_out == len(values) - 1:
        return None
    v0, v1 = values[last_out], values[last_out + 1]
    edge = high if v0 > high else low
    t0, t1 = time[last_out], time[last_out + 1]
    return t0 + (edge - v0) / (v1 - v0) * (t1 - t0)


def start_time(time, values, target, t_ref, band=BAND):
    """Seconds from t_ref until values stay inside target*(1 +- band); 0 if already there."""
    entry = entry_time(time, values, target, band)
    if entry is None:
        raise CaseError("the current is still outside its band at the end of the record")
    return max(0.0, entry - t_ref)


def measure_case(data):
    """Figures of one case: start_us, iref_na, in_na, bok_v, and bok_pulse_low for a pulse case."""
    time = data["time"]
    t_ref = data["tref"][0]
    if not time[0] <= t_ref < time[-1]:
        raise CaseError(f"t_ref {t_ref} outside the record")
    result = {}
    worst = 0.0
    for line, name in (("ip", "iref_na"), ("in", "in_na")):
        final = final_value(time, data[line])
        result[name] = final * 1e9
        if not I_MIN <= final <= I_MAX:
            raise CaseError(f"final {line} = {final * 1e9:.3g} nA outside "
                            f"[{I_MIN * 1e9:.3g}, {I_MAX * 1e9:.3g}] nA: the reference did not start")
        worst = max(worst, start_time(time, data[line], final, t_ref))
    result["start_us"] = worst * 1e6
    bok, vin = data["bok"][-1], data["vin"][-1]
    result["bok_v"] = bok
    if bok < BOK_HIGH * vin:
        raise CaseError(f"bok = {bok:.3g} V at the end, below {BOK_HIGH:.0%} of VIN = {vin:.3g} V")
    t_lo, t_hi = data["tlo"][0], data["thi"][0]
    if t_lo >= 0:
        inside = [k for k, t in enumerate(time) if t_lo <= t <= t_hi + 0.1e-6]
        if not inside:
            raise CaseError("no sample inside the EN-low window")
        lowest = min(data["ip"][k] for k in inside)
        final = result["iref_na"] * 1e-9
        if lowest > PULSE_DROP * final:
            raise CaseError(f"EN low did not stop the reference: ip stayed at {lowest * 1e9:.3g} nA")
        result["bok_pulse_low"] = int(min(data["bok"][k] for k in inside) < 0.1 * data["vin"][inside[0]])
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    failed = []
    worst = None
    for case in CASES:
        try:
            result = measure_case(read_case(os.path.join(folder, f"bias_{case}.txt")))
        except CaseError as error:
            print(f"error: bias case {case}: {error}")
            failed.append(case)
            continue
        print(f"# case {case}")
        print(f"iref_na = {result['iref_na']:.2f}")
        print(f"in_na = {result['in_na']:.2f}")
        print(f"bok_v = {result['bok_v']:.3f}")
        if "bok_pulse_low" in result:
            print(f"bok_pulse_low = {result['bok_pulse_low']}")
        print(f"start_us = {result['start_us']:.3f}")
        worst = result["start_us"] if worst is None else max(worst, result["start_us"])
    if failed:
        print(f"error: bias cases failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    print(f"start_worst_us = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
