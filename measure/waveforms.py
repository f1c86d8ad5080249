"""Waveform files and time-domain measurements."""

import math
import os
import re
import sys

import numpy as np

VOUT_MIN = 0.935
VOUT_MAX = 0.965
REGULATION = (VOUT_MIN, VOUT_MAX)
SETTLE_BAND = 0.010
RIPPLE_LIMIT = 0.002

# Share of a current swing at which an edge is taken to start
EDGE_START = 0.01


class MeasureError(Exception):
    """The run does not give the figure, so nothing may be printed for it."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def report(bench, measure):
    """Print the figures of one bench, or one error line and exit with 1."""
    try:
        figures = measure(run_folder())
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"measure.{bench}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def report_command(label, work):
    """Run a command bench's work on the sign-off's folder, header and netlist.

    Prints the figures, or one error line, and returns the exit status.
    """
    try:
        folder, header, netlist = [os.path.abspath(os.environ[name]) for name in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    except KeyError as missing:
        print(f"{label}: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        figures = work(folder, header, netlist)
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def _columns(header, file_name):
    # Pair a name written twice side by side into one complex vector
    groups = {}
    index = 0
    while index < len(header):
        name = header[index]
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        if name in groups:
            raise MeasureError(
                f"{file_name}: vector {name} appears in more than one place "
                f"(the deck must set wr_singlescale)")
        groups[name] = (index, width)
        index += width
    return groups


def read_table(path, scale, real=(), complex=()):
    """Read a wrdata file with named columns.

    Returns the scale and a dict of the requested vectors, real ones as
    float arrays and complex ones as complex arrays.
    """
    file_name = os.path.basename(path)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{file_name} not found in {os.path.dirname(path)}")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{file_name} cannot be read ({error})")

    # Split the header from the rows
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    if not numbered:
        raise MeasureError(f"{file_name} is empty")
    header = numbered[0][1]
    rows = numbered[1:]
    if header[0] != scale:
        raise MeasureError(f"{file_name}: first column is {header[0]}, expected {scale}")
    groups = _columns(header, file_name)
    if groups[scale][1] != 1:
        raise MeasureError(f"{file_name}: {scale} takes two columns (set wr_singlescale)")

    # Parse every row
    if len(rows) < 2:
        raise MeasureError(f"{file_name}: fewer than two data rows")
    data = np.empty((len(rows), len(header)))
    for position, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise MeasureError(
                f"{file_name}: line {number} has {len(fields)} numbers, "
                f"the header names {len(header)} columns")
        for column, text in enumerate(fields):
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{file_name}: line {number}: '{text}' is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{file_name}: line {number}: {header[column]} is {text}")
            data[position, column] = value

    # Check the scale
    abscissa = data[:, 0]
    steps = np.diff(abscissa)
    backward = np.nonzero(steps < 0 if scale == "time" else steps <= 0)[0]
    if len(backward):
        number = rows[backward[0] + 1][0]
        raise MeasureError(f"{file_name}: {scale} does not increase at line {number}")

    # Keep the last of repeated time points
    # wrdata prints nine digits, so two steps a fraction of a picosecond apart
    # late in a run can print as the same time.
    if scale == "time":
        keep = np.append(steps > 0, True)
        data = data[keep]
        abscissa = data[:, 0]

    # Pick the requested vectors
    vectors = {}
    for name, want_complex in [(name, False) for name in real] + [(name, True) for name in complex]:
        if name not in groups:
            raise MeasureError(f"{file_name}: no vector {name}")
        index, width = groups[name]
        if want_complex and width != 2:
            raise MeasureError(f"{file_name}: {name} is real, expected a complex vector")
        if not want_complex and width != 1:
            raise MeasureError(f"{file_name}: {name} is complex, expected a real vector")
        if want_complex:
            vectors[name] = data[:, index] + 1j * data[:, index + 1]
        else:
            vectors[name] = data[:, index]
    return abscissa, vectors


def read_values(path, names):
    """Values printed as 'name = number' by an ngspice print command.

    Every line must be of that form, and every name in names must be there.
    """
    file_name = os.path.basename(path)
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{file_name} not found in {os.path.dirname(path)}")
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{file_name}: line {number} is not 'name = value': {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{file_name}: line {number}: '{match.group(2)}' is not a number")
        if not math.isfinite(value):
            raise MeasureError(f"{file_name}: line {number}: {match.group(1)} is {match.group(2)}")
        values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{file_name}: no value for {', '.join(missing)}")
    return values


def write_table(path, scale, abscissa, vectors):
    """Write vectors in the wrdata layout, complex ones as two columns."""
    names = [scale]
    columns = [np.asarray(abscissa, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write("".join(f" {value:.8e}" for value in row) + "\n")


def segment(t, y, start, stop):
    """Samples of y from start to stop, with both ends interpolated."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(
            f"window {start * 1e6:.4g} to {stop * 1e6:.4g} us lies outside the run "
            f"({t[0] * 1e6:.4g} to {t[-1] * 1e6:.4g} us)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return times, values


def mean(t, y, start, stop):
    """Time-weighted mean of y from start to stop."""
    times, values = segment(t, y, start, stop)
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (stop - start))


def peak_to_peak(t, y, start, stop):
    times, values = segment(t, y, start, stop)
    return float(values.max() - values.min())


def last_part(t, fraction):
    """Window covering the last fraction of the run."""
    return t[-1] - fraction * (t[-1] - t[0]), t[-1]


def crossings(t, y, level):
    """Times where y crosses level, each with +1 when rising and -1 when falling."""
    above = y >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - y[index]) / (y[index + 1] - y[index])
        time = t[index] + fraction * (t[index + 1] - t[index])
        found.append((float(time), 1 if above[index + 1] else -1))
    return found


def midpoint(y):
    return (float(np.min(y)) + float(np.max(y))) / 2


def edge_start(t, y, middle, low, high, direction, signal):
    """Time where y last left its old level before crossing middle."""
    swing = high - low
    level = low + EDGE_START * swing if direction > 0 else high - EDGE_START * swing
    before = [time for time, sense in crossings(t, y, level)
              if sense == direction and time <= middle]
    if not before:
        raise MeasureError(f"{signal} is not at its old level before an edge")
    return before[-1]


def level_before(t, vout, start, span, file_name, label):
    """Mean of vout over span before start, which must be a regulated level."""
    if start - span < t[0]:
        raise MeasureError(
            f"{file_name}: the {label} starts {(start - t[0]) * 1e6:.3g} us into the run, "
            f"less than the {span * 1e6:g} us needed for the reference")
    level = mean(t, vout, start - span, start)
    if not VOUT_MIN <= level <= VOUT_MAX:
        raise MeasureError(
            f"{file_name}: vout is {level:.4f} V before the {label}, outside "
            f"{VOUT_MIN} to {VOUT_MAX} V, so the regulator is not regulating")
    return level


def distance_from(t, vout, reference, start, stop):
    """Largest distance of vout from reference between start and stop, in mV."""
    _, values = segment(t, vout, start, stop)
    return float(np.max(np.abs(values - reference)) * 1e3)


def read_operating_point(path, names, window=REGULATION):
    """Values of a bench's operating point, which must regulate (output_v within window)."""
    point = read_values(path, names)
    low, high = window
    if not low <= point["output_v"] <= high:
        raise MeasureError(
            f"{os.path.basename(path)}: VDD - VSSR is {point['output_v']:.4f} V, outside "
            f"{low:.4g} to {high:.4g} V, so the regulator is not at its operating point")
    return point


def two_edge_starts(t, y, signal, order):
    """Start times of a step of y and of its step back, in the order given.

    order is (-1, 1) for falling then rising, (1, -1) for rising then falling.
    """
    low, high = float(np.min(y)), float(np.max(y))
    first, second = one_edge_each(crossings(t, y, midpoint(y)), signal, order)
    return (edge_start(t, y, first, low, high, order[0], signal),
            edge_start(t, y, second, low, high, order[1], signal))


def one_edge_each(found, signal, order):
    """Check that found holds exactly one edge of each direction, in order.

    order is (-1, 1) for falling then rising, (1, -1) for rising then falling.
    Returns the two edge times.
    """
    words = {1: "rising", -1: "falling"}
    for direction in (1, -1):
        count = sum(1 for _, sense in found if sense == direction)
        if count != 1:
            raise MeasureError(
                f"{signal} has {count} {words[direction]} edges, expected exactly one")
    if tuple(sense for _, sense in found) != order:
        raise MeasureError(
            f"{signal} goes {words[found[0][1]]} first, expected "
            f"{words[order[0]]} then {words[order[1]]}")
    return found[0][0], found[1][0]


def final_level(t, vout, event, stop, label):
    """Level of vout over the last tenth of the segment, which must be regulated."""
    final = mean(t, vout, stop - 0.1 * (stop - event), stop)
    if not VOUT_MIN <= final <= VOUT_MAX:
        raise MeasureError(
            f"{label}: vout ends at {final:.4f} V, outside {VOUT_MIN} to {VOUT_MAX} V, "
            f"so the regulator did not settle at its output level")
    return final


def peak_deviation(t, vout, event, stop, label):
    """Largest excursion of vout above and below its final level, in mV."""
    final = final_level(t, vout, event, stop, label)
    _, values = segment(t, vout, event, stop)
    above = max(float(values.max()) - final, 0.0)
    below = max(final - float(values.min()), 0.0)
    return above * 1e3, below * 1e3


def band_entry(times, error, band):
    """Index of the last sample outside the band, and when error enters it for good.

    Returns (None, times[0]) when error never leaves the band, and (last, None)
    when it is still outside at the last sample.
    """
    outside = np.nonzero(np.abs(error) > band)[0]
    if not len(outside):
        return None, float(times[0])
    last = outside[-1]
    if last == len(times) - 1:
        return last, None
    edge = band if error[last] > 0 else -band
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    return last, float(times[last] + fraction * (times[last + 1] - times[last]))


def ramp_and_enable(t, vdd, en, file_name, ramp_end_fraction=0.999):
    """End of the VDD ramp, then EN falling and EN rising after it."""
    peak = float(np.max(vdd))
    if peak <= 0:
        raise MeasureError(f"{file_name}: vdd never rises above 0 V (largest {peak:.3g} V)")
    ramp_end = next((time for time, sense in crossings(t, vdd, ramp_end_fraction * peak)
                     if sense > 0), None)
    if ramp_end is None:
        raise MeasureError(f"{file_name}: vdd does not ramp up from below its final level")

    after = t >= ramp_end
    found = [(time, sense) for time, sense in crossings(t, en, midpoint(en[after]))
             if time >= ramp_end]
    en_fall, en_rise = one_edge_each(found, f"{file_name}: en after the VDD ramp", (-1, 1))
    return ramp_end, en_fall, en_rise


def settling_time(t, vout, event, stop, label):
    """Settling of vout after event, in us, within the segment up to stop."""
    final = final_level(t, vout, event, stop, label)
    times, values = segment(t, vout, event, stop)
    error = values - final
    last, instant = band_entry(times, error, SETTLE_BAND)
    if instant is None:
        raise MeasureError(
            f"{label}: vout is still {abs(error[last]) * 1e3:.1f} mV from its final "
            f"value at the end of the segment")
    return (instant - event) * 1e6
