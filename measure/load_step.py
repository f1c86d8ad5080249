"""Output deviation on load-current steps."""

import os

from measure.waveforms import distance_from, level_before, read_table, report, two_edge_starts

REFERENCE_SPAN = 1e-6


def deviation(t, vout, start, stop, label):
    """Largest distance of vout from its level before start, in mV."""
    reference = level_before(t, vout, start, REFERENCE_SPAN, "load_step.dat", f"{label} edge")
    return distance_from(t, vout, reference, start, stop)


def measure(folder):
    t, vectors = read_table(os.path.join(folder, "load_step.dat"), "time",
                            real=["vout", "iload"])
    vout, iload = vectors["vout"], vectors["iload"]

    # Find the two edges
    rise, fall = two_edge_starts(t, iload, "load_step.dat: iload", (1, -1))

    # Measure each edge up to the next
    rise_deviation = deviation(t, vout, rise, fall, "rising")
    fall_deviation = deviation(t, vout, fall, t[-1], "falling")
    return {
        "vssr_deviation_mv": max(rise_deviation, fall_deviation),
        "rise_deviation_mv": rise_deviation,
        "fall_deviation_mv": fall_deviation,
    }


if __name__ == "__main__":
    report("load_step", measure)
