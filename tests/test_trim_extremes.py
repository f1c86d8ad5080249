"""Tests of the trim extremes bench."""

import os

import pytest

from measure import trim_extremes
from measure.waveforms import MeasureError
from model import bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_decks_follow_the_binding_rows():
    assert trim_extremes.decks(1, 0.01) == ["psr", "loop"]
    assert trim_extremes.decks(0, 0.01) == ["psr", "loop"]
    assert trim_extremes.decks(0, 0.0005) == ["psr", "loop", "iq"]
    assert trim_extremes.decks(1, 0.0005) == ["loop", "iq"]
    assert trim_extremes.decks(0, 0.003) == ["psr"]
    with pytest.raises(MeasureError, match="no binding row"):
        trim_extremes.decks(1, 0.003)


def test_window_widens_in_the_code_direction_only():
    assert trim_extremes.window(0) == (0.935, 0.965)
    low, high = trim_extremes.window(-16)
    assert (low, high) == (pytest.approx(0.903), 0.965)
    low, high = trim_extremes.window(15)
    assert (low, high) == (0.935, pytest.approx(0.995))


def results(psr_1meg, phase_margin, iq_ua):
    """Figures by deck and code, as measure() gathers them."""
    codes = trim_extremes.CODES
    return {
        "psr": {code: {"psr_1meg_db": psr_1meg[i], "psr_10meg_db": -20.0, "psr_100k_db": -50.0}
                for i, code in enumerate(codes)},
        "loop": {code: {"phase_margin_deg": phase_margin[i]} for i, code in enumerate(codes)},
        "iq": {code: {"iq_ua": iq_ua[i]} for i, code in enumerate(codes)},
    }


def test_moves_are_the_largest_distance_from_code_0():
    figures = trim_extremes.moves(1, results((-42.0, -44.0, -47.5), (55.0, 54.0, 53.8),
                                             (99.0, 100.0, 100.5)))
    print(figures)
    assert figures["psr_1mhz_move_db"] == pytest.approx(3.5)
    assert figures["psr_10mhz_move_db"] == 0
    assert figures["phase_margin_move_deg"] == pytest.approx(1.0)
    assert figures["iq_move_pct"] == pytest.approx(1.0)
    assert "psr_100khz_move_db" not in figures

    # Eco mode reports the 100 kHz rejection instead
    figures = trim_extremes.moves(0, results((-42.0, -44.0, -47.5), (55.0, 54.0, 53.8),
                                             (99.0, 100.0, 100.5)))
    assert set(figures) == {"psr_100khz_move_db", "phase_margin_move_deg", "iq_move_pct"}


def test_zero_current_at_code_0_fails():
    with pytest.raises(MeasureError, match="not above zero"):
        trim_extremes.moves(1, results((-42.0, -44.0, -47.5), (55.0, 54.0, 53.8),
                                       (1.0, 0.0, 1.0)))


@pytest.mark.parametrize("name", ["psr", "loop", "iq"])
def test_decks_take_the_code_and_the_options(tmp_path, name):
    path = bench.prepare(os.path.join(ROOT, "benches", f"{name}.sp"), str(tmp_path),
                         "header.sp", "cells.sp", {"mode": 0, "iload": 0.0005, "code": -16},
                         with_top=name == "psr", options=trim_extremes.OPTIONS)
    with open(path) as handle:
        lines = handle.read().splitlines()
    assert lines[1:4] == [".include header.sp", ".include cells.sp",
                          f".options {trim_extremes.OPTIONS}"]
    assert ".param mode=0 iload=0.0005 code=-16" in lines
    assert sum(line.startswith("vtrim") for line in lines) == 5


def test_missing_mode_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_MODE", raising=False)
    monkeypatch.setenv("SIGNOFF_ILOAD", "0.01")
    with pytest.raises(MeasureError, match="SIGNOFF_MODE is not set"):
        trim_extremes.measure(str(tmp_path), "header.sp", "cells.sp")
