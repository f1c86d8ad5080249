"""Tests of the transient benches."""

import math

import numpy as np
import pytest

from measure import (iq, load_blip, load_release, load_step, mismatch, mode_toggle, regulation,
                     startup)
from measure.waveforms import MeasureError, write_table

EDGE = 10e-9
DELAY = 5e-9


def pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def bump(t, start, height, tau=200e-9):
    """Pulse that starts at start and peaks at height one tau later."""
    x = np.clip((t - start) / tau, 0, None)
    return height * x * np.exp(1 - x)


def uneven_grid(stop, edges, largest=20e-9, first=0.1e-9):
    """Time points as ngspice takes them: each edge restarts the step at first,
    which then doubles up to largest."""
    times = [0.0]
    step = largest
    pending = sorted(edges)
    while times[-1] < stop:
        now = times[-1]
        if pending and now + step >= pending[0]:
            times.append(pending.pop(0))
            step = first
        else:
            times.append(min(now + step, stop))
            step = min(2 * step, largest)
    return np.array(times)


# Load step

def write_load_step(folder, rise_mv, fall_mv, rise_at=5e-6, fall_at=15e-6, vout_level=0.951,
                    falling_first=False, edge=EDGE, uneven=False, light=0.5e-3):
    t = np.arange(0, 25e-6 + 0.5e-9, 1e-9)
    if uneven:
        t = uneven_grid(25e-6, [rise_at, rise_at + edge, fall_at, fall_at + edge])
    heavy = 10e-3
    if falling_first:
        light, heavy = heavy, light
    iload = pwl(t, [(0, light), (rise_at, light), (rise_at + edge, heavy),
                    (fall_at, heavy), (fall_at + edge, light), (t[-1], light)])

    # Shift the level by -4 mV between the edges, after the first transient
    shift = pwl(t, [(0, 0), (9e-6, 0), (10e-6, -0.004), (t[-1], -0.004)])
    vout = vout_level + shift - bump(t, rise_at, rise_mv * 1e-3) + bump(t, fall_at, fall_mv * 1e-3)
    write_table(folder / "load_step.dat", "time", t, {"vout": vout, "iload": iload})


@pytest.mark.parametrize("rise_mv, fall_mv", [(40, 25), (20, 60)])
def test_load_step_deviation_per_edge(tmp_path, rise_mv, fall_mv):
    write_load_step(tmp_path, rise_mv, fall_mv)
    figures = load_step.measure(str(tmp_path))
    print(figures)
    assert figures["rise_deviation_mv"] == pytest.approx(rise_mv, abs=0.05)
    assert figures["fall_deviation_mv"] == pytest.approx(fall_mv, abs=0.05)
    assert figures["vssr_deviation_mv"] == pytest.approx(max(rise_mv, fall_mv), abs=0.05)


def test_load_step_on_an_uneven_grid(tmp_path):
    write_load_step(tmp_path, 40, 25, uneven=True)
    figures = load_step.measure(str(tmp_path))
    print(figures)
    assert figures["rise_deviation_mv"] == pytest.approx(40, abs=0.1)
    assert figures["fall_deviation_mv"] == pytest.approx(25, abs=0.1)


def test_load_step_reference_ends_where_a_slow_edge_starts(tmp_path):
    # The output moves from the start of a 1 us edge, well before its midpoint
    write_load_step(tmp_path, 40, 25, edge=1e-6)
    figures = load_step.measure(str(tmp_path))
    assert figures["rise_deviation_mv"] == pytest.approx(40, abs=0.05)
    assert figures["fall_deviation_mv"] == pytest.approx(25, abs=0.05)


@pytest.mark.parametrize("change, message", [
    ({"falling_first": True}, "goes falling first"),
    ({"rise_at": 0.5e-6}, "less than the 1 us"),
    ({"vout_level": 0.0}, "not regulating"),
])
def test_load_step_rejects_a_run_it_cannot_measure(tmp_path, change, message):
    write_load_step(tmp_path, 40, 25, **change)
    with pytest.raises(MeasureError, match=message):
        load_step.measure(str(tmp_path))


@pytest.mark.parametrize("uneven", [False, True])
def test_load_step_from_idle(tmp_path, uneven):
    write_load_step(tmp_path, 256, 135, light=10e-6, uneven=uneven)
    figures = load_step.measure(str(tmp_path))
    print(figures)
    assert figures["rise_deviation_mv"] == pytest.approx(256, abs=0.1)
    assert figures["fall_deviation_mv"] == pytest.approx(135, abs=0.1)
    assert figures["vssr_deviation_mv"] > 200


def test_load_step_from_idle_rejects_an_unregulated_idle_level(tmp_path):
    # A pass device that leaks more than the idle load lets VDD - VSSR rise
    write_load_step(tmp_path, 40, 25, light=10e-6, vout_level=1.036)
    with pytest.raises(MeasureError, match="vout is 1.0360 V before the rising edge"):
        load_step.measure(str(tmp_path))


def test_load_step_needs_exactly_two_edges(tmp_path):
    t = np.linspace(0, 20e-6, 2001)
    iload = np.where(np.sin(2 * math.pi * 1e5 * t) > 0, 10e-3, 0.5e-3)
    write_table(tmp_path / "load_step.dat", "time", t, {"vout": 0.95 + 0 * t, "iload": iload})
    with pytest.raises(MeasureError, match="2 rising edges"):
        load_step.measure(str(tmp_path))
    write_table(tmp_path / "load_step.dat", "time", t, {"vout": 0.95 + 0 * t})
    with pytest.raises(MeasureError, match="no vector iload"):
        load_step.measure(str(tmp_path))


# Load release

def write_load_release(folder, release_mv, return_mv, hold=3e-6, level=0.949, stop_after=15e-6,
                       uneven=False, restore=True):
    release_at = 5e-6
    return_at = release_at + EDGE + hold
    stop = return_at + EDGE + stop_after
    t = np.arange(0, stop + 0.5e-9, 1e-9)
    if uneven:
        t = uneven_grid(stop, [release_at, release_at + EDGE, return_at, return_at + EDGE])
    points = [(0, 10e-3), (release_at, 10e-3), (release_at + EDGE, 10e-6)]
    if restore:
        points += [(return_at, 10e-6), (return_at + EDGE, 10e-3)]
    iload = pwl(t, points + [(t[-1], points[-1][1])])

    # Let the output rise on the release and fall on the return, both from the old level
    vout = (level + bump(t, release_at, release_mv * 1e-3)
            - bump(t, return_at, return_mv * 1e-3, tau=100e-9))
    write_table(folder / "load_release.dat", "time", t, {"vout": vout, "iload": iload})


@pytest.mark.parametrize("release_mv, return_mv", [(130, 90), (60, 150)])
def test_load_release_peaks(tmp_path, release_mv, return_mv):
    write_load_release(tmp_path, release_mv, return_mv)
    figures = load_release.measure(str(tmp_path))
    print(figures)
    assert figures["release_peak_mv"] == pytest.approx(release_mv, abs=0.05)
    assert figures["return_peak_mv"] == pytest.approx(return_mv, abs=0.05)
    assert figures["peak_mv"] == pytest.approx(max(release_mv, return_mv), abs=0.05)


def test_load_release_on_an_uneven_grid(tmp_path):
    write_load_release(tmp_path, 130, 90, uneven=True)
    figures = load_release.measure(str(tmp_path))
    print(figures)
    assert figures["release_peak_mv"] == pytest.approx(130, abs=0.1)
    assert figures["return_peak_mv"] == pytest.approx(90, abs=0.1)


def test_load_release_short_hold_keeps_the_first_reference(tmp_path):
    # The return comes while the output is still high, so its dip counts from the old level
    write_load_release(tmp_path, 130, 650, hold=0.2e-6)
    figures = load_release.measure(str(tmp_path))
    print(figures)
    t = np.arange(5.21e-6, 10e-6, 1e-9)
    dip = bump(t, 5.21e-6, 0.650, tau=100e-9) - bump(t, 5e-6, 0.130)
    assert figures["return_peak_mv"] == pytest.approx(dip.max() * 1e3, abs=0.05)
    assert 200 < figures["return_peak_mv"] < 650


def test_load_release_peak_above_the_limit_reads_as_it_is(tmp_path):
    write_load_release(tmp_path, 135, 650)
    figures = load_release.measure(str(tmp_path))
    print(figures)
    assert figures["peak_mv"] == pytest.approx(650, abs=0.05)


@pytest.mark.parametrize("change, message", [
    ({"level": 1.036}, "vout is 1.0360 V before the release"),
    ({"level": 0.0}, "not regulating"),
    ({"stop_after": 2e-6}, "less than the 10 us needed"),
    ({"restore": False}, "0 rising edges"),
])
def test_load_release_rejects_a_run_it_cannot_measure(tmp_path, change, message):
    write_load_release(tmp_path, 130, 90, **change)
    with pytest.raises(MeasureError, match=message):
        load_release.measure(str(tmp_path))


def test_load_release_needs_its_file(tmp_path):
    with pytest.raises(MeasureError, match="load_release.dat not found"):
        load_release.measure(str(tmp_path))


# Load blip

def write_load_blip(folder, ring_pp_mv, level=0.953, release=False, blip_at=None, decay=None,
                    blip=True, uneven=False):
    drop_at = 5e-6
    if blip_at is None:
        blip_at = drop_at + (0.2e-6 if release else 0)
    t = np.arange(0, 60e-6 + 0.5e-9, 2e-9)
    if uneven:
        t = uneven_grid(60e-6, [drop_at, drop_at + EDGE, blip_at, blip_at + EDGE,
                                blip_at + 0.5e-6, blip_at + 0.5e-6 + EDGE], largest=50e-9)
    light = 10e-6
    points = [(0, 10e-3 if release else light), (drop_at, 10e-3 if release else light),
              (drop_at + EDGE, light)]
    if blip:
        points += [(blip_at, light), (blip_at + EDGE, light + 50e-6),
                   (blip_at + 0.5e-6, light + 50e-6), (blip_at + 0.5e-6 + EDGE, light)]
    iload = pwl(t, points + [(t[-1], light)])

    # Ring after the blip, steadily or dying away
    envelope = np.where(t > blip_at, 1.0, 0.0)
    if decay is not None:
        envelope *= np.exp(-np.clip(t - blip_at, 0, None) / decay)
    ring = ring_pp_mv * 1e-3 / 2 * envelope * np.sin(2 * math.pi * 0.8e6 * t)
    vout = level + bump(t, blip_at, -0.02) + ring
    write_table(folder / "load_blip.dat", "time", t, {"vout": vout, "iload": iload})


@pytest.mark.parametrize("release", [False, True])
@pytest.mark.parametrize("ring_pp_mv", [0.4, 21.0])
def test_load_blip_ringing_over_the_last_10_us(tmp_path, release, ring_pp_mv):
    write_load_blip(tmp_path, ring_pp_mv, release=release)
    figures = load_blip.measure(str(tmp_path))
    print(f"release {release}, ringing {ring_pp_mv} mV: {figures}")
    assert figures["ring_pp_mv"] == pytest.approx(ring_pp_mv, rel=1e-3)


def test_load_blip_on_an_uneven_grid(tmp_path):
    write_load_blip(tmp_path, 3.0, release=True, uneven=True)
    figures = load_blip.measure(str(tmp_path))
    print(figures)
    assert figures["ring_pp_mv"] == pytest.approx(3.0, rel=0.02)


def test_load_blip_ringing_that_dies_away_reads_low(tmp_path):
    write_load_blip(tmp_path, 20.0, decay=3e-6)
    figures = load_blip.measure(str(tmp_path))
    print(figures)
    assert figures["ring_pp_mv"] < 0.01


@pytest.mark.parametrize("change, message", [
    ({"level": 1.036}, "vout averages 1.0360 V over the last 10 us"),
    ({"level": 0.90}, "not regulating"),
    ({"blip_at": 52e-6}, "iload still moves"),
    ({"blip": False}, "run has no blip"),
])
def test_load_blip_rejects_a_run_it_cannot_measure(tmp_path, change, message):
    write_load_blip(tmp_path, 0.4, **change)
    with pytest.raises(MeasureError, match=message):
        load_blip.measure(str(tmp_path))


def test_load_blip_needs_its_file_and_vectors(tmp_path):
    with pytest.raises(MeasureError, match="load_blip.dat not found"):
        load_blip.measure(str(tmp_path))
    t = np.linspace(0, 60e-6, 6001)
    write_table(tmp_path / "load_blip.dat", "time", t, {"vout": 0.95 + 0 * t})
    with pytest.raises(MeasureError, match="no vector iload"):
        load_blip.measure(str(tmp_path))


# Mode toggle

def write_mode_toggle(folder, tau_eco, tau_fast, eco_level=0.95, rising_first=False,
                      eco_step=0.03, uneven=False):
    t = np.arange(0, 42e-6 + 0.5e-9, 2e-9)
    if uneven:
        t = uneven_grid(42e-6, [2e-6, 2e-6 + EDGE, 22e-6, 22e-6 + EDGE])
    high, low = (0.0, 1.2) if rising_first else (1.2, 0.0)
    mode = pwl(t, [(0, high), (2e-6, high), (2e-6 + EDGE, low),
                   (22e-6, low), (22e-6 + EDGE, high), (t[-1], high)])

    # Let each response start a delay after the mode crossing
    to_eco, to_fast = 2e-6 + EDGE / 2 + DELAY, 22e-6 + EDGE / 2 + DELAY
    vout = np.full_like(t, 0.95)
    eco = (t >= to_eco) & (t < to_fast)
    vout[eco] = eco_level + eco_step * np.exp(-(t[eco] - to_eco) / tau_eco)
    fast = t >= to_fast
    vout[fast] = 0.95 - 0.05 * np.exp(-(t[fast] - to_fast) / tau_fast)
    write_table(folder / "mode_toggle.dat", "time", t, {"vout": vout, "mode": mode})


@pytest.mark.parametrize("tau_eco, tau_fast", [(1e-6, 0.5e-6), (0.3e-6, 1e-6)])
def test_mode_toggle_settling(tmp_path, tau_eco, tau_fast):
    write_mode_toggle(tmp_path, tau_eco, tau_fast)
    figures = mode_toggle.measure(str(tmp_path))
    print(figures)
    to_eco = (DELAY + tau_eco * math.log(3)) * 1e6
    to_fast = (DELAY + tau_fast * math.log(5)) * 1e6
    assert figures["settle_fast_to_eco_us"] == pytest.approx(to_eco, rel=2e-3)
    assert figures["settle_eco_to_fast_us"] == pytest.approx(to_fast, rel=2e-3)
    assert figures["settle_us"] == pytest.approx(max(to_eco, to_fast), rel=2e-3)
    assert figures["peak_fast_to_eco_mv"] == pytest.approx(30, abs=0.05)
    assert figures["peak_eco_to_fast_mv"] == pytest.approx(50, abs=0.05)
    assert figures["peak_mv"] == pytest.approx(50, abs=0.05)


def test_mode_toggle_on_an_uneven_grid(tmp_path):
    write_mode_toggle(tmp_path, 0.3e-6, 1e-6, uneven=True)
    figures = mode_toggle.measure(str(tmp_path))
    print(figures)
    assert figures["settle_fast_to_eco_us"] == pytest.approx((DELAY + 0.3e-6 * math.log(3)) * 1e6,
                                                             rel=2e-3)
    assert figures["settle_eco_to_fast_us"] == pytest.approx((DELAY + 1e-6 * math.log(5)) * 1e6,
                                                             rel=2e-3)
    assert figures["peak_fast_to_eco_mv"] == pytest.approx(30, abs=0.1)
    assert figures["peak_eco_to_fast_mv"] == pytest.approx(50, abs=0.1)


def test_mode_toggle_peak_in_either_segment(tmp_path):
    write_mode_toggle(tmp_path, 1e-6, 1e-6, eco_step=0.07)
    figures = mode_toggle.measure(str(tmp_path))
    assert figures["peak_fast_to_eco_mv"] == pytest.approx(70, abs=0.05)
    assert figures["peak_mv"] == pytest.approx(70, abs=0.05)


def test_mode_toggle_rejects_a_dead_regulator(tmp_path):
    t = np.linspace(0, 42e-6, 4201)
    mode = pwl(t, [(0, 1.2), (2e-6, 1.2), (2.01e-6, 0), (22e-6, 0), (22.01e-6, 1.2), (t[-1], 1.2)])
    write_table(tmp_path / "mode_toggle.dat", "time", t, {"vout": 0 * t, "mode": mode})
    with pytest.raises(MeasureError, match="fast to eco: vout ends at 0.0000 V"):
        mode_toggle.measure(str(tmp_path))


def test_mode_toggle_rejects_a_wrong_eco_level(tmp_path):
    write_mode_toggle(tmp_path, 1e-6, 1e-6, eco_level=0.90)
    with pytest.raises(MeasureError, match="fast to eco: vout ends at 0.9000 V"):
        mode_toggle.measure(str(tmp_path))


def test_mode_toggle_needs_falling_then_rising(tmp_path):
    write_mode_toggle(tmp_path, 1e-6, 1e-6, rising_first=True)
    with pytest.raises(MeasureError, match="goes rising first"):
        mode_toggle.measure(str(tmp_path))


# Start-up

def write_startup(folder, tau_ramp, tau_enable, on_level=0.95, en_edges=True, tau_off=1e-6,
                  overshoot=(0.0, 0.0)):
    t = np.arange(0, 100e-6 + 0.5e-9, 10e-9)
    vdd = pwl(t, [(0, 0), (10e-6, 1.2), (t[-1], 1.2)])
    en = vdd.copy()
    if en_edges:
        en = np.minimum(en, pwl(t, [(0, 1.2), (40e-6, 1.2), (40e-6 + EDGE, 0),
                                    (60e-6, 0), (60e-6 + EDGE, 1.2), (t[-1], 1.2)]))
    ramp_end = 0.999 * 10e-6
    en_fall, en_rise = 40e-6 + EDGE / 2, 60e-6 + EDGE / 2

    vout = 0.85 * vdd / 1.2
    on = (t >= ramp_end) & (t < en_fall)
    vout[on] = on_level - 0.1 * np.exp(-(t[on] - ramp_end) / tau_ramp)
    off = (t >= en_fall) & (t < en_rise)
    vout[off] = 0.3 + (on_level - 0.3) * np.exp(-(t[off] - en_fall) / tau_off)
    again = t >= en_rise
    vout[again] = on_level - (on_level - 0.3) * np.exp(-(t[again] - en_rise) / tau_enable)
    vout += bump(t, ramp_end, overshoot[0], tau=1e-6) + bump(t, en_rise, overshoot[1], tau=1e-6)

    # Let the supply current follow EN a few samples later
    ivdd = np.where((t >= en_fall + 30e-9) & (t < en_rise + 30e-9), 1.5e-6, 100e-6)
    write_table(folder / "startup.dat", "time", t,
                {"vout": vout, "vdd": vdd, "en": en, "ivdd": ivdd})


@pytest.mark.parametrize("tau_ramp, tau_enable", [(2e-6, 0.5e-6), (0.5e-6, 2e-6)])
def test_startup_settling_and_off_state(tmp_path, tau_ramp, tau_enable):
    write_startup(tmp_path, tau_ramp, tau_enable)
    figures = startup.measure(str(tmp_path))
    print(figures)
    ramp = tau_ramp * 1e6 * math.log(10)
    enable = tau_enable * 1e6 * math.log(65)
    assert figures["settle_ramp_us"] == pytest.approx(ramp, rel=2e-3)
    assert figures["settle_enable_us"] == pytest.approx(enable, rel=2e-3)
    assert figures["settle_us"] == pytest.approx(max(ramp, enable), rel=2e-3)
    assert figures["vout_off_v"] == pytest.approx(0.3, abs=1e-5)
    assert figures["iq_off_ua"] == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("ramp_mv, enable_mv", [(40, 15), (10, 25)])
def test_startup_overshoot(tmp_path, ramp_mv, enable_mv):
    write_startup(tmp_path, 0.05e-6, 0.05e-6, overshoot=(ramp_mv * 1e-3, enable_mv * 1e-3))
    figures = startup.measure(str(tmp_path))
    assert figures["overshoot_mv"] == pytest.approx(max(ramp_mv, enable_mv), abs=0.5)


def test_startup_no_overshoot_reads_zero(tmp_path):
    write_startup(tmp_path, 1e-6, 1e-6)
    assert startup.measure(str(tmp_path))["overshoot_mv"] == pytest.approx(0, abs=0.01)


def test_startup_rejects_an_off_state_still_moving(tmp_path):
    # The output capacitor still discharges, so its current is no DC figure
    write_startup(tmp_path, 1e-6, 1e-6, tau_off=3e-6)
    with pytest.raises(MeasureError, match="still moves"):
        startup.measure(str(tmp_path))


def test_startup_rejects_a_regulator_that_never_starts(tmp_path):
    write_startup(tmp_path, 1e-6, 1e-6, on_level=0.0)
    with pytest.raises(MeasureError, match="after the VDD ramp: vout ends at -?0.0000 V"):
        startup.measure(str(tmp_path))


def test_startup_needs_an_en_pulse(tmp_path):
    write_startup(tmp_path, 1e-6, 1e-6, en_edges=False)
    with pytest.raises(MeasureError, match="en after the VDD ramp has 0 falling edges"):
        startup.measure(str(tmp_path))


# Regulation, mismatch and quiescent current

def steady_run(level, ripple_pp=0.5e-3, stop=50e-6):
    t = np.linspace(0, stop, 5001)
    wave = level + 0.05 * np.exp(-t / 2e-6) + ripple_pp / 2 * np.sin(2 * math.pi * 1e6 * t)
    return t, wave


def test_regulation_reads_the_mean_of_the_last_fifth(tmp_path):
    t, vout = steady_run(0.9512)
    write_table(tmp_path / "regulation.dat", "time", t, {"vout": vout})
    assert regulation.measure(str(tmp_path))["vout_v"] == pytest.approx(0.9512, abs=1e-6)


@pytest.mark.parametrize("ripple_pp", [3e-3, 2.2e-3])
def test_regulation_rejects_ripple(tmp_path, ripple_pp):
    t, vout = steady_run(0.95, ripple_pp=ripple_pp)
    write_table(tmp_path / "regulation.dat", "time", t, {"vout": vout})
    with pytest.raises(MeasureError, match="not regulated"):
        regulation.measure(str(tmp_path))


def test_regulation_rejects_a_drifting_output(tmp_path):
    t = np.linspace(0, 50e-6, 5001)
    write_table(tmp_path / "regulation.dat", "time", t, {"vout": 0.94 + 0.02 * t / 50e-6})
    with pytest.raises(MeasureError, match="moves 4.00 mV"):
        regulation.measure(str(tmp_path))


@pytest.mark.parametrize("level, error_mv", [(0.9381, -11.9), (0.9619, 11.9)])
def test_mismatch_error_is_signed(tmp_path, level, error_mv):
    t, vout = steady_run(level)
    write_table(tmp_path / "mismatch.dat", "time", t, {"vout": vout})
    assert mismatch.measure(str(tmp_path))["vout_error_mv"] == pytest.approx(error_mv, abs=1e-3)


def write_iq(folder, level, ripple_pp=0.5e-3):
    t, vout = steady_run(level, ripple_pp=ripple_pp)
    ivdd = np.where(t < 20e-6, 1e-3, 123.4e-6)
    iidle = np.where(t < 20e-6, 0.3e-3, 1.5e-6)
    write_table(folder / "iq.dat", "time", t, {"ivdd": ivdd, "vout": vout, "iidle": iidle})


def test_iq_reads_the_last_half_in_microamperes(tmp_path):
    write_iq(tmp_path, 0.95)
    figures = iq.measure(str(tmp_path))
    assert figures["iq_ua"] == pytest.approx(123.4, rel=1e-6)
    assert figures["idle_load_ua"] == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("level, ripple_pp, message", [
    (0.92, 0.5e-3, "averages 0.9200 V"),
    (0.97, 0.5e-3, "averages 0.9700 V"),
    (0.95, 2.5e-3, "moves 2.50 mV"),
])
def test_iq_rejects_an_unregulated_output(tmp_path, level, ripple_pp, message):
    write_iq(tmp_path, level, ripple_pp=ripple_pp)
    with pytest.raises(MeasureError, match=message):
        iq.measure(str(tmp_path))
