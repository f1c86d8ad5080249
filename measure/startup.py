"""Start-up from the VDD ramp and from EN."""

import os

from measure.waveforms import (MeasureError, mean, peak_deviation, ramp_and_enable, read_table,
                               report, segment, settling_time)

OFF_WINDOW = 2e-6
OFF_DRIFT = 0.1e-3
OFF_GUARD = 0.1e-6


def measure(folder):
    t, vectors = read_table(os.path.join(folder, "startup.dat"), "time",
                            real=["vout", "vdd", "en", "ivdd"])
    vout, vdd, en = vectors["vout"], vectors["vdd"], vectors["en"]

    # Find the end of the VDD ramp, then EN falling and rising
    ramp_end, en_fall, en_rise = ramp_and_enable(t, vdd, en, "startup.dat")

    # Settle after the ramp and after EN
    ramp = settling_time(t, vout, ramp_end, en_fall, "startup.dat, after the VDD ramp")
    enable = settling_time(t, vout, en_rise, t[-1], "startup.dat, after EN rising")

    # Take the overshoot of both starts
    overshoot = max(peak_deviation(t, vout, ramp_end, en_fall, "startup.dat, after the VDD ramp")[0],
                    peak_deviation(t, vout, en_rise, t[-1], "startup.dat, after EN rising")[0])

    # Average the off state once the output capacitor has stopped moving
    # Its displacement current would otherwise read as a negative supply current.
    off_stop = en_rise - OFF_GUARD
    off_start = off_stop - OFF_WINDOW
    if off_start <= en_fall:
        raise MeasureError("startup.dat: EN is low for less than the off-state window")
    _, off_values = segment(t, vout, off_start, off_stop)
    drift = float(off_values.max() - off_values.min())
    if drift >= OFF_DRIFT:
        raise MeasureError(
            f"startup.dat: vout still moves {drift * 1e3:.3f} mV in the last "
            f"{OFF_WINDOW * 1e6:g} us with EN low, not below {OFF_DRIFT * 1e3:g} mV")
    return {
        "settle_ramp_us": ramp,
        "settle_enable_us": enable,
        "settle_us": max(ramp, enable),
        "overshoot_mv": overshoot,
        "vout_off_v": mean(t, vout, off_start, off_stop),
        "iq_off_ua": mean(t, vectors["ivdd"], off_start, off_stop) * 1e6,
    }


if __name__ == "__main__":
    report("startup", measure)
