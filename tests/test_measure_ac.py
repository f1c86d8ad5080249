"""Tests of the PSR and loop measurements."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import measure.loop
from measure import psr
from measure.ac import tian_loop_gain, unity_crossing
from measure.waveforms import MeasureError, read_table, write_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def sweep(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


# PSR

def psr_response(freq):
    return 0.005 * (1 + 1j * freq / 1e4) / (1 + 1j * freq / 2e6)


def write_psr_op(folder, output_v=0.9501):
    (folder / "psr_op.txt").write_text(
        f"output_v = {output_v:.10e}\nreplica_vds_mv = 1.5e+02\npass_vds_mv = 2.0e+02\n")


def test_psr_interpolates_in_log_frequency(tmp_path):
    # Use a sweep whose points miss every target frequency
    freq = sweep(0.5, 5e7, 17)
    write_table(tmp_path / "psr.dat", "frequency", freq, {"out": psr_response(freq)})
    write_psr_op(tmp_path)
    figures = psr.measure(str(tmp_path))
    print(figures)
    for name, target in psr.POINTS.items():
        expected = 20 * math.log10(abs(psr_response(np.array(target))))
        assert figures[name] == pytest.approx(expected, abs=0.1), name


def test_psr_on_a_sparse_sweep_is_exact_for_a_slope(tmp_path):
    # Use one point a decade on a -20 dB per decade response
    freq = 0.5 * 10.0 ** np.arange(9)
    write_table(tmp_path / "psr.dat", "frequency", freq, {"out": 10 / (1j * freq)})
    write_psr_op(tmp_path)
    figures = psr.measure(str(tmp_path))
    for name, target in psr.POINTS.items():
        assert figures[name] == pytest.approx(20 * math.log10(10 / target), abs=1e-3), name


@pytest.mark.parametrize("start, stop, missing", [(10, 5e7, "1 Hz"), (0.5, 5e6, "1e\\+07 Hz")])
def test_psr_outside_the_sweep_fails(tmp_path, start, stop, missing):
    freq = sweep(start, stop, 17)
    write_table(tmp_path / "psr.dat", "frequency", freq, {"out": psr_response(freq)})
    write_psr_op(tmp_path)
    with pytest.raises(MeasureError, match=f"{missing} lies outside the sweep"):
        psr.measure(str(tmp_path))


def test_psr_passes_the_replica_figures_through(tmp_path):
    freq = sweep(0.5, 5e7, 17)
    write_table(tmp_path / "psr.dat", "frequency", freq, {"out": psr_response(freq)})
    write_psr_op(tmp_path)
    figures = psr.measure(str(tmp_path))
    assert figures["replica_vds_mv"] == 150.0 and figures["pass_vds_mv"] == 200.0
    assert "output_v" not in figures


@pytest.mark.parametrize("output_v", [1.1444, 0.9201])
def test_psr_off_its_operating_point_fails(tmp_path, output_v):
    freq = sweep(0.5, 5e7, 17)
    write_table(tmp_path / "psr.dat", "frequency", freq, {"out": psr_response(freq)})
    write_psr_op(tmp_path, output_v)
    with pytest.raises(MeasureError, match="not at its operating point"):
        psr.measure(str(tmp_path))


def test_psr_without_its_operating_point_fails(tmp_path):
    freq = sweep(0.5, 5e7, 17)
    write_table(tmp_path / "psr.dat", "frequency", freq, {"out": psr_response(freq)})
    with pytest.raises(MeasureError, match="psr_op.txt"):
        psr.measure(str(tmp_path))


# Loop gain from synthetic runs

def write_loop_runs(folder, freq, gain, capacitance=700e-12, drop_icap=False, output_v=0.9502):
    """Write both injection runs of a loop whose loop gain is gain.

    The driving and the sensing side both have an admittance of 1 S, so the
    transconductance around the loop is 2 gain.
    """
    drive, sense = 1.0, 1.0
    transfer = gain * (drive + sense)
    total = drive + transfer + sense
    voltage_run = {"vx": (transfer + sense) / total, "ip": -sense * drive / total}
    if not drop_icap:
        voltage_run["icap"] = -2j * math.pi * freq * capacitance
    current_run = {"vx": 1 / total, "ip": sense / total}
    write_table(os.path.join(folder, "loop_v.dat"), "frequency", freq, voltage_run)
    write_table(os.path.join(folder, "loop_i.dat"), "frequency", freq, current_run)
    with open(os.path.join(folder, "loop_op.txt"), "w") as handle:
        handle.write(f"output_v = {output_v:.10e}\n")


def two_pole(freq, dc_gain, first, second):
    return dc_gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def test_formula_returns_the_loop_gain_it_was_built_from(tmp_path):
    freq = sweep(1, 1e10, 50)
    gain = two_pole(freq, 3000, 300, 20e6)
    write_loop_runs(str(tmp_path), freq, gain)
    _, voltage_run = read_table(str(tmp_path / "loop_v.dat"), "frequency", complex=["vx", "ip"])
    _, current_run = read_table(str(tmp_path / "loop_i.dat"), "frequency", complex=["vx", "ip"])
    measured = tian_loop_gain(voltage_run["vx"], voltage_run["ip"],
                              current_run["vx"], current_run["ip"])
    useful = np.abs(gain) >= 1e-4
    assert np.max(np.abs(measured[useful] / gain[useful] - 1)) < 1e-4


def test_cout_times_ugb(tmp_path):
    # A single pole at 4 kHz with 80 dB crosses at 40 MHz
    freq = sweep(1, 1e10, 50)
    write_loop_runs(str(tmp_path), freq, 1e4 / (1 + 1j * freq / 4e3), capacitance=700e-12)
    figures = measure.loop.measure(str(tmp_path))
    print(figures)
    assert figures["ugb_mhz"] == pytest.approx(40, rel=1e-4)
    assert figures["cout_pf"] == pytest.approx(700, rel=1e-6)
    assert figures["cout_ugb_mfs"] == pytest.approx(28, rel=1e-4)
    assert figures["dc_loop_gain_db"] == pytest.approx(80, abs=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(90, abs=0.05)


def test_negative_phase_margin_is_unwrapped(tmp_path):
    # Three poles at 1 MHz with 40 dB pass -180 deg before the crossing
    freq = sweep(1, 1e10, 50)
    write_loop_runs(str(tmp_path), freq, 100 / (1 + 1j * freq / 1e6) ** 3)
    figures = measure.loop.measure(str(tmp_path))
    x = math.sqrt(100 ** (2 / 3) - 1)
    assert figures["ugb_mhz"] == pytest.approx(x, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)),
                                                        abs=0.1)
    assert figures["phase_margin_deg"] < -50


@pytest.mark.parametrize("gain, stop, message", [
    (lambda f: two_pole(f, 0.5, 1e3, 1e6), 1e10, "below 1"),
    (lambda f: two_pole(f, 1000, 1e3, 1e6), 1e5, "never falls below 1"),
    (lambda f: -two_pole(f, 1000, 1e3, 1e6), 1e10, "not negative feedback"),
])
def test_loop_without_a_crossing_fails(tmp_path, gain, stop, message):
    freq = sweep(1, stop, 50)
    write_loop_runs(str(tmp_path), freq, gain(freq))
    with pytest.raises(MeasureError, match=message):
        measure.loop.measure(str(tmp_path))


@pytest.mark.parametrize("output_v", [1.0361, 0.9200])
def test_loop_off_regulation_fails(tmp_path, output_v):
    # A transient fallback that lands off regulation still has a loop gain
    freq = sweep(1, 1e10, 50)
    write_loop_runs(str(tmp_path), freq, two_pole(freq, 1000, 1e3, 1e7), output_v=output_v)
    with pytest.raises(MeasureError, match="not at its operating point"):
        measure.loop.measure(str(tmp_path))


def test_loop_without_operating_point_fails(tmp_path):
    freq = sweep(1, 1e10, 50)
    write_loop_runs(str(tmp_path), freq, two_pole(freq, 1000, 1e3, 1e7))
    os.remove(tmp_path / "loop_op.txt")
    with pytest.raises(MeasureError, match="loop_op.txt not found"):
        measure.loop.measure(str(tmp_path))


def test_loop_files_that_disagree_fail(tmp_path):
    freq = sweep(1, 1e10, 50)
    write_loop_runs(str(tmp_path), freq, two_pole(freq, 1000, 1e3, 1e7), drop_icap=True)
    with pytest.raises(MeasureError, match="loop_v.dat: no vector icap"):
        measure.loop.measure(str(tmp_path))

    write_loop_runs(str(tmp_path), freq, two_pole(freq, 1000, 1e3, 1e7))
    shifted = sweep(1.1, 1.1e10, 50)
    write_table(tmp_path / "loop_i.dat", "frequency", shifted,
                {"vx": np.ones(len(shifted)) + 0j, "ip": np.ones(len(shifted)) + 0j})
    with pytest.raises(MeasureError, match="do not share their frequency points"):
        measure.loop.measure(str(tmp_path))


# Loop gain from ngspice on a loop of ideal elements

def deck_lines_of_the_loop_module():
    lines = [line.strip() for line in measure.loop.__doc__.splitlines()
             if line.startswith("    ")]
    return [line for line in lines if not line.startswith(("s =", "T ="))]


def linear_loop_gain(freq):
    """Loop gain of tests/cases/loop_linear.cir, worked out by hand."""
    omega = 2 * math.pi * freq
    first_stage = 1e-3 * 1e5 / (1 + 1j * omega * 1e5 * 1.5915494e-9)
    load = 1 / (1 / 2e3 + 1 / 2e3 + 1j * omega * (50e-12 + 30e-12))
    return first_stage * 10e-3 * load


def linear_loop_crossing():
    dc_gain = 1000
    first = 1 / (2 * math.pi * 1e5 * 1.5915494e-9)
    second = 1 / (2 * math.pi * 1e3 * 80e-12)
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - dc_gain ** 2
    ugb = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(ugb / first) + math.atan(ugb / second))
    return ugb, margin


@pytest.fixture(scope="module")
def linear_loop_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_linear")
    shutil.copy(os.path.join(CASES, "loop_linear.cir"), folder)
    shutil.copy(os.path.join(CASES, "loop_op.txt"), folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    print(f"running ngspice on loop_linear.cir in {folder}")
    result = subprocess.run([ngspice, "-b", "loop_linear.cir"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_case_deck_uses_the_documented_lines():
    with open(os.path.join(CASES, "loop_linear.cir")) as handle:
        deck = [line.strip() for line in handle]
    documented = deck_lines_of_the_loop_module()
    assert len(documented) == 16
    for line in documented:
        assert line in deck, line


def test_ngspice_loop_matches_the_analytic_loop_gain(linear_loop_run):
    freq, voltage_run = read_table(str(linear_loop_run / "loop_v.dat"), "frequency",
                                   complex=["vx", "ip"])
    _, current_run = read_table(str(linear_loop_run / "loop_i.dat"), "frequency",
                                complex=["vx", "ip"])
    expected = linear_loop_gain(freq)
    measured = tian_loop_gain(voltage_run["vx"], voltage_run["ip"],
                              current_run["vx"], current_run["ip"])

    # Compare down to 80 dB below unity
    # The terms of the formula cancel where the loop gain is tiny, and wrdata
    # prints nine digits, so the last decades of the sweep carry rounding only.
    useful = np.abs(expected) >= 1e-4
    error = np.max(np.abs(measured[useful] / expected[useful] - 1))
    print(f"largest loop gain error from {freq[0]:g} to {freq[useful][-1]:g} Hz: {error:.2e}")
    assert error < 0.01

    # Check that a swapped sign of ip would be caught
    swapped = tian_loop_gain(voltage_run["vx"], -voltage_run["ip"],
                             current_run["vx"], -current_run["ip"])
    assert abs(swapped[0] / expected[0] - 1) > 0.1
    _, margin = unity_crossing(freq, measured)
    assert margin == pytest.approx(linear_loop_crossing()[1], abs=1)


def test_ngspice_loop_figures(linear_loop_run):
    environment = dict(os.environ, SIGNOFF_DIR=str(linear_loop_run))
    result = subprocess.run([sys.executable, "-m", "measure.loop"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    print(figures)

    ugb, margin = linear_loop_crossing()
    dc_gain = abs(linear_loop_gain(np.array(1.0)))
    assert 10 ** (figures["dc_loop_gain_db"] / 20) == pytest.approx(dc_gain, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1)
    assert figures["ugb_mhz"] == pytest.approx(ugb / 1e6, rel=0.01)
    assert figures["cout_pf"] == pytest.approx(100, rel=1e-3)
    assert figures["cout_ugb_mfs"] == pytest.approx(100e-12 * ugb * 1e3, rel=0.01)
