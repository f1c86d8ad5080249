"""Bias reference currents and start-up."""

import os

from measure.waveforms import (MeasureError, band_entry, mean, ramp_and_enable, read_table,
                               report, segment)

BAND = 0.10
FINAL_WINDOW = 1e-6
GUARD = 0.5e-6
PINS = ("ibn", "ibc", "ibp")


def settle_within(t, current, event, stop, label):
    """Time in us after event until current stays within BAND of its value at stop."""
    final = mean(t, current, stop - FINAL_WINDOW, stop)
    if final <= 0:
        raise MeasureError(f"{label}: the current ends at {final * 1e6:.4g} uA, "
                           f"so the bias did not start")

    # Find where the current enters the band for good
    times, values = segment(t, current, event, stop)
    last, instant = band_entry(times, values - final, BAND * final)
    if last is not None and times[last] > stop - FINAL_WINDOW:
        raise MeasureError(f"{label}: the current is still moving {FINAL_WINDOW * 1e6:g} us "
                           f"before the end of the segment")
    return (instant - event) * 1e6, final


def measure(folder):
    t, vectors = read_table(os.path.join(folder, "bias.dat"), "time",
                            real=["ibn", "ibc", "ibp", "vdd", "en", "idd"])
    vdd, en = vectors["vdd"], vectors["en"]

    # Find the end of the VDD ramp, then EN falling and rising
    ramp_end, en_fall, en_rise = ramp_and_enable(t, vdd, en, "bias.dat")

    # Settle each current after the ramp and after EN
    # The ramp segment stops short of EN falling, where the currents already drop.
    figures = {}
    ramp_times, enable_times = [], []
    for pin in PINS:
        ramp, _ = settle_within(t, vectors[pin], ramp_end, en_fall - GUARD,
                                f"bias.dat {pin} after the VDD ramp")
        enable, final = settle_within(t, vectors[pin], en_rise, t[-1],
                                      f"bias.dat {pin} after EN rising")
        figures[f"{pin}_ua"] = final * 1e6
        ramp_times.append(ramp)
        enable_times.append(enable)

    # Average the supply current on, and off up to a guard before EN rises
    # The gate charge drawn on EN's rising edge would swamp an off current of
    # a few nanoamperes, and its share would follow the time step there.
    off_stop = en_rise - GUARD
    off_start = off_stop - 0.2 * (en_rise - en_fall)
    figures.update({
        "startup_ramp_us": max(ramp_times),
        "startup_enable_us": max(enable_times),
        "startup_us": max(ramp_times + enable_times),
        "idd_ua": mean(t, vectors["idd"], t[-1] - FINAL_WINDOW, t[-1]) * 1e6,
        "idd_off_na": mean(t, vectors["idd"], off_start, off_stop) * 1e9,
    })
    return figures


if __name__ == "__main__":
    report("bias", measure)
