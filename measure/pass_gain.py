"""Gain of the pass device at its regulated bias."""

import os

import numpy as np

from measure.waveforms import MeasureError, read_table, report

DRAIN_CURRENT = 10e-3
STEP = 5e-3
FILES = ("pass_gain_low.dat", "pass_gain_mid.dat", "pass_gain_high.dat")


def read_curve(folder, name):
    """Return the drain voltage and the drain current against the gate voltage."""
    vgate, vectors = read_table(os.path.join(folder, name), "v-sweep", real=["idrain", "vdrain"])
    vdrain = vectors["vdrain"]
    if np.ptp(vdrain) > 1e-9:
        raise MeasureError(f"{name}: the drain voltage moves during the gate sweep")
    if np.any(np.diff(vgate) <= 0):
        raise MeasureError(f"{name}: the gate sweep does not rise")
    return float(vdrain[0]), vgate, vectors["idrain"]


def current_at(vgate, idrain, level, name):
    """Interpolate the current at one gate voltage inside the sweep."""
    if not vgate[0] <= level <= vgate[-1]:
        raise MeasureError(f"{name}: {level:.4f} V lies outside the gate sweep")
    return float(np.interp(level, vgate, idrain))


def measure(folder):
    (v_low, g_low, i_low), (v_mid, g_mid, i_mid), (v_high, g_high, i_high) = (
        read_curve(folder, name) for name in FILES)
    if not v_low < v_mid < v_high:
        raise MeasureError(
            f"drain voltages {v_low:.4f}, {v_mid:.4f} and {v_high:.4f} V are not in rising order")

    # Find the gate voltage for 10 mA at the middle drain voltage
    if np.any(np.diff(i_mid) <= 0):
        raise MeasureError(f"{FILES[1]}: the drain current does not rise with the gate")
    if not i_mid[0] < DRAIN_CURRENT < i_mid[-1]:
        raise MeasureError(
            f"{FILES[1]}: the drain current spans {i_mid[0] * 1e3:.3g} to {i_mid[-1] * 1e3:.3g} mA, "
            f"which misses {DRAIN_CURRENT * 1e3:g} mA")
    vgs = float(np.interp(DRAIN_CURRENT, i_mid, g_mid))

    # Take gm and gds by central differences at that point
    gm = (current_at(g_mid, i_mid, vgs + STEP, FILES[1])
          - current_at(g_mid, i_mid, vgs - STEP, FILES[1])) / (2 * STEP)
    gds = (current_at(g_high, i_high, vgs, FILES[2])
           - current_at(g_low, i_low, vgs, FILES[0])) / (v_high - v_low)
    if gm <= 0 or gds <= 0:
        raise MeasureError(f"gm {gm:.4g} S and gds {gds:.4g} S must both be positive")

    return {"gm_ro": gm / gds, "gm_ms": gm * 1e3, "ro_ohm": 1 / gds, "vgs_v": vgs}


if __name__ == "__main__":
    report("pass_gain", measure)
