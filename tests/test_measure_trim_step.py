"""Tests of the trim step reader."""

import numpy as np
import pytest

from measure import trim_step
from measure.waveforms import MeasureError, write_table

VDD = 1.2
LOADS = [1.1005e-6, 11.1005e-6, 21.1005e-6]
CODES = [1, 0, -1]
DELAY = 0.6e-9
EDGE = 0.2e-9


def bit_levels(t, codes, loads, bit, delay):
    """One TRIM bit, stepping with a ramp after each load edge."""
    level = np.zeros_like(t)
    previous = 0
    for code, load in zip(codes, loads):
        value = (code & 31) >> (4 - bit) & 1
        ramp = np.clip((t - load - delay + EDGE / 2) / EDGE, 0, 1)
        level += (value - previous) * ramp * VDD
        previous = value
    return level


def write_run(folder, codes=CODES, delay=DELAY, log_names=("up", "down", "negative"), change=None):
    t = np.unique(np.concatenate([np.linspace(0, 31e-6, 621)] +
                                 [load + np.arange(-5e-9, 5e-9, 0.02e-9) for load in LOADS]))
    vectors = {name: bit_levels(t, codes, LOADS, bit, delay) for bit, name in enumerate(trim_step.BITS)}
    if change:
        change(t, vectors)
    write_table(folder / "trim_step.dat", "time", t, vectors)
    lines = [f"load_{name}_us = {load * 1e6:.6e}" for name, load in zip(log_names, LOADS)]
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + "\n".join(lines) + "\n")


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_codes_and_steps(tmp_path):
    write_run(tmp_path)
    figures = trim_step.measure(str(tmp_path))
    assert figures["reset_code"] == 0
    assert [figures[f"{name}_code"] for name in ("up", "down", "negative")] == CODES
    for name in ("up", "down", "negative"):
        assert figures[f"{name}_step_ns"] == pytest.approx(DELAY * 1e9, abs=0.05)


def test_rejects_a_wrong_code(tmp_path):
    write_run(tmp_path, codes=[-16, 0, -1])
    with pytest.raises(MeasureError, match="code -16 after the load at 1.1"):
        trim_step.measure(str(tmp_path))


def test_rejects_a_bit_between_the_rails(tmp_path):
    def unknown(t, vectors):
        vectors["trim2"][t > 15e-6] = VDD / 2

    write_run(tmp_path, change=unknown)
    with pytest.raises(MeasureError, match="trim2 is off its rails"):
        trim_step.measure(str(tmp_path))


def test_rejects_a_glitch_after_a_load(tmp_path):
    def glitch(t, vectors):
        vectors["trim3"][(t > LOADS[0] + 0.3e-9) & (t < LOADS[0] + 0.9e-9)] = VDD

    write_run(tmp_path, change=glitch)
    with pytest.raises(MeasureError, match="trim3 crosses VDD/2 2 times"):
        trim_step.measure(str(tmp_path))


def test_rejects_a_late_step(tmp_path):
    write_run(tmp_path, delay=3e-9)
    with pytest.raises(MeasureError, match="trim0 is off its rails between 1.102"):
        trim_step.measure(str(tmp_path))


def test_needs_every_load_time(tmp_path):
    write_run(tmp_path, log_names=("up", "up", "negative"))
    with pytest.raises(MeasureError, match="2 values of load_up_us"):
        trim_step.measure(str(tmp_path))


def test_needs_the_supply(tmp_path, monkeypatch):
    write_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError, match="SIGNOFF_VDD is not set"):
        trim_step.measure(str(tmp_path))


def test_needs_its_file(tmp_path):
    (tmp_path / "run.log").write_text("load_up_us = 1.1\n")
    with pytest.raises(MeasureError, match="trim_step.dat not found"):
        trim_step.measure(str(tmp_path))
