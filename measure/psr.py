"""Power-supply rejection from VSS to the output."""

import os

from measure.ac import db_at
from measure.waveforms import VOUT_MAX, VOUT_MIN, MeasureError, read_table, read_values, report

POINTS = {"psr_dc_db": 1.0, "psr_100k_db": 1e5, "psr_1meg_db": 1e6, "psr_10meg_db": 1e7}
OPERATING_POINT = ("output_v", "replica_vds_mv", "pass_vds_mv")


def measure(folder, table="psr.dat", operating_point="psr_op.txt", names=OPERATING_POINT):
    # Check that the run regulates before reading its rejection
    point = read_values(os.path.join(folder, operating_point), names)
    if not VOUT_MIN <= point["output_v"] <= VOUT_MAX:
        raise MeasureError(
            f"{operating_point}: VDD - VSSR is {point['output_v']:.4f} V, outside {VOUT_MIN} "
            f"to {VOUT_MAX} V, so the regulator is not at its operating point")

    freq, vectors = read_table(os.path.join(folder, table), "frequency", complex=["out"])
    figures = {name: db_at(freq, vectors["out"], target, f"{table} at {name}")
               for name, target in POINTS.items()}
    figures.update({name: point[name] for name in names if name != "output_v"})
    return figures


if __name__ == "__main__":
    report("psr", measure)
