"""Output voltage across the trim codes."""

import os

import numpy as np

from measure.waveforms import MeasureError, mean, read_table, report

CODES = list(range(-16, 16))
SETTLE = 4e-6
HOLD = 0.6e-6
WINDOW = 100e-9
GUARD = 5e-9
OUTPUT_MIN = 0.90
OUTPUT_MAX = 1.00
DRIFT_LIMIT = 0.02e-3


def code_levels(folder, file_name="trim_sweep.dat"):
    """VDD - VSSR at the end of each code's hold, checked to be settled."""
    path = os.path.join(folder, file_name)
    if not os.path.isfile(path):
        raise MeasureError(f"{file_name} was not written")
    t, vectors = read_table(path, "time", real=["vout", "code"])
    end_needed = SETTLE + len(CODES) * HOLD
    if t[-1] < end_needed - WINDOW:
        raise MeasureError(f"{file_name} ends at {t[-1] * 1e6:.2f} us, before the last code's "
                           f"hold ends at {end_needed * 1e6:.2f} us")
    levels = []
    for index, code in enumerate(CODES):
        # End the window just before the next code's edge
        stop = SETTLE + (index + 1) * HOLD - GUARD
        inside = (t > stop - WINDOW) & (t <= stop)
        if not inside.any() or np.any(np.abs(vectors["code"][inside] - code) > 0.01):
            raise MeasureError(f"{file_name}: the code is not {code} at the end of its hold")
        level = mean(t, vectors["vout"], stop - WINDOW, stop)
        before = mean(t, vectors["vout"], stop - 2 * WINDOW, stop - WINDOW)
        if abs(level - before) > DRIFT_LIMIT:
            raise MeasureError(f"{file_name}: VDD - VSSR still moves {abs(level - before) * 1e3:.3f} mV "
                               f"over the end of code {code}'s hold, so it has not settled")
        if not OUTPUT_MIN <= level <= OUTPUT_MAX:
            raise MeasureError(f"VDD - VSSR is {level:.4f} V at code {code}, outside "
                               f"{OUTPUT_MIN} to {OUTPUT_MAX} V, so the regulator is not regulating")
        levels.append(level)
    return np.array(levels)


def measure(folder):
    outputs = code_levels(folder) * 1e3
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
