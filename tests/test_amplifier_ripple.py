"""Tests of the error amplifier's stage 1 ripple measurement."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import amplifier_ripple
from measure.waveforms import MeasureError, write_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def sweep(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def ripple(freq):
    """One pole at 200 kHz from -33.98 dB, as a stage 1 held by Cc"""
    return -0.02 / (1 + 1j * freq / 2e5)


def write_run(folder, freq=None, output=0.9493, drop=0.5897, response=ripple):
    freq = sweep(1e3, 1e7, 20) if freq is None else freq
    write_table(os.path.join(folder, "ripple.dat"), "frequency", freq, {"stage1": response(freq)})
    with open(os.path.join(folder, "ripple_op.txt"), "w") as handle:
        handle.write(f"output_v = {output:.6e}\nstage1_drop_v = {drop:.6e}\n")


@pytest.mark.parametrize("per_decade", [20, 17])
def test_one_pole_gives_its_magnitude(tmp_path, per_decade):
    write_run(tmp_path, freq=sweep(0.7e3, 1.3e7, per_decade))
    figures = amplifier_ripple.measure(str(tmp_path))
    print(figures)
    assert figures["stage1_ripple_100k_db"] == pytest.approx(-34.95, abs=0.05)
    assert figures["stage1_ripple_1meg_db"] == pytest.approx(-48.13, abs=0.05)
    assert figures["output_v"] == pytest.approx(0.9493)
    assert figures["stage1_drop_v"] == pytest.approx(0.5897)


def test_larger_ripple_reads_higher(tmp_path):
    write_run(tmp_path, response=lambda freq: 2 * ripple(freq))
    figures = amplifier_ripple.measure(str(tmp_path))
    assert figures["stage1_ripple_1meg_db"] == pytest.approx(-48.13 + 6.02, abs=0.05)


@pytest.mark.parametrize("output", [0.90, 0.99])
def test_unregulated_operating_point_fails(tmp_path, output):
    write_run(tmp_path, output=output)
    with pytest.raises(MeasureError, match="not at its regulating operating point"):
        amplifier_ripple.measure(str(tmp_path))


def test_sweep_short_of_1_mhz_fails(tmp_path):
    write_run(tmp_path, freq=sweep(1e3, 5e5, 20))
    with pytest.raises(MeasureError, match="lies outside the sweep"):
        amplifier_ripple.measure(str(tmp_path))


@pytest.mark.parametrize("name", ["ripple.dat", "ripple_op.txt"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    os.remove(os.path.join(tmp_path, name))
    with pytest.raises(MeasureError, match=f"{name} not found"):
        amplifier_ripple.measure(str(tmp_path))


@pytest.mark.parametrize("text, message", [
    ("output_v = 9.49e-01\n", "no value for stage1_drop_v"),
    ("output_v = 9.49e-01\nstage1_drop_v = x.5e-01\n", "is not a number"),
    ("output_v 9.49e-01\nstage1_drop_v = 5.9e-01\n", "is not 'name = value'"),
])
def test_garbled_operating_point_fails(tmp_path, text, message):
    write_run(tmp_path)
    with open(os.path.join(tmp_path, "ripple_op.txt"), "w") as handle:
        handle.write(text)
    with pytest.raises(MeasureError, match=message):
        amplifier_ripple.measure(str(tmp_path))


def test_garbled_sweep_fails(tmp_path):
    write_run(tmp_path)
    path = os.path.join(tmp_path, "ripple.dat")
    with open(path) as handle:
        lines = handle.read().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="is not a number"):
        amplifier_ripple.measure(str(tmp_path))


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.amplifier_ripple"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    write_run(tmp_path)
    result = run_script(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["stage1_ripple_1meg_db"]) == pytest.approx(-48.13, abs=0.05)


def test_script_fails_without_a_run(tmp_path):
    result = run_script(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "ripple_op.txt not found" in result.stderr
