"""Trim steps loaded through the serial port."""

import os
import re

import numpy as np

from measure.waveforms import (MeasureError, band_entry, crossings, level_before, mean,
                               peak_to_peak, read_table, report, segment)

BITS = ["trim4", "trim3", "trim2", "trim1", "trim0"]
LOADS = [("up", 1), ("down", 0)]

# Longest time from a load's SCK edge to the end of its TRIM step
STEP_LIMIT = 2e-9

# Share of VDD by which a settled bit may sit off its rail
RAIL_BAND = 0.05

# Band around the new level that ends the settling
SETTLE_BAND = 0.2e-3

# Window at the end of each hold that gives its settled level, and the most
# that VDD - VSSR may move within it
LEVEL_SPAN = 1e-6
DRIFT_LIMIT = 0.05e-3


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is '{text}', not a number")


def load_times(folder):
    """The SCK edge of each load, in seconds, as the deck printed them in run.log."""
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"run.log cannot be read ({error})")
    times = []
    for name, _ in LOADS:
        found = re.findall(rf"(?m)^load_{name}_us\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise MeasureError(f"run.log holds {len(found)} values of load_{name}_us, expected one")
        try:
            times.append(float(found[0]) * 1e-6)
        except ValueError:
            raise MeasureError(f"run.log: load_{name}_us is '{found[0]}', not a number")
    if times != sorted(times):
        raise MeasureError("run.log: the loads are not in time order")
    return times


def code_between(t, vectors, vdd, start, stop):
    """The one code that every TRIM bit holds at a rail from start to stop."""
    bits = []
    for name in BITS:
        _, values = segment(t, vectors[name], start, stop)
        low = np.all(values < RAIL_BAND * vdd)
        high = np.all(values > (1 - RAIL_BAND) * vdd)
        if not (low or high):
            raise MeasureError(
                f"{name} is off its rails between {start * 1e6:.4g} and {stop * 1e6:.4g} us "
                f"({values.min():.3f} to {values.max():.3f} V)")
        bits.append(int(high))
    unsigned = int("".join(map(str, bits)), 2)
    return unsigned - 32 if bits[0] else unsigned


def check_pins(t, vectors, vdd, load, stop, expected):
    """Fail unless the TRIM pins step once, within STEP_LIMIT, to the expected code."""
    for name in BITS:
        times, values = segment(t, vectors[name], load, load + STEP_LIMIT)
        found = crossings(times, values, vdd / 2)
        if len(found) > 1:
            raise MeasureError(f"{name} crosses VDD/2 {len(found)} times after the load at "
                               f"{load * 1e6:.4g} us")
    code = code_between(t, vectors, vdd, load + STEP_LIMIT, stop)
    if code != expected:
        raise MeasureError(f"TRIM holds code {code} after the load at {load * 1e6:.4g} us, "
                           f"expected {expected}")


def settled_level(t, vout, stop):
    drift = peak_to_peak(t, vout, stop - LEVEL_SPAN, stop)
    if drift > DRIFT_LIMIT:
        raise MeasureError(f"VDD - VSSR moves {drift * 1e3:.3f} mV in the {LEVEL_SPAN * 1e6:g} us "
                           f"before {stop * 1e6:.4g} us, more than {DRIFT_LIMIT * 1e3:g} mV, "
                           f"so it has not settled")
    return mean(t, vout, stop - LEVEL_SPAN, stop)


def step_response(t, vout, load, stop, old, new, name):
    """Settling in us and excursion past the new level in mV, of one step."""
    step = new - old
    if abs(step) <= SETTLE_BAND:
        raise MeasureError(f"the step {name} is {step * 1e3:.3f} mV, within the "
                           f"{SETTLE_BAND * 1e3:g} mV settling band")
    times, values = segment(t, vout, load, stop)
    error = values - new
    _, instant = band_entry(times, error, SETTLE_BAND)
    if instant is None or instant > stop - LEVEL_SPAN:
        raise MeasureError(f"the step {name} at {load * 1e6:.4g} us has not settled within "
                           f"{SETTLE_BAND * 1e3:g} mV before its level is taken")
    beyond = max(0.0, float(np.max(np.sign(step) * error)))
    return (instant - load) * 1e6, beyond * 1e3


def measure(folder):
    vdd = supply()
    print(f"reading trim_step.dat and run.log in {folder}, VDD {vdd} V")
    t, vectors = read_table(os.path.join(folder, "trim_step.dat"), "time", real=["vout"] + BITS)
    vout = vectors["vout"]
    loads = load_times(folder)
    stops = loads[1:] + [float(t[-1])]

    # Check the codes on the pins
    reset_code = code_between(t, vectors, vdd, t[0], loads[0])
    if reset_code != 0:
        raise MeasureError(f"TRIM holds code {reset_code} before the first load, expected 0")
    for (_, expected), load, stop in zip(LOADS, loads, stops):
        check_pins(t, vectors, vdd, load, stop, expected)
    print(f"TRIM pins: code 0 from reset, then {', '.join(str(code) for _, code in LOADS)}")

    # Check regulation before the first load
    old = level_before(t, vout, loads[0], LEVEL_SPAN, "trim_step.dat", "first load")
    print(f"VDD - VSSR before the first load: {old:.6f} V")

    # Measure each step against the level before it
    figures = {}
    for (name, code), load, stop in zip(LOADS, loads, stops):
        new = settled_level(t, vout, stop)
        step = (new - old) * 1e3
        if (step > 0) != (name == "up"):
            raise MeasureError(f"the step {name} to code {code} moves VDD - VSSR by {step:.3f} mV")
        settling, beyond = step_response(t, vout, load, stop, old, new, name)
        print(f"code {code} at {load * 1e6:.4f} us: step {step:+.4f} mV, settled in "
              f"{settling:.4f} us, {beyond:.4f} mV past the new level")
        figures[f"step_{name}_mv"] = step
        figures[f"settling_{name}_us"] = settling
        figures[f"excursion_{name}_mv"] = beyond
        figures[f"excursion_{name}_steps"] = beyond / abs(step)
        old = new
    figures["settling_us"] = max(figures[f"settling_{name}_us"] for name, _ in LOADS)
    figures["excursion_steps"] = max(figures[f"excursion_{name}_steps"] for name, _ in LOADS)
    return figures


if __name__ == "__main__":
    report("trim_step", measure)
