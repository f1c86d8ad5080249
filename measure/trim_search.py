"""Trim search: one mismatch sample at code 0, then at the code that it calls for.

With TRIM_CODES naming a JSON file of codes by mode and seed, the sample is
held at its recorded code instead, for the drift of trimmed parts over the
corners (make trim-drift).
"""

import json
import os
import re
import sys

from measure.waveforms import MeasureError, read_values, report_command
from model.bench import prepare, simulate

DECK = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "trim_search.sp")
NAMES = ["untrimmed", "step", "chosen", "trimmed"]


def parameter(name, default):
    """A row's condition, which the sign-off passes as SIGNOFF_<NAME>."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    try:
        return float(value) if value is not None else default
    except ValueError:
        raise MeasureError(f"SIGNOFF_{name.upper()}={value!r} is not a number")


HOLD_CONTROL = """.control
op
let trimmed = v(vdd) - v(vssr) - 0.95
print trimmed > trim_search.txt
.endc
"""


def recorded_code(path, mode):
    """The code that the search at tt found for this run's mode and seed."""
    seed = os.environ.get("SIGNOFF_SEED")
    if not seed:
        raise MeasureError("TRIM_CODES is set, but SIGNOFF_SEED is not: a held code needs a sample")
    try:
        with open(path) as handle:
            codes = json.load(handle)
        return float(codes[f"{mode:g}"][seed])
    except (OSError, ValueError) as error:
        raise MeasureError(f"TRIM_CODES {path}: {error}")
    except KeyError:
        raise MeasureError(f"TRIM_CODES {path} has no code for mode {mode:g}, seed {seed}")


def hold(folder, header, netlist, params):
    """VDD - VSSR of the sample at its recorded code."""
    params["code"] = recorded_code(os.environ["TRIM_CODES"], params["mode"])
    print(f"trim hold: code {params['code']:g}", flush=True)
    deck = prepare(DECK, os.path.join(folder, "trim_hold"), header, netlist, params,
                   with_top=True)
    with open(deck) as handle:
        text = handle.read()
    text = re.sub(r"^\.control\n.*?^\.endc\n", HOLD_CONTROL, text, flags=re.S | re.M)
    with open(deck, "w") as handle:
        handle.write(text)
    simulate(deck)
    values = read_values(os.path.join(os.path.dirname(deck), "trim_search.txt"), ["trimmed"])
    return {"code": params["code"], "trimmed_error_mv": values["trimmed"] * 1e3}


def search(folder, header, netlist):
    params = {"mode": parameter("mode", 1), "iload": parameter("iload", 5e-3)}
    print(f"trim search: mode {params['mode']:g}, load {params['iload'] * 1e3:g} mA", flush=True)
    if os.environ.get("TRIM_CODES"):
        return hold(folder, header, netlist, params)
    deck = prepare(DECK, os.path.join(folder, "trim_search"), header, netlist, params,
                   with_top=True)
    simulate(deck)
    values = read_values(os.path.join(os.path.dirname(deck), "trim_search.txt"), NAMES)
    if values["step"] <= 0:
        raise MeasureError(f"the trim step came out as {values['step'] * 1e3:.4g} mV, "
                           f"so the DAC does not raise VDD - VSSR with the code")
    return {
        "untrimmed_error_mv": values["untrimmed"] * 1e3,
        "step_mv": values["step"] * 1e3,
        "code": values["chosen"],
        "trimmed_error_mv": values["trimmed"] * 1e3,
    }


if __name__ == "__main__":
    sys.exit(report_command("trim search", search))
