"""Settling after MODE changes."""

import os

from measure.waveforms import (crossings, midpoint, one_edge_each, peak_deviation, read_table,
                               report, settling_time)


def measure(folder):
    t, vectors = read_table(os.path.join(folder, "mode_toggle.dat"), "time",
                            real=["vout", "mode"])
    vout, mode = vectors["vout"], vectors["mode"]

    # Find fast to eco, then eco to fast
    found = crossings(t, mode, midpoint(mode))
    to_eco, to_fast = one_edge_each(found, "mode_toggle.dat: mode", (-1, 1))

    # Settle each segment
    fast_to_eco = settling_time(t, vout, to_eco, to_fast, "mode_toggle.dat, fast to eco")
    eco_to_fast = settling_time(t, vout, to_fast, t[-1], "mode_toggle.dat, eco to fast")

    # Take the largest excursion of each segment
    peak_to_eco = max(peak_deviation(t, vout, to_eco, to_fast, "mode_toggle.dat, fast to eco"))
    peak_to_fast = max(peak_deviation(t, vout, to_fast, t[-1], "mode_toggle.dat, eco to fast"))
    return {
        "settle_fast_to_eco_us": fast_to_eco,
        "settle_eco_to_fast_us": eco_to_fast,
        "settle_us": max(fast_to_eco, eco_to_fast),
        "peak_fast_to_eco_mv": peak_to_eco,
        "peak_eco_to_fast_mv": peak_to_fast,
        "peak_mv": max(peak_to_eco, peak_to_fast),
    }


if __name__ == "__main__":
    report("mode_toggle", measure)
