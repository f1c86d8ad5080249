"""Tests of the trim logic and trim flow bench scripts."""

import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BENCHES = os.path.join(ROOT, "benches", "logic")


def load(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(BENCHES, f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim_logic = load("trim_logic")
trim_flow = load("trim_flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run_script(name, env, cwd=ROOT):
    result = subprocess.run([sys.executable, os.path.join(cwd, "benches", "logic", f"{name}.py")],
                            capture_output=True, text=True, env=env, cwd=cwd)
    print(result.stdout)
    print(result.stderr)
    return result


# Counts printed by the benches

def test_count_is_read():
    assert trim_logic.read_count(case("trim_tb_output.log"), "failures") == 3


@pytest.mark.parametrize("name, message", [
    ("trim_tb_missing.log", "no 'failures = N' line"),
    ("trim_tb_garbled.log", "unreadable line"),
    ("trim_tb_twice.log", "printed 2 times"),
])
def test_bad_count_fails(name, message):
    with pytest.raises(trim_logic.BenchError, match=message):
        trim_logic.read_count(case(name), "failures")


def test_fractional_count_fails():
    with pytest.raises(trim_logic.BenchError, match="unreadable line"):
        trim_logic.read_count(case("trim_reset_fraction.log"), "unknown_outputs")


# Slack and violations from the flow's reports

def test_slacks_are_read():
    report = case("trim_finish.rpt")
    assert trim_flow.worst_setup(report) == pytest.approx(6.42)
    assert trim_flow.worst_hold(report) == pytest.approx(0.18)


def test_negative_slacks_are_read():
    report = case("trim_finish_violated.rpt")
    assert trim_flow.worst_setup(report) == pytest.approx(-1.30)
    assert trim_flow.worst_hold(report) == pytest.approx(-0.07)


def test_setup_path_at_the_fast_corner_fails():
    with pytest.raises(trim_flow.FlowError, match="at corner fast"):
        trim_flow.worst_setup(case("trim_finish_setup_at_fast.rpt"))


def test_missing_hold_section_fails():
    with pytest.raises(trim_flow.FlowError, match="no section 'finish report_checks -path_delay min'"):
        trim_flow.worst_hold(case("trim_finish_no_hold.rpt"))


def test_worst_slack_that_disagrees_fails():
    with pytest.raises(trim_flow.FlowError, match="differs from the worst path"):
        trim_flow.worst_setup(case("trim_finish_other_worst.rpt"))


def test_path_without_slack_fails():
    report = case("trim_finish.rpt").replace("0.18   slack (MET)", "0.18   slack")
    with pytest.raises(trim_flow.FlowError, match="no corner or no slack"):
        trim_flow.worst_hold(report)


def test_empty_section_fails():
    with pytest.raises(trim_flow.FlowError, match="holds no path"):
        trim_flow.worst_hold(case("trim_finish_empty_hold.rpt"))


def test_route_violations_are_counted():
    assert trim_flow.route_violations(case("trim_route_drc.rpt"), case("trim_route.log")) == 2
    assert trim_flow.route_violations("", case("trim_route_clean.log")) == 0


def test_route_counts_that_disagree_fail():
    with pytest.raises(trim_flow.FlowError, match="counts 0 violations"):
        trim_flow.route_violations(case("trim_route_drc.rpt"), case("trim_route_clean.log"))


def test_route_log_without_count_fails():
    with pytest.raises(trim_flow.FlowError, match="no 'Number of violations'"):
        trim_flow.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(trim_flow.FlowError, match="not found"):
        trim_flow.read_text(str(tmp_path / "6_finish.rpt"))


# Whole scripts

def test_logic_bench_without_icarus_fails(tmp_path):
    (tmp_path / "bin").mkdir()
    env = dict(os.environ, PATH=str(tmp_path / "bin"), SIGNOFF_DIR=str(tmp_path / "run"))
    result = run_script("trim_logic", env)
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr
    assert "failures" not in result.stdout


def test_logic_bench_on_old_icarus_fails(tmp_path):
    # Stand in for Icarus 12 with two scripts that only print its banner
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in ("iverilog", "vvp"):
        (folder / tool).write_text("#!/bin/sh\necho 'Icarus Verilog version 12.0 (stable) ()'\n")
        (folder / tool).chmod(0o755)
    env = dict(os.environ, PATH=str(folder), SIGNOFF_DIR=str(tmp_path / "run"))
    result = run_script("trim_logic", env)
    assert result.returncode != 0
    assert "Icarus 12" in result.stderr
    assert "failures" not in result.stdout


def test_flow_without_flow_home_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = run_script("trim_flow", env)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert "slack" not in result.stdout


@pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus is not installed")
def test_logic_bench_passes_and_catches_the_planted_fault(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "clean"))
    result = run_script("trim_logic", env)
    assert result.returncode == 0
    assert result.stdout.split("\n")[:2] == ["failures = 0", "unknown_outputs = 0"]

    # Plant the fault in a copy
    copy = tmp_path / "copy"
    for folder in ("rtl", "benches/logic", "tests/faults"):
        shutil.copytree(os.path.join(ROOT, folder), copy / folder)
    subprocess.run(["patch", "-p1", "--batch", "-i", "tests/faults/trim_shadow_every_edge.patch"],
                   cwd=copy, check=True)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "fault"))
    result = run_script("trim_logic", env, cwd=str(copy))
    assert result.returncode == 0
    assert trim_logic.read_count(result.stdout, "failures") > 0
