"""Tests of the model's parameter fit and of the compiled model."""

import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from measure.waveforms import MeasureError, read_table, read_values, write_table
from model import bench, fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FREQ = np.logspace(3, 8, 101)
S = 2j * math.pi * FREQ

# A known stage 1: r1 = fit.R1 with these elements
STAGE1 = {"a1": 150.0, "c1": 30e-15, "c1v": 12e-15, "cc": 1.5e-12, "rz": 25e3, "kv": 0.06}
STAGE2 = {"gm5": 4.7e-3, "gm6": 7.3e-3, "gds5": 0.3e-3, "gdsr": 0.45e-3, "cg": 0.35e-12}


def known_shape():
    total = STAGE1["c1"] + STAGE1["c1v"]
    return 1 / (1 + S * fit.R1 * total
                + S * fit.R1 * STAGE1["cc"] / (1 + S * STAGE1["rz"] * STAGE1["cc"]))


def known_amplifier(folder):
    """Write the three amplifier tables of the known stage 1 and stage 2."""
    shape = known_shape()
    admittance = STAGE2["gm6"] + STAGE2["gds5"] + S * STAGE2["cg"]
    runs = {}
    stage1 = -STAGE1["a1"] * shape
    runs["fb"] = (stage1, -STAGE2["gm5"] * stage1 / admittance)
    stage1 = (STAGE1["kv"] + S * fit.R1 * STAGE1["c1v"]) * shape
    runs["vss"] = (stage1, -(STAGE2["gm5"] * stage1 + STAGE2["gds5"] - STAGE2["gdsr"])
                   / admittance)
    gate = 1 / admittance
    runs["gate"] = (1e-4 * gate, gate)
    stage1 = 0.02 * shape
    runs["vssr"] = (stage1, -(STAGE2["gm5"] * stage1 + STAGE2["gdsr"]) / admittance)
    for drive, (stage1, gate) in runs.items():
        write_table(os.path.join(folder, f"amplifier_{drive}.dat"), "frequency", FREQ,
                    {"stage1": stage1, "gate": gate})


def test_amplifier_fit_recovers_a_known_network(tmp_path):
    known_amplifier(str(tmp_path))
    values = fit.amplifier(str(tmp_path))
    print(values)
    for name, expected in {**STAGE1, **STAGE2}.items():
        assert values[name] == pytest.approx(expected, rel=0.01), name


def fit_with_double(folder, name):
    """Fit the known amplifier with one stage 2 parameter doubled."""
    STAGE2[name] *= 2
    try:
        known_amplifier(folder)
        return fit.amplifier(folder)
    finally:
        STAGE2[name] /= 2


def test_amplifier_fit_tells_the_two_stages_apart(tmp_path):
    # Double gm5: the gate follows, stage 1 does not
    values = fit_with_double(str(tmp_path), "gm5")
    assert values["gm5"] == pytest.approx(2 * STAGE2["gm5"], rel=0.01)
    assert values["a1"] == pytest.approx(STAGE1["a1"], rel=0.01)


def test_amplifier_fit_tells_the_replica_from_stage_2(tmp_path):
    # Double gdsr: the replica term follows, gds5 does not
    values = fit_with_double(str(tmp_path), "gdsr")
    assert values["gdsr"] == pytest.approx(2 * STAGE2["gdsr"], rel=0.01)
    assert values["gds5"] == pytest.approx(STAGE2["gds5"], rel=0.01)


def test_missing_replica_table_fails(tmp_path):
    known_amplifier(str(tmp_path))
    os.remove(tmp_path / "amplifier_vssr.dat")
    with pytest.raises(MeasureError, match="amplifier_vssr.dat not found"):
        fit.amplifier(str(tmp_path))


def test_stage1_without_a_lag_network_fails():
    # One pole only: no zero to fit
    response = -100 / (1 + S / (2 * math.pi * 1e5))
    with pytest.raises(MeasureError):
        fit.stage1(FREQ, response)


def test_missing_amplifier_table_fails(tmp_path):
    known_amplifier(str(tmp_path))
    os.remove(tmp_path / "amplifier_vss.dat")
    with pytest.raises(MeasureError, match="amplifier_vss.dat not found"):
        fit.amplifier(str(tmp_path))


def test_garbled_amplifier_table_fails(tmp_path):
    known_amplifier(str(tmp_path))
    path = tmp_path / "amplifier_gate.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "nan")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        fit.amplifier(str(tmp_path))


def test_operating_point_values(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("offset_v = 8.85e-04\nvds_v = 2.5e-01\n")
    assert read_values(str(path), ["offset_v", "vds_v"]) == {
        "offset_v": 8.85e-4, "vds_v": 0.25}
    with pytest.raises(MeasureError, match="no value for vgs_v"):
        read_values(str(path), ["offset_v", "vgs_v"])
    path.write_text("offset_v = 8.85e-04\nvds_v = abc\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_values(str(path), ["offset_v"])
    path.write_text("offset_v 8.85e-04\n")
    with pytest.raises(MeasureError, match="is not 'name = value'"):
        read_values(str(path), ["offset_v"])


def test_trim_step_is_the_slope_through_code_0():
    # Offsets falling 0.9 mV a code, with a bow that the two ends share
    offsets = {code: 1e-3 - 0.9e-3 * code + 2e-7 * code * code for code in (-16, 0, 15)}
    step = fit.trim_step(offsets)["step"]
    print(f"step {step * 1e3:.4f} mV")
    expected = (16 * 16 * 0.9e-3 + 15 * 15 * 0.9e-3 + 16 * 16 * 16 * 2e-7 - 15 * 15 * 15 * 2e-7) \
        / (16 * 16 + 15 * 15)
    assert step == pytest.approx(expected, rel=1e-9)
    assert step == pytest.approx(0.9e-3, rel=0.01)


def test_trim_step_that_does_not_raise_the_output_fails():
    with pytest.raises(MeasureError, match="step came out"):
        fit.trim_step({-16: 1e-3, 0: 1e-3, 15: 1e-3})
    with pytest.raises(MeasureError, match="not code 0"):
        fit.trim_step({-16: 2e-3, 15: 0.0})


def test_trim_offsets_read_back_their_codes(tmp_path):
    (tmp_path / "amplifier_low_code.txt").write_text("trim_code = -1.6e+01\noffset_v = 1.5e-02\n")
    (tmp_path / "amplifier_high_code.txt").write_text("trim_code = 1.5e+01\noffset_v = -1.3e-02\n")
    assert bench.trim_offsets(str(tmp_path), 1e-3) == {0: 1e-3, -16: 1.5e-2, 15: -1.3e-2}

    # A deck whose pins give another code
    (tmp_path / "amplifier_high_code.txt").write_text("trim_code = -1.0e+00\noffset_v = 2e-03\n")
    with pytest.raises(MeasureError, match="read code -1, not 15"):
        bench.trim_offsets(str(tmp_path), 1e-3)


def test_deck_without_the_parameter_fails(tmp_path):
    with pytest.raises(MeasureError, match="no .param line sets iload"):
        bench.prepare(os.path.join(ROOT, "benches", "model", "pass_device.sp"),
                      str(tmp_path), "header.sp", "cells.sp",
                      {"vgs_op": 0.5, "vds_op": 0.25, "iload": 0.01})


# Decks on ngspice

@pytest.fixture
def spice_folder(tmp_path):
    """A run folder with a header that sets vdd, and ngspice on one thread."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "header.sp").write_text("* test header\n.param vdd=1.2\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    os.environ["SPICE_USERINIT_DIR"] = str(tmp_path)
    yield tmp_path
    del os.environ["SPICE_USERINIT_DIR"]


def test_pass_device_fit_on_a_linear_circuit(spice_folder):
    run = spice_folder / "pass_device"
    bench.simulate(bench.prepare(os.path.join(ROOT, "benches", "model", "pass_device.sp"),
                                 str(run), str(spice_folder / "header.sp"),
                                 os.path.join(CASES, "linear_pass_device.spice"),
                                 {"vgs_op": 0.5, "vds_op": 0.25}))
    values = fit.pass_tables(str(run))
    print(values)
    assert values["gmp"] == pytest.approx(0.15, rel=1e-3)
    assert 1 / values["gdsp"] == pytest.approx(80, rel=1e-3)
    assert values["cgs"] == pytest.approx(1.3e-12, rel=0.01)
    assert values["cgd"] == pytest.approx(0.77e-12, rel=0.01)
    assert values["cds"] == pytest.approx(0.6e-12, rel=0.01)


def test_failed_ngspice_run_fails(spice_folder):
    deck = spice_folder / "broken.sp"
    deck.write_text("* broken\nr1 a 0 1k\nxnone a 0 nosuchcell\n.op\n.end\n")
    with pytest.raises(MeasureError, match="ngspice failed"):
        bench.simulate(str(deck))


# The compiled model

MODEL_PARAMETERS = {
    "iop": 10e-3, "vds_op": 0.25, "vdd_op": 1.2, "gmp": 0.15, "gdsp": 12.5e-3, "cgs": 1.3e-12,
    "cgd": 0.77e-12, "cds": 0.6e-12, "cout": 690e-12}


def va_parameters():
    """Names declared on the model's parameter lines."""
    with open(os.path.join(ROOT, "model", "ground_regulator.va")) as handle:
        text = handle.read()
    names = set()
    for declaration in re.findall(r"parameter\s+real\s+([^;]*);", text):
        names.update(re.findall(r"(\w+)\s*=", declaration))
    return names


def card(fast, eco):
    return fit.model_card("ground_regulator_fit", fast, eco, {**MODEL_PARAMETERS, "r1": fit.R1})


def mode_set(scale):
    values = {**STAGE1, **STAGE2, "vos": 1e-3 * scale, "iq": 300e-6 * scale,
              "step": 0.9e-3 * scale}
    values["a1"] *= scale
    return values


def test_card_sets_every_parameter_of_the_model():
    names = set(re.findall(r"\+ (\w+)=", card(mode_set(1), mode_set(0.5))))
    assert names == va_parameters() - {"vblend"}


def model_response(values, freq):
    """VSSR for 1 V on VSS, from the model's equations solved by hand."""
    p = {**MODEL_PARAMETERS, **values}
    result = []
    for s in 2j * math.pi * np.atleast_1d(freq):
        # Unknowns s1, z, g, vssr; VSS = 1, VDD = VREF = 0
        total = p["gm6"] + p["gds5"] + s * (p["cg"] + p["cgs"] + p["cgd"])
        matrix = np.array([
            [1 / fit.R1 + s * (p["c1"] + p["c1v"] + p["cc"]), -s * p["cc"], 0,
             p["a1"] / fit.R1],
            [-s * p["cc"], s * p["cc"] + 1 / p["rz"], 0, 0],
            [p["gm5"], 0, total, -s * p["cgd"] + p["gdsr"]],
            [0, 0, p["gmp"] - s * p["cgd"], p["gdsp"] + s * (p["cds"] + p["cgd"] + p["cout"])]])
        vector = np.array([p["kv"] / fit.R1 + s * p["c1v"], 0,
                           -p["gds5"] - s * p["cgd"] + p["gdsr"],
                           p["gdsp"] + s * (p["cds"] + p["cgd"])])
        result.append(np.linalg.solve(matrix, vector)[3])
    return np.array(result)


def run_model(folder, params):
    """Compile the model and run its PSR deck on the known card in folder."""
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on PATH"
    osdi = folder / "ground_regulator.osdi"
    subprocess.run([openvaf, os.path.join(ROOT, "model", "ground_regulator.va"), "-o",
                    str(osdi)], check=True, capture_output=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    run = folder / "model"
    run.mkdir()
    (run / "model_card.sp").write_text(card(mode_set(1.0), mode_set(0.5)))
    bench.simulate(bench.prepare(os.path.join(ROOT, "benches", "model", "psr_model.sp"),
                                 str(run), str(folder / "header.sp"), "/dev/null", params))
    return run


@pytest.mark.parametrize("mode, scale", [(1, 1.0), (0, 0.5)])
def test_compiled_model_matches_its_equations(spice_folder, mode, scale):
    run = run_model(spice_folder, {"mode": mode, "iload": 10e-3})

    # The DC level is VREF less the offset of the selected mode
    op = read_values(str(run / "psr_model_op.txt"), ["output_v"])
    assert op["output_v"] == pytest.approx(0.95 - 1e-3 * scale, abs=1e-6)

    # The response is that of the equations, mode by mode
    freq, vectors = read_table(str(run / "psr_model.dat"), "frequency", complex=["out"])
    expected = -model_response(mode_set(scale), freq)
    error = 20 * np.log10(np.abs(vectors["out"] / expected))
    print(f"largest error {np.abs(error).max():.4f} dB")
    assert np.abs(error).max() < 0.01


@pytest.mark.parametrize("mode, scale, code", [(1, 1.0, -16), (1, 1.0, 15), (0, 0.5, -16),
                                               (0, 0.5, 5)])
def test_compiled_model_steps_with_the_trim_code(spice_folder, mode, scale, code):
    run = run_model(spice_folder, {"mode": mode, "iload": 10e-3, "code": code})

    # The code raises the DC level by its step, mode by mode
    op = read_values(str(run / "psr_model_op.txt"), ["output_v"])
    print(f"code {code:+d}: output {op['output_v']:.6f} V")
    # The loop's finite gain leaves a few uV at the extreme codes
    assert op["output_v"] == pytest.approx(0.95 - 1e-3 * scale + code * 0.9e-3 * scale, abs=3e-5)
