"""Tests of the own layout rule checks."""

import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RULES = os.path.join(ROOT, "layout", "rules.py")

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, cells=("top",)):
    """A GDS file with boxes in um, or regions in nm, on (layer, datatype) keys in the first cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cells[0])
    for name in cells[1:]:
        layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for shape in boxes:
            if isinstance(shape, db.Region):
                top.shapes(index).insert(shape)
            else:
                top.shapes(index).insert(db.DBox(*shape))
    layout.write(str(path))
    return str(path)


def run_rules(path):
    result = subprocess.run([sys.executable, RULES, str(path)], capture_output=True, text=True)
    print(result.stdout)
    print(result.stderr)
    return result


def figures(path):
    result = run_rules(path)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def tie(x, y):
    """A 1 um substrate tie centred on (x, y)."""
    return (x - 0.5, y - 0.5, x + 0.5, y + 0.5)


# LU.b

def test_strip_tied_at_one_end_breaks_lu_b(tmp_path):
    # The far end of the strip lies 100 um plus the 0.5 um gap from the tie
    gds = write_gds(tmp_path / "strip.gds", {
        ACTIV: [(0, 0, 100, 1), tie(-1, 0.5)],
        PSD: [tie(-1, 0.5)],
        METAL1: [(0, 0, 1, 1)],
    })
    distance = figures(gds)["lu_b_distance_um"]
    assert distance > 20
    assert distance == pytest.approx(100.5, abs=0.05)


def test_strip_tied_every_30_um_meets_lu_b(tmp_path):
    # Ties sit 1.5 um below the strip, so the worst point is above the middle of a span
    ties = [tie(x, -1) for x in (0, 30, 60, 90)]
    gds = write_gds(tmp_path / "strip.gds", {
        ACTIV: [(0, 0, 90, 1)] + ties,
        PSD: ties,
        METAL1: [(0, 0, 1, 1)],
    })
    distance = figures(gds)["lu_b_distance_um"]
    assert distance < 20
    assert distance == pytest.approx(math.hypot(14.5, 1.5), abs=0.02)


@pytest.mark.parametrize("lengths", [(12, 25), (25, 12)])
def test_worst_strip_is_taken_in_either_order(tmp_path, lengths):
    # Put each strip with a tie at its left end, 50 um apart
    activ, psd = [], []
    for row, length in enumerate(lengths):
        y = 50 * row
        activ += [(0, y, length, y + 1), tie(-1, y + 0.5)]
        psd.append(tie(-1, y + 0.5))
    gds = write_gds(tmp_path / "strips.gds", {ACTIV: activ, PSD: psd, METAL1: [(0, 0, 1, 1)]})
    assert figures(gds)["lu_b_distance_um"] == pytest.approx(25.5, abs=0.05)


def test_guard_ring_reaches_the_middle(tmp_path):
    # Fill a 2 um wide tie ring 100 um across with N+, so the worst point is its centre
    ring = db.Region(db.Box(0, 0, 100000, 100000)) - db.Region(db.Box(2000, 2000, 98000, 98000))
    gds = write_gds(tmp_path / "ring.gds", {
        ACTIV: [(10, 10, 90, 90), ring],
        PSD: [ring],
        METAL1: [(0, 0, 1, 1)],
    })
    assert figures(gds)["lu_b_distance_um"] == pytest.approx(48.0, abs=0.05)


def test_nplus_inside_nwell_needs_no_tie(tmp_path):
    gds = write_gds(tmp_path / "well.gds", {
        ACTIV: [(0, 0, 100, 1)],
        NWELL: [(-2, -2, 102, 3)],
        METAL1: [(0, 0, 1, 1)],
    })
    result = run_rules(gds)
    assert result.returncode == 0
    assert "lu_b_distance_um = 0.000" in result.stdout
    assert "no N+ outside NWell" in result.stderr


def test_nplus_without_tie_fails(tmp_path):
    gds = write_gds(tmp_path / "untied.gds", {ACTIV: [(0, 0, 10, 1)], METAL1: [(0, 0, 1, 1)]})
    result = run_rules(gds)
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr
    assert "lu_b_distance_um" not in result.stdout


# Wide-line spacing

def metal_case(tmp_path, layer, lines):
    """Lines on one metal, beside a lone tie and Metal1 square far away."""
    shapes = {ACTIV: [tie(-20, -20)], PSD: [tie(-20, -20)], METAL1: [tie(-20, -20)]}
    shapes.setdefault(layer, []).extend(lines)
    return write_gds(tmp_path / "metal.gds", shapes)


@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_wide_line(tmp_path, gap, expected):
    lines = [(0, 0, 0.4, 2), (0.4 + gap, 0, 0.6 + gap, 2)]
    values = figures(metal_case(tmp_path, METAL1, lines))
    assert values["wide_metal_violations"] == expected
    assert values["wide_metal_violations_metal1"] == expected


def test_metal1_short_run_and_narrow_lines_pass(tmp_path):
    lines = [(0, 0, 0.4, 0.9), (0.61, 0, 0.81, 0.9),
             (5, 0, 5.4, 1), (5.61, 0, 5.81, 1),
             (10, 0, 10.3, 2), (10.5, 0, 10.8, 2)]
    assert figures(metal_case(tmp_path, METAL1, lines))["wide_metal_violations"] == 0


def test_gap_between_two_wide_lines_counts_once(tmp_path):
    lines = [(0, 0, 0.4, 2), (0.61, 0, 1.01, 2)]
    assert figures(metal_case(tmp_path, METAL1, lines))["wide_metal_violations"] == 1


@pytest.mark.parametrize("gap, expected", [(0.23, 1), (0.25, 0)])
def test_metal2_beside_wide_line(tmp_path, gap, expected):
    lines = [(0, 0, 0.5, 2), (0.5 + gap, 0, 0.7 + gap, 2)]
    values = figures(metal_case(tmp_path, METAL2, lines))
    assert values["wide_metal_violations"] == expected
    assert values["wide_metal_violations_metal2"] == expected


@pytest.mark.parametrize("gap, expected", [(0.59, 1), (0.61, 0)])
def test_metal3_beside_very_wide_line(tmp_path, gap, expected):
    lines = [(0, 0, 11, 12), (11 + gap, 0, 11.2 + gap, 12)]
    assert figures(metal_case(tmp_path, METAL3, lines))["wide_metal_violations_metal3"] == expected


@pytest.mark.parametrize("gap, expected", [(4.9, 1), (5.1, 0)])
def test_topmetal2_beside_wide_line(tmp_path, gap, expected):
    lines = [(0, 0, 6, 60), (6 + gap, 0, 8 + gap, 60)]
    assert figures(metal_case(tmp_path, TOPMETAL2, lines))["wide_metal_violations_topmetal2"] == expected


# Wide-line spacing alone, for a block with no devices

@pytest.mark.parametrize("gap, expected", [(0.55, 1), (0.6, 0)])
def test_wide_metal_alone_on_capacitor_plates(tmp_path, gap, expected):
    gds = write_gds(tmp_path / "plates.gds", {METAL5: [(0, 0, 70, 70), (70 + gap, 0, 140 + gap, 70)]})
    result = subprocess.run([sys.executable, RULES, gds, "--checks", "wide_metal"],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    assert f"wide_metal_violations_metal5 = {expected}" in result.stdout
    assert "lu_b_distance_um" not in result.stdout


def test_wide_metal_alone_without_metal_fails(tmp_path):
    gds = write_gds(tmp_path / "bare.gds", {ACTIV: [tie(0, 0)]})
    result = subprocess.run([sys.executable, RULES, gds, "--checks", "wide_metal"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no shapes on any of" in result.stderr


def test_unknown_check_fails(tmp_path):
    gds = write_gds(tmp_path / "plates.gds", {METAL5: [(0, 0, 70, 70)]})
    result = subprocess.run([sys.executable, RULES, gds, "--checks", "lu_b,antenna"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "--checks must name" in result.stderr


# Bad inputs

def test_missing_file_fails(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_layout_without_activ_fails(tmp_path):
    gds = write_gds(tmp_path / "bare.gds", {METAL1: [(0, 0, 1, 1)]})
    result = run_rules(gds)
    assert result.returncode != 0
    assert "missing layer Activ" in result.stderr


def test_layout_without_metal1_fails(tmp_path):
    gds = write_gds(tmp_path / "bare.gds", {ACTIV: [tie(0, 0)], PSD: [tie(0, 0)]})
    result = run_rules(gds)
    assert result.returncode != 0
    assert "missing layer Metal1" in result.stderr


def test_two_top_cells_fail(tmp_path):
    gds = write_gds(tmp_path / "two.gds", {ACTIV: [tie(0, 0)], METAL1: [(0, 0, 1, 1)]},
                    cells=("top", "stray"))
    result = run_rules(gds)
    assert result.returncode != 0
    assert "exactly one top cell" in result.stderr


@pytest.mark.parametrize("subcircuit, passes", [("top", True), ("other", False)])
def test_netlist_must_hold_the_layout_cell(tmp_path, subcircuit, passes):
    gds = write_gds(tmp_path / "cell.gds", {ACTIV: [tie(0, 0)], PSD: [tie(0, 0)], METAL1: [(0, 0, 1, 1)]})
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* cells\n.subckt {subcircuit} A B\n.ends\n")
    result = subprocess.run([sys.executable, RULES, gds, "--netlist", str(netlist)],
                            capture_output=True, text=True)
    if passes:
        assert result.returncode == 0, result.stderr
        assert "wide_metal_violations = 0" in result.stdout
    else:
        assert result.returncode != 0
        assert "defines no subcircuit top" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    result = run_rules(path)
    assert result.returncode != 0
    assert "not a GDS" in result.stderr


def test_truncated_gds_fails(tmp_path):
    gds = write_gds(tmp_path / "whole.gds", {ACTIV: [tie(0, 0)], PSD: [tie(0, 0)],
                                             METAL1: [(0, 0, 1, 1)]})
    path = tmp_path / "truncated.gds"
    path.write_bytes(open(gds, "rb").read()[:60])
    result = run_rules(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
