"""Tests of the output capacitor measurement."""

import math
import os

import numpy as np
import pytest

from measure import output_capacitor
from measure.waveforms import MeasureError, write_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FREQ = np.logspace(4, 7, 31)


def write_view(folder, view, admittance):
    write_table(folder / f"{view}.dat", "frequency", FREQ, {"plate": admittance})


def capacitor(farads):
    return 1j * 2 * math.pi * FREQ * farads + 1e-12


def test_error_is_extracted_over_schematic(tmp_path):
    write_view(tmp_path, "extracted", capacitor(214e-12))
    write_view(tmp_path, "schematic", capacitor(200e-12))
    figures = output_capacitor.measure(str(tmp_path))
    print(figures)
    assert figures["extracted_pf"] == pytest.approx(214, rel=1e-6)
    assert figures["schematic_pf"] == pytest.approx(200, rel=1e-6)
    assert figures["cap_error_pct"] == pytest.approx(7.0, abs=1e-4)


def test_smaller_extraction_reads_negative(tmp_path):
    write_view(tmp_path, "extracted", capacitor(190e-12))
    write_view(tmp_path, "schematic", capacitor(200e-12))
    assert output_capacitor.measure(str(tmp_path))["cap_error_pct"] == pytest.approx(-5.0, abs=1e-4)


def test_inductive_admittance_fails(tmp_path):
    write_view(tmp_path, "extracted", -capacitor(214e-12))
    write_view(tmp_path, "schematic", capacitor(200e-12))
    with pytest.raises(MeasureError, match="not above zero"):
        output_capacitor.measure(str(tmp_path))


def test_capacitor_behind_a_resistor_fails(tmp_path):
    # 200 pF behind 20 ohm loses about 6 % of its susceptance at 10 MHz
    omega = 2 * math.pi * FREQ
    write_view(tmp_path, "extracted", 1 / (20 + 1 / (1j * omega * 200e-12)))
    write_view(tmp_path, "schematic", capacitor(200e-12))
    with pytest.raises(MeasureError, match="moves by"):
        output_capacitor.measure(str(tmp_path))


def test_missing_view_fails(tmp_path):
    write_view(tmp_path, "extracted", capacitor(214e-12))
    with pytest.raises(MeasureError, match="schematic.dat not found"):
        output_capacitor.measure(str(tmp_path))


def test_garbled_view_fails(tmp_path):
    write_view(tmp_path, "extracted", capacitor(214e-12))
    write_view(tmp_path, "schematic", capacitor(200e-12))
    path = tmp_path / "schematic.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        output_capacitor.measure(str(tmp_path))


def test_deck_measures_an_ideal_capacitor(tmp_path):
    # Run the deck in ngspice on 100 pF across the plates and 1 pF from VSSR to ground
    print("running ngspice on tests/cases/ideal_output_capacitor.spice")
    output_capacitor.run_view(str(tmp_path), "extracted", os.path.join(CASES, "empty_header.spice"),
                              os.path.join(CASES, "ideal_output_capacitor.spice"))
    assert output_capacitor.capacitance(str(tmp_path), "extracted") == pytest.approx(101e-12, rel=1e-4)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent")
    assert output_capacitor.main() == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err
