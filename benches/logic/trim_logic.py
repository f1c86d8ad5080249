# Trim logic bench

import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RTL = os.path.join(ROOT, "rtl")
DESIGN = os.path.join(RTL, "trim_control.sv")

# Bench top, and the count that it prints last
BENCHES = (
    ("trim_control_tb", "failures"),
    ("trim_control_reset_tb", "unknown_outputs"),
)


class BenchError(Exception):
    pass


def progress(message):
    print(f"trim_logic: {message}", file=sys.stderr, flush=True)


# Read the one 'NAME = N' line of a bench's output
def read_count(text, name):
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line in the output")
    if len(lines) > 1:
        raise BenchError(f"'{name}' printed {len(lines)} times")
    match = re.fullmatch(rf"\s*{name} = (\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"unreadable line: {lines[0].strip()!r}")
    return int(match.group(1))


# Work in the sign-off's folder, or a fresh one under build/
def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        os.makedirs(folder, exist_ok=True)
        return os.path.abspath(folder)
    build = os.path.join(ROOT, "build")
    os.makedirs(build, exist_ok=True)
    return tempfile.mkdtemp(prefix="trim_logic_", dir=build)


# Find Icarus 13 or later, with the vvp that came with it
def find_icarus():
    iverilog = shutil.which("iverilog")
    if not iverilog:
        raise BenchError("iverilog not found on the path")
    vvp = os.path.join(os.path.dirname(iverilog), "vvp")
    if not os.access(vvp, os.X_OK):
        raise BenchError(f"no vvp beside {iverilog}")
    banner = subprocess.run([iverilog, "-V"], capture_output=True, text=True).stdout
    version = re.search(r"Icarus Verilog version (\d+)\.", banner)
    if not version:
        raise BenchError(f"{iverilog} -V gives no version")
    if int(version.group(1)) < 13:
        raise BenchError(f"{iverilog} is Icarus {version.group(1)}; the benches are kept on Icarus 13")
    progress(f"Icarus {version.group(1)} from {os.path.dirname(iverilog)}")
    return iverilog, vvp


# Run a tool, keep its log, and fail on a non-zero exit
def run(command, log_path, what):
    result = subprocess.run(command, capture_output=True, text=True)
    with open(log_path, "w") as log:
        log.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{what} exited with {result.returncode}; see {log_path}\n" + "\n".join(tail))
    return result.stdout


def simulate(top, name, folder, iverilog, vvp):
    image = os.path.join(folder, f"{top}.vvp")
    # Compile
    progress(f"compile {top}")
    run([iverilog, "-g2012", "-o", image, "-s", top, DESIGN, os.path.join(RTL, f"{top}.sv")],
        os.path.join(folder, f"{top}.compile.log"), f"iverilog on {top}")
    # Simulate and read the count
    progress(f"simulate {top}")
    output = run([vvp, "-n", image], os.path.join(folder, f"{top}.log"), f"vvp on {top}")
    count = read_count(output, name)
    progress(f"{top} done")
    return count


def main():
    try:
        iverilog, vvp = find_icarus()
        folder = work_folder()
        progress(f"working in {folder}")
        counts = {name: simulate(top, name, folder, iverilog, vvp) for top, name in BENCHES}
    except (BenchError, OSError) as error:
        print(f"trim_logic: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
