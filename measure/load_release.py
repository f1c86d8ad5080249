"""Output excursion when the load is released and restored."""

import os

from measure.waveforms import (MeasureError, distance_from, level_before, read_table, report,
                               two_edge_starts)

REFERENCE_SPAN = 1e-6
SETTLE_SPAN = 10e-6


def measure(folder):
    t, vectors = read_table(os.path.join(folder, "load_release.dat"), "time",
                            real=["vout", "iload"])
    vout, iload = vectors["vout"], vectors["iload"]

    # Find the release and the return
    release, restore = two_edge_starts(t, iload, "load_release.dat: iload", (-1, 1))

    # Take the level before the release as the reference
    reference = level_before(t, vout, release, REFERENCE_SPAN, "load_release.dat", "release")

    # Check that the run goes on after the return
    if t[-1] - restore < SETTLE_SPAN:
        raise MeasureError(
            f"load_release.dat: the run ends {(t[-1] - restore) * 1e6:.3g} us after the "
            f"return, less than the {SETTLE_SPAN * 1e6:g} us needed to see it settle")

    # Measure each part against the same reference
    release_peak = distance_from(t, vout, reference, release, restore)
    return_peak = distance_from(t, vout, reference, restore, t[-1])
    return {
        "peak_mv": max(release_peak, return_peak),
        "release_peak_mv": release_peak,
        "return_peak_mv": return_peak,
    }


if __name__ == "__main__":
    report("load_release", measure)
