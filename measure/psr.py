"""Power-supply rejection from VSS to the output."""

import os

from measure.ac import db_at
from measure.waveforms import read_table, report

POINTS = {"psr_dc_db": 1.0, "psr_100k_db": 1e5, "psr_1meg_db": 1e6, "psr_10meg_db": 1e7}


def measure(folder, table="psr.dat"):
    freq, vectors = read_table(os.path.join(folder, table), "frequency", complex=["out"])
    return {name: db_at(freq, vectors["out"], target, f"{table} at {name}")
            for name, target in POINTS.items()}


if __name__ == "__main__":
    report("psr", measure)
