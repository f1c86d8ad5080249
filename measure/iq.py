"""Quiescent current into VDD."""

import os

from measure.waveforms import (REGULATION, RIPPLE_LIMIT, MeasureError, last_part, mean,
                               peak_to_peak, read_table, report)


def measure(folder, window=REGULATION):
    t, vectors = read_table(os.path.join(folder, "iq.dat"), "time", real=["ivdd", "vout", "iidle"])
    start, stop = last_part(t, 0.5)

    # Check that the output is regulated
    level = mean(t, vectors["vout"], start, stop)
    low, high = window
    if not low <= level <= high:
        raise MeasureError(
            f"iq.dat: vout averages {level:.4f} V over the last half of the run, "
            f"outside {low:.4g} to {high:.4g} V")
    ripple = peak_to_peak(t, vectors["vout"], start, stop)
    if ripple >= RIPPLE_LIMIT:
        raise MeasureError(
            f"iq.dat: vout moves {ripple * 1e3:.2f} mV peak to peak over the last half "
            f"of the run, not below {RIPPLE_LIMIT * 1e3:g} mV")

    return {"iq_ua": mean(t, vectors["ivdd"], start, stop) * 1e6,
            "idle_load_ua": mean(t, vectors["iidle"], start, stop) * 1e6}


if __name__ == "__main__":
    report("iq", measure)
