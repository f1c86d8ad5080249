"""Drawn output capacitor against its schematic."""

import math
import os
import sys

import numpy as np

from measure.waveforms import MeasureError, read_table, report_command
from model.bench import simulate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuit", "output_capacitor.spice")

# Largest spread of C over the sweep, in %, before the admittance counts as not a capacitor
FLATNESS_PCT = 1.0

DECK = """* Output capacitor admittance, {view}
.include {header}
.include {netlist}

* VDD plate held, VSSR plate driven
vdd vdd 0 0
vc vssr 0 0 ac 1
xdut vssr vdd output_capacitor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 10k 10meg
let plate = -i(vc)
wrdata {view}.dat plate
.endc
.end
"""


def run_view(folder, view, header, netlist):
    """Write and run the AC deck of one view of the capacitor in folder."""
    path = os.path.join(folder, f"{view}.sp")
    with open(path, "w") as handle:
        handle.write(DECK.format(view=view, header=header, netlist=netlist))
    print(f"output_capacitor: running {view} ({netlist})", file=sys.stderr, flush=True)
    simulate(path)


def capacitance(folder, view):
    """Capacitance in F from the VSSR plate's admittance, which must be a capacitor's."""
    name = f"{view}.dat"
    freq, vectors = read_table(os.path.join(folder, name), "frequency", complex=["plate"])
    omega = 2 * math.pi * freq
    susceptance = vectors["plate"].imag
    fitted = float(np.dot(omega, susceptance) / np.dot(omega, omega))
    if not fitted > 0:
        raise MeasureError(f"{name}: the capacitance came out as {fitted:.4g} F, not above zero")

    # Check that C holds over the sweep
    spread = 100 * np.max(np.abs(susceptance / omega / fitted - 1))
    if spread > FLATNESS_PCT:
        raise MeasureError(f"{name}: the capacitance moves by {spread:.2f} % over the sweep, "
                           f"more than {FLATNESS_PCT:g} %")
    return fitted


def measure(folder):
    extracted = capacitance(folder, "extracted")
    schematic = capacitance(folder, "schematic")
    return {
        "extracted_pf": extracted * 1e12,
        "schematic_pf": schematic * 1e12,
        "cap_error_pct": 100 * (extracted / schematic - 1),
    }


def run_and_measure(folder, header, netlist):
    run_view(folder, "extracted", header, netlist)
    run_view(folder, "schematic", header, SCHEMATIC)
    return measure(folder)


def main():
    return report_command("measure.output_capacitor", run_and_measure)


if __name__ == "__main__":
    sys.exit(main())
