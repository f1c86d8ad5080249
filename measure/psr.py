"""Power-supply rejection from VSS to the output."""

import os

from measure.ac import db_at
from measure.waveforms import REGULATION, read_operating_point, read_table, report

POINTS = {"psr_dc_db": 1.0, "psr_100k_db": 1e5, "psr_1meg_db": 1e6, "psr_10meg_db": 1e7}
OPERATING_POINT = ("output_v", "replica_vds_mv", "pass_vds_mv")


def measure(folder, table="psr.dat", operating_point="psr_op.txt", names=OPERATING_POINT,
            window=REGULATION):
    # Check that the run regulates before reading its rejection
    point = read_operating_point(os.path.join(folder, operating_point), names, window)

    freq, vectors = read_table(os.path.join(folder, table), "frequency", complex=["out"])
    figures = {name: db_at(freq, vectors["out"], target, f"{table} at {name}")
               for name, target in POINTS.items()}
    figures.update({name: point[name] for name in names if name != "output_v"})
    return figures


if __name__ == "__main__":
    report("psr", measure)
