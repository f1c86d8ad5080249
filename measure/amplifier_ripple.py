"""Stage 1 ripple of the error amplifier from VSS."""

import os
import re

from measure.ac import db_at
from measure.waveforms import VOUT_MAX, VOUT_MIN, MeasureError, read_table, report

POINTS = {"stage1_ripple_100k_db": 1e5, "stage1_ripple_1meg_db": 1e6}
OPERATING_POINT = ("output_v", "stage1_drop_v")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_operating_point(path):
    """Return the named DC values that ngspice printed into path."""
    name = os.path.basename(path)
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{name} not found in {os.path.dirname(path)}")
    values = {}
    for number, line in enumerate(lines, 1):
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{name}: line {number} is not 'name = value': {line.strip()}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{name}: line {number}: '{match.group(2)}' is not a number")
    for wanted in OPERATING_POINT:
        if wanted not in values:
            raise MeasureError(f"{name}: no value for {wanted}")
    return values


def measure(folder):
    # Check the closed loop's operating point before reading the ripple
    point = read_operating_point(os.path.join(folder, "ripple_op.txt"))
    if not VOUT_MIN <= point["output_v"] <= VOUT_MAX:
        raise MeasureError(
            f"VDD - VSSR is {point['output_v']:.4f} V, outside {VOUT_MIN} to {VOUT_MAX} V, "
            f"so the amplifier is not at its regulating operating point")

    freq, vectors = read_table(os.path.join(folder, "ripple.dat"), "frequency", complex=["stage1"])
    figures = {name: db_at(freq, vectors["stage1"], target, f"ripple.dat at {name}")
               for name, target in POINTS.items()}
    figures.update({name: point[name] for name in OPERATING_POINT})
    return figures


if __name__ == "__main__":
    report("amplifier_ripple", measure)
