"""Bias reference currents and start-up."""

import os

import numpy as np

from measure.waveforms import (MeasureError, crossings, mean, midpoint, one_edge_each,
                               read_table, report, segment)

RAMP_END = 0.999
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

    # Find the last sample outside the band
    times, values = segment(t, current, event, stop)
    error = values - final
    outside = np.nonzero(np.abs(error) > BAND * final)[0]
    if not len(outside):
        return 0.0, final
    last = outside[-1]
    if times[last] > stop - FINAL_WINDOW:
        raise MeasureError(f"{label}: the current is still moving {FINAL_WINDOW * 1e6:g} us "
                           f"before the end of the segment")

    # Interpolate where it enters the band for good
    edge = BAND * final if error[last] > 0 else -BAND * final
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    instant = times[last] + fraction * (times[last + 1] - times[last])
    return float((instant - event) * 1e6), final


def measure(folder):
    t, vectors = read_table(os.path.join(folder, "bias.dat"), "time",
                            real=["ibn", "ibc", "ibp", "vdd", "en", "idd"])
    vdd, en = vectors["vdd"], vectors["en"]

    # Find the end of the VDD ramp
    peak = float(np.max(vdd))
    if peak <= 0:
        raise MeasureError(f"bias.dat: vdd never rises above 0 V (largest {peak:.3g} V)")
    ramp_end = next((time for time, sense in crossings(t, vdd, RAMP_END * peak) if sense > 0),
                    None)
    if ramp_end is None:
        raise MeasureError("bias.dat: vdd does not ramp up from below its final level")

    # Find EN falling, then rising, after the ramp
    after = t >= ramp_end
    found = [(time, sense) for time, sense in crossings(t, en, midpoint(en[after]))
             if time >= ramp_end]
    en_fall, en_rise = one_edge_each(found, "bias.dat: en after the VDD ramp", (-1, 1))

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

    # Average the supply current on and off
    off_start = en_rise - 0.2 * (en_rise - en_fall)
    figures.update({
        "startup_ramp_us": max(ramp_times),
        "startup_enable_us": max(enable_times),
        "startup_us": max(ramp_times + enable_times),
        "idd_ua": mean(t, vectors["idd"], t[-1] - FINAL_WINDOW, t[-1]) * 1e6,
        "idd_off_na": mean(t, vectors["idd"], off_start, en_rise) * 1e9,
    })
    return figures


if __name__ == "__main__":
    report("bias", measure)
