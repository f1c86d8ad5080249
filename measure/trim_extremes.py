"""Binding rows at the extreme trim codes."""

import os
import sys

from measure import iq, loop, psr
from measure.waveforms import REGULATION, MeasureError, report_command
from model.bench import prepare, simulate_all

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

CODES = (-16, 0, 15)
FULL_LOAD = 0.01
LIGHT_LOAD = 0.0005
WORKERS = 2

# Go from plain Newton straight to source stepping. At ff_cold both gmin
# methods run their whole count of steps and fail on many of these decks
# before source stepping converges, which made that corner about three times
# slower; the figures agree within 0.005 dB and 0.005 deg either way.
OPTIONS = "gminsteps=0"

# Widen the regulation check in the code's direction by 2 mV a code. The
# extreme codes move the output past the untrimmed window by design, and the
# largest step, at ff_hot in eco mode, is about 1.5 mV.
TRIM_SPAN = 2e-3


def progress(message):
    print(f"trim_extremes: {message}", file=sys.stderr, flush=True)


def window(code):
    """Regulation window of the output at a trim code."""
    low, high = REGULATION
    return low + min(code, 0) * TRIM_SPAN, high + max(code, 0) * TRIM_SPAN


def decks(mode, iload):
    """Decks that the binding rows ask for at one mode and load.

    psr_1mhz_fast and psr_10mhz_fast hold fast mode at 10 mA, psr_100khz_eco
    eco mode at every load, phase_margin both modes at 0.5 and 10 mA, iq_fast
    and iq_eco 0.5 mA.
    """
    names = []
    if mode == 0 or iload == FULL_LOAD:
        names.append("psr")
    if iload in (LIGHT_LOAD, FULL_LOAD):
        names.append("loop")
    if iload == LIGHT_LOAD:
        names.append("iq")
    if not names:
        raise MeasureError(f"no binding row holds mode {mode:g} at {iload * 1e3:g} mA")
    return names


def measure_deck(name, folder, code):
    """Figures of one deck's run, checked against the code's window."""
    if name == "psr":
        return psr.measure(folder, window=window(code))
    if name == "loop":
        return loop.measure(folder, window=window(code))
    return iq.measure(folder, window=window(code))


def largest_move(values):
    """Largest distance of the extreme codes' values from code 0's."""
    return max(abs(values[code] - values[0]) for code in CODES if code != 0)


def moves(mode, results):
    """The printed figures from {deck: {code: figures}}."""
    figures = {}
    if "psr" in results:
        table = results["psr"]
        if mode == 1:
            figures["psr_1mhz_move_db"] = largest_move(
                {code: table[code]["psr_1meg_db"] for code in CODES})
            figures["psr_10mhz_move_db"] = largest_move(
                {code: table[code]["psr_10meg_db"] for code in CODES})
        else:
            figures["psr_100khz_move_db"] = largest_move(
                {code: table[code]["psr_100k_db"] for code in CODES})
    if "loop" in results:
        figures["phase_margin_move_deg"] = largest_move(
            {code: results["loop"][code]["phase_margin_deg"] for code in CODES})
    if "iq" in results:
        currents = {code: results["iq"][code]["iq_ua"] for code in CODES}
        if currents[0] <= 0:
            raise MeasureError(f"iq at code 0 is {currents[0]:.4g} uA, not above zero")
        figures["iq_move_pct"] = 100 * largest_move(currents) / currents[0]
    return figures


def at_value(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set; the rows give {name} in 'at'")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_{name.upper()} is '{text}', not a number")


def measure(folder, header, netlist):
    mode, iload = at_value("mode"), at_value("iload")
    if mode not in (0, 1):
        raise MeasureError(f"mode is {mode:g}, expected 0 or 1")
    names = decks(mode, iload)

    # Write every deck at every code
    runs = {}
    for name in names:
        for code in CODES:
            run = os.path.join(folder, f"{name}_{code:+d}")
            runs[(name, code)] = prepare(os.path.join(BENCHES, f"{name}.sp"), run, header,
                                         netlist, {"mode": mode, "iload": iload, "code": code},
                                         with_top=name == "psr", options=OPTIONS)

    # Run them two at a time
    progress(f"mode {mode:g}, {iload * 1e3:g} mA: {', '.join(names)} at codes "
             f"{', '.join(f'{code:+d}' for code in CODES)}")
    simulate_all(list(runs.values()), workers=WORKERS)

    # Measure each run, then the moves from code 0
    results = {}
    for (name, code), path in runs.items():
        figures = measure_deck(name, os.path.dirname(path), code)
        results.setdefault(name, {})[code] = figures
        progress(f"{name} at code {code:+d}: "
                 + ", ".join(f"{key} {value:.5g}" for key, value in figures.items()))
    return moves(mode, results)


def main():
    return report_command("trim_extremes", measure)


if __name__ == "__main__":
    sys.exit(main())
