"""Tests of the trim step measurement."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import trim_step
from measure.waveforms import MeasureError, read_table, write_table

CASES = Path(__file__).parent / "cases"
VDD = 1.2
LOADS = [2.1005e-6, 8.1005e-6]
NAMES = ["vout"] + trim_step.BITS


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def copy_case(name, folder):
    for path in (CASES / name).iterdir():
        shutil.copy(path, folder)
    return str(folder)


def changed_case(folder, change, extra=()):
    """The trim_step case on its own time points and extra ones, after change(t, vectors)."""
    copy_case("trim_step", folder)
    path = folder / "trim_step.dat"
    t, vectors = read_table(str(path), "time", real=NAMES)
    fine = np.union1d(t, extra)
    vectors = {name: np.interp(fine, t, values) for name, values in vectors.items()}
    change(fine, vectors)
    write_table(path, "time", fine, vectors)
    return str(folder)


# Figures

def test_steps_settling_and_excursion(tmp_path):
    figures = trim_step.measure(copy_case("trim_step", tmp_path))
    assert figures["step_up_mv"] == pytest.approx(0.96)
    assert figures["step_down_mv"] == pytest.approx(-0.96)

    # Settle where the overshoot crosses back into 0.2 mV of the new level
    assert figures["settling_up_us"] == pytest.approx(0.0075 + 0.004 * 0.44 / 0.70, rel=1e-6)
    assert figures["settling_down_us"] == pytest.approx(0.0075 + 0.004 * 0.30 / 0.52, rel=1e-6)
    assert figures["settling_us"] == figures["settling_up_us"]

    # Count only the excursion past the new level in the step's direction
    assert figures["excursion_up_mv"] == pytest.approx(0.64)
    assert figures["excursion_down_mv"] == pytest.approx(0.5)
    assert figures["excursion_steps"] == pytest.approx(0.64 / 0.96)


def test_no_excursion_counts_zero(tmp_path):
    def monotonic(t, vectors):
        after = t > LOADS[0]
        vectors["vout"][after] = 0.94960 + 0.96e-3 * (1 - np.exp(-(t[after] - LOADS[0]) / 20e-9))
        vectors["vout"][t > LOADS[1]] = 0.94960

    figures = trim_step.measure(changed_case(tmp_path, monotonic,
                                             LOADS[0] + np.arange(1, 200) * 1e-9))
    assert figures["excursion_up_mv"] == pytest.approx(0, abs=1e-5)
    assert figures["excursion_down_mv"] == 0
    assert figures["settling_up_us"] == pytest.approx(0.020 * np.log(0.96 / 0.2), rel=0.01)


# Start

def test_rejects_an_unregulated_start(tmp_path):
    with pytest.raises(MeasureError, match="vout is 0.9000 V before the first load"):
        trim_step.measure(copy_case("trim_step_unregulated", tmp_path))


def test_rejects_a_missing_start(tmp_path):
    with pytest.raises(MeasureError, match="the first load starts 0.5 us into the run"):
        trim_step.measure(copy_case("trim_step_no_start", tmp_path))


# Steps

def test_rejects_a_level_still_moving(tmp_path):
    def slow_tail(t, vectors):
        tail = (t > LOADS[0]) & (t <= LOADS[1])
        vectors["vout"][tail] += 2e-3 * np.exp(-(t[tail] - LOADS[0]) / 3e-6)

    with pytest.raises(MeasureError, match="moves 0.107 mV in the 1 us before 8.1"):
        trim_step.measure(changed_case(tmp_path, slow_tail, np.linspace(2.2e-6, 8.1e-6, 60)))


def test_settling_counts_a_late_disturbance(tmp_path):
    def late_blip(t, vectors):
        vectors["vout"][(t > 6.5e-6) & (t < 6.7e-6)] += 0.5e-3

    figures = trim_step.measure(changed_case(tmp_path, late_blip, [6.5e-6, 6.6e-6, 6.7e-6]))
    assert figures["settling_us"] == pytest.approx(6.6 + 0.1 * 0.3 / 0.5 - 2.1005)


def test_rejects_a_disturbance_in_the_level_window(tmp_path):
    def late_blip(t, vectors):
        vectors["vout"][(t > 7.5e-6) & (t < 7.7e-6)] += 0.5e-3

    with pytest.raises(MeasureError, match="moves 0.500 mV"):
        trim_step.measure(changed_case(tmp_path, late_blip, [7.5e-6, 7.6e-6, 7.7e-6]))


def test_rejects_a_step_against_the_code(tmp_path):
    def reversed_step(t, vectors):
        between = (t > LOADS[0]) & (t <= LOADS[1])
        vectors["vout"][between] = 2 * 0.94960 - vectors["vout"][between]

    with pytest.raises(MeasureError, match="step up to code 1 moves VDD - VSSR by -0.960 mV"):
        trim_step.measure(changed_case(tmp_path, reversed_step))


def test_rejects_a_step_within_the_band(tmp_path):
    def small_step(t, vectors):
        vectors["vout"] = 0.94960 + 0.1 * (vectors["vout"] - 0.94960)

    with pytest.raises(MeasureError, match="step up is 0.096 mV, within the 0.2 mV settling band"):
        trim_step.measure(changed_case(tmp_path, small_step))


# TRIM pins

def test_rejects_a_wrong_code(tmp_path):
    def sign_bit(t, vectors):
        vectors["trim4"] = vectors["trim0"].copy()

    with pytest.raises(MeasureError, match="code -15 after the load at 2.1"):
        trim_step.measure(changed_case(tmp_path, sign_bit))


def test_rejects_a_reset_code(tmp_path):
    def set_bit(t, vectors):
        vectors["trim2"][:] = VDD

    with pytest.raises(MeasureError, match="code 4 before the first load"):
        trim_step.measure(changed_case(tmp_path, set_bit))


def test_rejects_a_bit_between_the_rails(tmp_path):
    def unknown(t, vectors):
        vectors["trim2"][t > 9e-6] = VDD / 2

    with pytest.raises(MeasureError, match="trim2 is off its rails"):
        trim_step.measure(changed_case(tmp_path, unknown, [9e-6]))


def test_rejects_a_glitch_after_a_load(tmp_path):
    def glitch(t, vectors):
        vectors["trim3"][(t > LOADS[0] + 0.5e-9) & (t < LOADS[0] + 1.5e-9)] = VDD

    with pytest.raises(MeasureError, match="trim3 crosses VDD/2 2 times"):
        trim_step.measure(changed_case(tmp_path, glitch, LOADS[0] + np.arange(1, 20) * 0.1e-9))


def test_rejects_a_late_step(tmp_path):
    def late(t, vectors):
        vectors["trim0"] = np.interp(t - 3e-9, t, vectors["trim0"])

    with pytest.raises(MeasureError, match="trim0 is off its rails between 2.102"):
        trim_step.measure(changed_case(tmp_path, late, LOADS[0] + np.arange(1, 40) * 0.1e-9))


# Run files

def test_needs_every_load_time(tmp_path):
    copy_case("trim_step", tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("load_down_us", "load_up_us"))
    with pytest.raises(MeasureError, match="2 values of load_up_us"):
        trim_step.measure(str(tmp_path))


def test_needs_the_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError, match="SIGNOFF_VDD is not set"):
        trim_step.measure(copy_case("trim_step", tmp_path))


def test_needs_its_file(tmp_path):
    copy_case("trim_step", tmp_path)
    (tmp_path / "trim_step.dat").unlink()
    with pytest.raises(MeasureError, match="trim_step.dat not found"):
        trim_step.measure(str(tmp_path))


def test_needs_the_trim_pins(tmp_path):
    copy_case("trim_step", tmp_path)
    path = tmp_path / "trim_step.dat"
    t, vectors = read_table(str(path), "time", real=NAMES)
    del vectors["trim1"]
    write_table(path, "time", t, vectors)
    with pytest.raises(MeasureError, match="no vector trim1"):
        trim_step.measure(str(tmp_path))
