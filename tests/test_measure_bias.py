"""Tests of the bias reference measurement."""

import numpy as np
import pytest

from measure import bias
from measure.waveforms import MeasureError, write_table

RAMP = (1e-6, 3e-6)
EN_FALL = 23e-6
EN_RISE = 33e-6
STOP = 63e-6
FINAL = {"ibn": 10e-6, "ibc": 2e-6, "ibp": 0.67e-6}


def current(t, final, delay_ramp, delay_enable, tau=0.2e-6):
    """A current that starts after a dead time and settles exponentially."""
    on = np.zeros_like(t)
    for start, stop, delay in ((RAMP[1], EN_FALL, delay_ramp), (EN_RISE, STOP, delay_enable)):
        x = t - (start + delay)
        inside = (t >= start) & (t <= stop) & (x > 0)
        on[inside] = final * (1 - np.exp(-x[inside] / tau))
    return on


def write_bias(folder, delays, finals=FINAL, idd_off=30e-6, edge_charge=0.0):
    t = np.arange(0, STOP + 1e-9, 5e-9)
    vdd = np.interp(t, [0, RAMP[0], RAMP[1], STOP], [0, 0, 1.2, 1.2])
    en = np.interp(t, [0, RAMP[0], RAMP[1], EN_FALL, EN_FALL + 1e-9, EN_RISE, EN_RISE + 1e-9, STOP],
                   [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    vectors = {pin: current(t, finals[pin], *delays[pin]) for pin in bias.PINS}

    # Draw the supply current, with a charge pulse of 10 ns as EN rises
    idd = np.where((t > EN_FALL) & (t < EN_RISE), idd_off, 30e-6)
    idd[(t >= EN_RISE) & (t < EN_RISE + 10e-9)] += edge_charge / 10e-9
    vectors.update({"vdd": vdd, "en": en, "idd": idd})
    write_table(folder / "bias.dat", "time", t, vectors)


def settle(delay, tau=0.2e-6):
    # Within 10 % once exp(-x / tau) falls to 0.1
    return (delay + tau * np.log(10)) * 1e6


@pytest.mark.parametrize("slow", ["ibn", "ibp"])
def test_bias_takes_the_slowest_current(tmp_path, slow):
    delays = {pin: (0.5e-6, 0.3e-6) for pin in bias.PINS}
    delays[slow] = (2e-6, 1e-6)
    write_bias(tmp_path, delays)
    figures = bias.measure(str(tmp_path))
    print(figures)
    assert figures["startup_ramp_us"] == pytest.approx(settle(2e-6), abs=0.01)
    assert figures["startup_enable_us"] == pytest.approx(settle(1e-6), abs=0.01)
    assert figures["startup_us"] == pytest.approx(settle(2e-6), abs=0.01)


def test_bias_enable_slower_than_ramp(tmp_path):
    delays = {pin: (0.2e-6, 3e-6) for pin in bias.PINS}
    write_bias(tmp_path, delays)
    figures = bias.measure(str(tmp_path))
    assert figures["startup_us"] == pytest.approx(settle(3e-6), abs=0.01)
    assert figures["startup_ramp_us"] == pytest.approx(settle(0.2e-6), abs=0.01)


def test_bias_currents_and_supply(tmp_path):
    write_bias(tmp_path, {pin: (0.5e-6, 0.5e-6) for pin in bias.PINS})
    figures = bias.measure(str(tmp_path))
    for pin, value in FINAL.items():
        assert figures[f"{pin}_ua"] == pytest.approx(value * 1e6, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(30, rel=1e-6)


def test_bias_off_current_stops_before_en_rises(tmp_path):
    # Keep the gate charge of the EN edge out of the off current
    write_bias(tmp_path, {pin: (0.5e-6, 0.5e-6) for pin in bias.PINS}, idd_off=2.5e-9,
               edge_charge=10e-12)
    figures = bias.measure(str(tmp_path))
    print(figures)
    assert figures["idd_off_na"] == pytest.approx(2.5, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(30, rel=1e-6)


def test_bias_that_never_starts_fails(tmp_path):
    finals = dict(FINAL, ibc=0.0)
    write_bias(tmp_path, {pin: (0.5e-6, 0.5e-6) for pin in bias.PINS}, finals)
    with pytest.raises(MeasureError, match="did not start"):
        bias.measure(str(tmp_path))


def test_bias_still_moving_at_the_end_fails(tmp_path):
    delays = {pin: (0.5e-6, 0.5e-6) for pin in bias.PINS}
    delays["ibn"] = (0.5e-6, 29.5e-6)
    write_bias(tmp_path, delays)
    with pytest.raises(MeasureError, match="still moving"):
        bias.measure(str(tmp_path))


def test_bias_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        bias.measure(str(tmp_path))


def test_bias_garbled_file_fails(tmp_path):
    (tmp_path / "bias.dat").write_text(" time ibn ibc\n 0 1e-6 x\n")
    with pytest.raises(MeasureError):
        bias.measure(str(tmp_path))
