# Trim control flow run

import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CONFIG = os.path.join(ROOT, "flow", "trim_control", "config.mk")
PLATFORM = "ihp-sg13g2"
DESIGN = "trim_control"
SLOW = "slow"
FAST = "fast"


class FlowError(Exception):
    pass


def progress(message):
    print(f"trim_flow: {message}", file=sys.stderr, flush=True)


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} not found")
    with open(path) as handle:
        return handle.read()


# Body of one '=== / TITLE / ---' section of the flow's metrics report
def section(report, title):
    pattern = rf"^=+\n{re.escape(title)}\n-+\n(.*?)(?=^=+\n|\Z)"
    match = re.search(pattern, report, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError(f"no section '{title}' in the report")
    return match.group(1)


# Corner and slack of each path in a report_checks section
def path_slacks(body):
    paths = []
    for block in re.split(r"^Startpoint:", body, flags=re.MULTILINE)[1:]:
        corner = re.search(r"^Corner: (\S+)\s*$", block, re.MULTILINE)
        slack = re.search(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", block, re.MULTILINE)
        if not corner or not slack:
            raise FlowError("a path in the report has no corner or no slack")
        paths.append((corner.group(1), float(slack.group(1))))
    if not paths:
        raise FlowError("the report section holds no path")
    return paths


# Worst slack of a report_checks section at one corner
def corner_slack(report, title, corner):
    # Fail where a group's worst path lies at the other corner: the report then
    # hides this corner's worst path of that group
    paths = path_slacks(section(report, title))
    others = sorted({name for name, _ in paths if name != corner})
    if others:
        raise FlowError(f"'{title}' has its worst path at corner {', '.join(others)}, "
                        f"so the report does not give the {corner} corner's")
    return min(slack for _, slack in paths)


# Worst setup slack at the slow corner, checked against report_worst_slack
def worst_setup(report):
    setup = corner_slack(report, "finish report_checks -path_delay max", SLOW)
    line = section(report, "finish report_worst_slack").strip()
    match = re.fullmatch(r"worst slack max (-?\d+(?:\.\d+)?)", line)
    if not match:
        raise FlowError(f"unreadable worst slack: {line!r}")
    if abs(float(match.group(1)) - setup) > 0.005:
        raise FlowError(f"worst slack {match.group(1)} ns differs from the worst path's {setup:.2f} ns")
    return setup


def worst_hold(report):
    return corner_slack(report, "finish report_checks -path_delay min", FAST)


# Violations in the router's DRC report, checked against the log's last count
def route_violations(drc_report, route_log):
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("no 'Number of violations' line in the route log")
    if int(counts[-1]) != listed:
        raise FlowError(f"the route log counts {counts[-1]} violations, its DRC report lists {listed}")
    return listed


# Work in the sign-off's folder, or a fresh one under build/
def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        os.makedirs(folder, exist_ok=True)
        return os.path.abspath(folder)
    build = os.path.join(ROOT, "build")
    os.makedirs(build, exist_ok=True)
    return tempfile.mkdtemp(prefix="trim_flow_", dir=build)


# Run the flow to its final report, one stage a line on stderr
def run_flow(flow_home, work_home, log_path):
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}", "finish"]
    start = time.monotonic()
    with open(log_path, "w") as log:
        log.write(" ".join(command) + "\n")
        flow = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in flow.stdout:
            log.write(line)
            stage = re.match(r"Running \S+, stage (\S+)", line)
            if stage:
                progress(f"stage {stage.group(1)}")
        status = flow.wait()
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"flow took {wall:.0f} s of wall time and {usage.ru_utime + usage.ru_stime:.0f} s of CPU")
    if status != 0:
        raise FlowError(f"the flow exited with {status}; see {log_path}")


def main():
    try:
        # Find the flow
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
            raise FlowError("FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder")
        if not shutil.which("make"):
            raise FlowError("make not found on the path")
        folder = work_folder()
        work_home = os.path.join(folder, "orfs")

        # Start from an empty work folder, so that no earlier run's report is read
        shutil.rmtree(work_home, ignore_errors=True)
        os.makedirs(work_home)
        progress(f"running the flow in {work_home}")
        run_flow(flow_home, work_home, os.path.join(folder, "flow.log"))

        # Read the final reports
        reports = os.path.join(work_home, "reports", PLATFORM, DESIGN, "base")
        logs = os.path.join(work_home, "logs", PLATFORM, DESIGN, "base")
        finish = read_text(os.path.join(reports, "6_finish.rpt"))
        figures = {
            "route_violations": route_violations(read_text(os.path.join(reports, "5_route_drc.rpt")),
                                                 read_text(os.path.join(logs, "5_2_route.log"))),
            "setup_slack_ns": worst_setup(finish),
            "hold_slack_ns": worst_hold(finish),
        }
    except (FlowError, OSError) as error:
        print(f"trim_flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.2f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
