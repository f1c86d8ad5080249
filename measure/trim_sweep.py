"""Output voltage across the trim codes."""

import os
import re

import numpy as np

from measure.waveforms import MeasureError, report

CODES = list(range(-16, 16))
OUTPUT_MIN = 0.90
OUTPUT_MAX = 1.00


def read_sweep(path):
    """The output voltage at each code, from ngspice's printed table."""
    if not os.path.isfile(path):
        raise MeasureError(f"{os.path.basename(path)} was not written")
    rows = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 3 and re.fullmatch(r"\d+", fields[0]):
                try:
                    rows[round(float(fields[1]))] = float(fields[2])
                except ValueError:
                    raise MeasureError(f"{os.path.basename(path)}: unreadable line {line.strip()!r}")
    missing = [code for code in CODES if code not in rows]
    if missing or len(rows) != len(CODES):
        raise MeasureError(f"{os.path.basename(path)}: codes {missing or sorted(rows)} do not "
                           f"make the 32 codes from -16 to +15")
    outputs = np.array([rows[code] for code in CODES])
    stray = [code for code, value in zip(CODES, outputs) if not OUTPUT_MIN <= value <= OUTPUT_MAX]
    if stray:
        raise MeasureError(f"VDD - VSSR leaves {OUTPUT_MIN} to {OUTPUT_MAX} V at codes {stray}, "
                           f"so the regulator is not regulating there")
    return outputs


def measure(folder):
    outputs = read_sweep(os.path.join(folder, "trim_sweep.txt")) * 1e3
    zero = CODES.index(0)
    steps = np.diff(outputs)
    return {
        "step_mv": (outputs[-1] - outputs[0]) / (len(CODES) - 1),
        "range_up_mv": outputs[-1] - outputs[zero],
        "range_down_mv": outputs[zero] - outputs[0],
        "smallest_step_mv": float(steps.min()),
        "largest_step_mv": float(steps.max()),
    }


if __name__ == "__main__":
    report("trim_sweep", measure)
