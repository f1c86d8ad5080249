"""Tests of file reading, means, crossings, settling and the bench scripts."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure.waveforms import (MeasureError, crossings, mean, peak_to_peak, read_table,
                               settling_time, write_table)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BENCHES = ["psr", "loop", "load_step", "load_release", "load_blip", "mode_toggle", "startup",
           "regulation", "mismatch", "iq"]


def run_bench(bench, folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", f"measure.{bench}"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


# Reading

def test_reads_complex_columns_by_name():
    freq, vectors = read_table(os.path.join(CASES, "psr_sample.dat"), "frequency",
                               complex=["out"])
    assert freq[0] == 1.0 and freq[-1] == 1e8
    assert vectors["out"][3] == pytest.approx(0.03 - 0.04j)


def test_round_trip_keeps_real_and_complex(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    write_table(tmp_path / "a.dat", "time", t, {"vout": 0.95 + t, "gain": t + 2j * t})
    scale, vectors = read_table(str(tmp_path / "a.dat"), "time", real=["vout"],
                                complex=["gain"])
    assert np.allclose(scale, t)
    assert np.allclose(vectors["vout"], 0.95 + t)
    assert np.allclose(vectors["gain"], t + 2j * t)


@pytest.mark.parametrize("case, message", [
    ("psr_garbled.dat", "'-4.0000000O-02' is not a number"),
    ("psr_short_row.dat", "line 6 has 2 numbers"),
    ("psr_decreasing.dat", "frequency does not increase at line 7"),
    ("psr_no_out.dat", "no vector out"),
    ("missing.dat", "missing.dat not found"),
])
def test_bad_file_fails_clearly(case, message):
    with pytest.raises(MeasureError, match=message):
        read_table(os.path.join(CASES, case), "frequency", complex=["out"])


def test_wrong_kind_of_vector_fails(tmp_path):
    t = np.linspace(0, 1, 5)
    write_table(tmp_path / "a.dat", "time", t, {"vout": t})
    with pytest.raises(MeasureError, match="vout is real"):
        read_table(str(tmp_path / "a.dat"), "time", complex=["vout"])
    with pytest.raises(MeasureError, match="first column is time"):
        read_table(str(tmp_path / "a.dat"), "frequency", real=["vout"])


def test_time_going_back_fails_and_a_repeated_time_is_merged(tmp_path):
    write_table(tmp_path / "back.dat", "time", [0, 2, 1, 3], {"vout": [0, 1, 2, 3]})
    with pytest.raises(MeasureError, match="time does not increase at line 4"):
        read_table(str(tmp_path / "back.dat"), "time", real=["vout"])
    write_table(tmp_path / "repeat.dat", "time", [0, 1, 1, 2], {"vout": [0, 5, 1, 1]})
    t, vectors = read_table(str(tmp_path / "repeat.dat"), "time", real=["vout"])
    assert list(t) == [0, 1, 2] and list(vectors["vout"]) == [0, 1, 1]


def test_scale_written_per_vector_fails(tmp_path):
    (tmp_path / "a.dat").write_text(" time vout time mode\n 0 1 0 1\n 1 1 1 1\n")
    with pytest.raises(MeasureError, match="wr_singlescale"):
        read_table(str(tmp_path / "a.dat"), "time", real=["vout", "mode"])


# Means and crossings

def test_mean_weights_by_time():
    # Dense samples at 0 V for 1 s, then two samples at 1 V for the next second
    t = np.concatenate((np.linspace(0, 1, 1001), [1.001, 2.0]))
    y = np.concatenate((np.zeros(1001), [1.0, 1.0]))
    expected = (0.0005 + 0.999) / 2
    assert mean(t, y, 0, 2) == pytest.approx(expected, rel=1e-9)
    assert mean(t, y, 0.5, 2) == pytest.approx((0.0005 + 0.999) / 1.5, rel=1e-9)
    assert peak_to_peak(t, y, 0, 0.9) == 0


def test_window_outside_the_run_fails():
    with pytest.raises(MeasureError, match="outside the run"):
        mean(np.array([0.0, 1.0]), np.array([0.0, 1.0]), -0.5, 1.0)


def test_crossings_are_interpolated_with_direction():
    t = np.linspace(0, 1, 1001)
    y = np.sin(2 * math.pi * t)
    found = crossings(t, y, 0.5)
    assert [sense for _, sense in found] == [1, -1]
    assert found[0][0] == pytest.approx(1 / 12, abs=1e-5)
    assert found[1][0] == pytest.approx(5 / 12, abs=1e-5)


# Settling

def settling_wave(step, tau, level=0.95, start=1e-6, stop=21e-6):
    t = np.linspace(0, stop, 21001)
    vout = np.where(t < start, level + step, level + step * np.exp(-(t - start) / tau))
    return t, vout


@pytest.mark.parametrize("step", [0.03, -0.03])
def test_settling_time_of_an_exponential(step):
    t, vout = settling_wave(step, 0.5e-6)
    settle = settling_time(t, vout, 1e-6, 21e-6, "segment")
    print(f"settling of a {step * 1e3:+.0f} mV step: {settle:.4f} us")
    assert settle == pytest.approx(0.5 * math.log(3), rel=1e-3)


def test_settling_inside_the_band_reads_zero():
    t, vout = settling_wave(0.005, 0.5e-6)
    assert settling_time(t, vout, 1e-6, 21e-6, "segment") == 0


@pytest.mark.parametrize("level", [0.0, 0.90, 0.97])
def test_settling_at_a_wrong_level_fails(level):
    t, vout = settling_wave(0.0, 1e-6, level=level)
    with pytest.raises(MeasureError, match="segment two: vout ends at"):
        settling_time(t, vout, 1e-6, 21e-6, "segment two")


def test_oscillation_reads_as_unsettled():
    t = np.linspace(0, 20e-6, 20001)
    ringing = 0.02 * np.cos(2 * math.pi * 1e6 * t)
    with pytest.raises(MeasureError, match=r"still \d+\.\d mV from its final value"):
        settling_time(t, 0.95 + ringing, 1e-6, 20e-6, "segment")
    assert settling_time(t, 0.95 - ringing, 1e-6, 19.25e-6, "segment") > 17.5


# Bench scripts

def test_unset_signoff_dir_fails():
    result = run_bench("psr", None)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip() == "measure.psr: SIGNOFF_DIR is not set"


@pytest.mark.parametrize("bench", BENCHES)
def test_every_bench_fails_on_an_empty_folder(bench, tmp_path):
    result = run_bench(bench, tmp_path)
    print(f"{bench}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "not found" in result.stderr


def test_bench_prints_one_figure_a_line(tmp_path):
    shutil.copy(os.path.join(CASES, "psr_sample.dat"), tmp_path / "psr.dat")
    shutil.copy(os.path.join(CASES, "psr_sample_op.txt"), tmp_path / "psr_op.txt")
    result = run_bench("psr", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.split(" ")
        assert equals == "="
        figures[name] = float(value)
    print(figures)
    assert figures == pytest.approx({"psr_dc_db": -60.0, "psr_100k_db": 20 * math.log10(0.05),
                                     "psr_1meg_db": -20.0, "psr_10meg_db": 20 * math.log10(0.5),
                                     "replica_vds_mv": 151.93, "pass_vds_mv": 201.55},
                                    abs=1e-3)


def test_garbled_input_fails_the_bench(tmp_path):
    shutil.copy(os.path.join(CASES, "psr_garbled.dat"), tmp_path / "psr.dat")
    shutil.copy(os.path.join(CASES, "psr_sample_op.txt"), tmp_path / "psr_op.txt")
    result = run_bench("psr", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "is not a number" in result.stderr
