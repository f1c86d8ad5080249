"""Stage 1 ripple of the error amplifier from VSS."""

import os

from measure.ac import db_at
from measure.waveforms import VOUT_MAX, VOUT_MIN, MeasureError, read_table, read_values, report

POINTS = {"stage1_ripple_100k_db": 1e5, "stage1_ripple_1meg_db": 1e6}
OPERATING_POINT = ("output_v", "stage1_drop_v")


def measure(folder):
    # Check the closed loop's operating point before reading the ripple
    point = read_values(os.path.join(folder, "ripple_op.txt"), OPERATING_POINT)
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
