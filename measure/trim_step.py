"""Trim codes after the serial loads."""

import os
import re

import numpy as np

from measure.waveforms import MeasureError, crossings, read_table, report, segment

BITS = ["trim4", "trim3", "trim2", "trim1", "trim0"]
LOADS = [("up", 1), ("down", 0), ("negative", -1)]

# Longest time from a load's SCK edge to the end of its TRIM step
STEP_LIMIT = 2e-9

# Share of VDD by which a settled bit may sit off its rail
RAIL_BAND = 0.05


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


def step_delay(t, vectors, vdd, load):
    """Latest crossing of VDD/2 by a TRIM bit after the load edge, in ns; 0 if none moves."""
    latest = 0.0
    for name in BITS:
        times, values = segment(t, vectors[name], load, load + STEP_LIMIT)
        found = crossings(times, values, vdd / 2)
        if len(found) > 1:
            raise MeasureError(f"{name} crosses VDD/2 {len(found)} times after the load at "
                               f"{load * 1e6:.4g} us")
        if found:
            latest = max(latest, (found[0][0] - load) * 1e9)
    return latest


def measure(folder):
    vdd = supply()
    print(f"reading trim_step.dat and run.log in {folder}, VDD {vdd} V")
    t, vectors = read_table(os.path.join(folder, "trim_step.dat"), "time", real=BITS)
    loads = load_times(folder)
    if t[-1] <= loads[-1] + STEP_LIMIT:
        raise MeasureError(f"the run ends at {t[-1] * 1e6:.4g} us, before the last load settles")

    # Check the code after reset
    figures = {"reset_code": code_between(t, vectors, vdd, t[0], loads[0])}
    if figures["reset_code"] != 0:
        raise MeasureError(f"TRIM holds code {figures['reset_code']} before the first load, expected 0")

    # Check each load's step and the code that it leaves
    stops = loads[1:] + [t[-1]]
    for (name, expected), load, stop in zip(LOADS, loads, stops):
        delay = step_delay(t, vectors, vdd, load)
        code = code_between(t, vectors, vdd, load + STEP_LIMIT, stop)
        print(f"load at {load * 1e6:.4f} us: code {code}, step done {delay:.3f} ns after the SCK edge")
        if code != expected:
            raise MeasureError(f"TRIM holds code {code} after the load at {load * 1e6:.4g} us, "
                               f"expected {expected}")
        figures[f"{name}_code"] = code
        figures[f"{name}_step_ns"] = delay
    return figures


if __name__ == "__main__":
    report("trim_step", measure)
