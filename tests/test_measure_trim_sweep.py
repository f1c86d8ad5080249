"""Trim sweep measurement."""

import os

import pytest

from measure import trim_sweep
from measure.waveforms import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sweep_folder(tmp_path, edit=None):
    # The case is ngspice's table of a schematic sweep at ff_hot, fast mode
    with open(os.path.join(CASES, "trim_sweep.txt")) as handle:
        text = handle.read()
    if edit:
        text = edit(text)
    (tmp_path / "trim_sweep.txt").write_text(text)
    return str(tmp_path)


def test_figures_of_a_monotonic_sweep(tmp_path):
    figures = trim_sweep.measure(sweep_folder(tmp_path))
    assert 1.0 < figures["step_mv"] < 1.2
    assert figures["range_up_mv"] > 12 and figures["range_down_mv"] > 12
    assert 0 < figures["smallest_step_mv"] <= figures["step_mv"] <= figures["largest_step_mv"]


def test_missing_code_fails(tmp_path):
    def drop_last(text):
        lines = text.splitlines()
        return "\n".join(line for line in lines if not line.startswith("31\t")) + "\n"
    with pytest.raises(MeasureError, match="32 codes"):
        trim_sweep.measure(sweep_folder(tmp_path, drop_last))


def test_unregulated_code_fails(tmp_path):
    def collapse(text):
        lines = text.splitlines()
        out = []
        for line in lines:
            if line.startswith("20\t"):
                index, code, _ = line.split("\t")[:3]
                line = f"{index}\t{code}\t1.2000000000e+00\t"
            out.append(line)
        return "\n".join(out) + "\n"
    with pytest.raises(MeasureError, match="not regulating"):
        trim_sweep.measure(sweep_folder(tmp_path, collapse))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not written"):
        trim_sweep.measure(str(tmp_path))
