"""Trim sweep measurement."""

import numpy as np
import pytest

from measure import trim_sweep
from measure.waveforms import MeasureError

STEP = 0.95e-3


def write_sweep(folder, step=STEP, kink=None, tail=0.0, stop=None):
    """A staircase of VDD - VSSR, one level per code, as wrdata writes it."""
    stop = stop or trim_sweep.SETTLE + len(trim_sweep.CODES) * trim_sweep.HOLD
    t = np.arange(0, stop + 1e-12, 2e-9)
    index = np.clip(np.floor((t - trim_sweep.SETTLE) / trim_sweep.HOLD), -1, 31).astype(int)
    index = np.maximum(index, 0)
    code = np.array(trim_sweep.CODES)[index]
    vout = 0.95 + code * step
    if kink is not None:
        vout = np.where(code == kink[0], kink[1], vout)
    vout = vout + tail * (t - trim_sweep.SETTLE - (index + 1) * trim_sweep.HOLD)
    lines = [" time vout code"]
    lines += [f" {a:.10e} {b:.10e} {c:.10e}" for a, b, c in zip(t, vout, code)]
    (folder / "trim_sweep.dat").write_text("\n".join(lines) + "\n")
    return str(folder)


def test_figures_of_a_straight_staircase(tmp_path):
    figures = trim_sweep.measure(write_sweep(tmp_path))
    assert figures["step_mv"] == pytest.approx(0.95, abs=1e-6)
    assert figures["range_up_mv"] == pytest.approx(15 * 0.95, abs=1e-6)
    assert figures["range_down_mv"] == pytest.approx(16 * 0.95, abs=1e-6)
    assert figures["smallest_step_mv"] == pytest.approx(0.95, abs=1e-6)


def test_a_backward_step_gives_a_negative_smallest_step(tmp_path):
    figures = trim_sweep.measure(write_sweep(tmp_path, kink=(3, 0.95 + 1.5 * STEP)))
    assert figures["smallest_step_mv"] < 0


def test_unsettled_level_fails(tmp_path):
    with pytest.raises(MeasureError, match="has not settled"):
        trim_sweep.measure(write_sweep(tmp_path, tail=1000.0))


def test_unregulated_code_fails(tmp_path):
    with pytest.raises(MeasureError, match="not regulating"):
        trim_sweep.measure(write_sweep(tmp_path, kink=(5, 1.2)))


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="before the last code's"):
        trim_sweep.measure(write_sweep(tmp_path, stop=10e-6))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not written"):
        trim_sweep.measure(str(tmp_path))
