"""Ringing at light load after a small load blip."""

import os

import numpy as np

from measure.waveforms import (EDGE_START, VOUT_MAX, VOUT_MIN, MeasureError, mean, peak_to_peak,
                               read_table, report)

WINDOW = 10e-6


def measure(folder):
    t, vectors = read_table(os.path.join(folder, "load_blip.dat"), "time",
                            real=["vout", "iload"])
    vout, iload = vectors["vout"], vectors["iload"]
    start, stop = t[-1] - WINDOW, t[-1]

    # Find where the load last left its final level
    final = iload[-1]
    moving = np.nonzero(np.abs(iload - final) > EDGE_START * abs(final))[0]
    if not len(moving):
        raise MeasureError("load_blip.dat: iload never leaves its final level, so the run has no blip")
    last_move = t[moving[-1] + 1]
    if last_move > start:
        raise MeasureError(
            f"load_blip.dat: iload still moves {(last_move - start) * 1e6:.3g} us into the "
            f"last {WINDOW * 1e6:g} us of the run")

    # Check the level, then take the ringing
    level = mean(t, vout, start, stop)
    if not VOUT_MIN <= level <= VOUT_MAX:
        raise MeasureError(
            f"load_blip.dat: vout averages {level:.4f} V over the last {WINDOW * 1e6:g} us, "
            f"outside {VOUT_MIN} to {VOUT_MAX} V, so the regulator is not regulating")
    return {"ring_pp_mv": peak_to_peak(t, vout, start, stop) * 1e3}


if __name__ == "__main__":
    report("load_blip", measure)
