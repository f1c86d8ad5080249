"""Tests of the pass device gain measurement."""

import numpy as np
import pytest

from measure import pass_gain
from measure.waveforms import MeasureError, write_table

# Square law with channel-length modulation, 10 mA at 0.6 V and 0.2 V
THRESHOLD = 0.4
LAMBDA = 0.5
GAIN_FACTOR = 10e-3 / (0.2 ** 2 * (1 + LAMBDA * 0.2))


def square_law(vgate, vdrain):
    overdrive = np.clip(vgate - THRESHOLD, 0, None)
    return GAIN_FACTOR * overdrive ** 2 * (1 + LAMBDA * vdrain) + 1e-9 * vgate


def write_runs(folder, drains=(0.19, 0.2, 0.21), names=pass_gain.FILES, current=square_law):
    vgate = np.arange(0.3, 1.0 + 1e-9, 1e-3)
    for name, vdrain in zip(names, drains):
        write_table(folder / name, "v-sweep", vgate,
                    {"idrain": current(vgate, vdrain), "vdrain": np.full_like(vgate, vdrain)})


def test_square_law_gives_its_gain(tmp_path):
    write_runs(tmp_path)
    figures = pass_gain.measure(str(tmp_path))
    print(figures)

    # gm = 2 k Vov (1 + lambda VDS), gds = k Vov^2 lambda, with Vov = 0.2 V at 10 mA
    gm = 2 * GAIN_FACTOR * 0.2 * (1 + LAMBDA * 0.2)
    gds = GAIN_FACTOR * 0.2 ** 2 * LAMBDA
    assert figures["vgs_v"] == pytest.approx(0.6, abs=1e-4)
    assert figures["gm_ms"] == pytest.approx(gm * 1e3, rel=2e-3)
    assert figures["ro_ohm"] == pytest.approx(1 / gds, rel=2e-3)
    assert figures["gm_ro"] == pytest.approx(gm / gds, rel=3e-3)
    assert figures["gm_ro"] == pytest.approx(22.0, rel=3e-3)


def test_swapped_drain_runs_fail(tmp_path):
    write_runs(tmp_path, drains=(0.21, 0.2, 0.19))
    with pytest.raises(MeasureError, match="not in rising order"):
        pass_gain.measure(str(tmp_path))


def test_current_falling_with_drain_voltage_fails(tmp_path):
    def falling(vgate, vdrain):
        return square_law(vgate, 0.4 - vdrain)
    write_runs(tmp_path, current=falling)
    with pytest.raises(MeasureError, match="must both be positive"):
        pass_gain.measure(str(tmp_path))


def test_current_short_of_10_ma_fails(tmp_path):
    def weak(vgate, vdrain):
        return square_law(vgate, vdrain) / 100
    write_runs(tmp_path, current=weak)
    with pytest.raises(MeasureError, match="misses 10 mA"):
        pass_gain.measure(str(tmp_path))


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / pass_gain.FILES[2]).unlink()
    with pytest.raises(MeasureError, match="pass_gain_high.dat not found"):
        pass_gain.measure(str(tmp_path))


def test_garbled_run_fails(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / pass_gain.FILES[1]
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        pass_gain.measure(str(tmp_path))


def test_run_without_drain_voltage_fails(tmp_path):
    vgate = np.arange(0.3, 1.0 + 1e-9, 1e-3)
    write_runs(tmp_path)
    write_table(tmp_path / pass_gain.FILES[0], "v-sweep", vgate, {"idrain": square_law(vgate, 0.19)})
    with pytest.raises(MeasureError, match="no vector vdrain"):
        pass_gain.measure(str(tmp_path))
