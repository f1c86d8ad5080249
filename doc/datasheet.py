"""Datasheet plots and tables from one whole sign-off run."""

import argparse
import csv
import json
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.ac import db_at  # noqa: E402
from measure.waveforms import MeasureError, read_table, read_values  # noqa: E402

DOC = os.path.join(ROOT, "doc")
SIGNOFF = os.path.join(ROOT, "signoff")
CONFIGS = ["regulator", "error_amplifier", "pass_device", "output_capacitor", "idle_load", "bias_reference",
           "trim_dac", "ground_regulator"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LOADS = {"full": "10 mA", "light": "0.5 mA"}
MODES = {"fast": "fast", "eco": "eco"}
POINTS = [1e5, 1e6, 1e7]


class DatasheetError(Exception):
    pass


def report(runs, config):
    path = os.path.join(runs, config, "report.json")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}")

    # Check the parts that the tables read
    try:
        items = data["checks"]["spec"]["items"]
        figures = data["figures"]
        if not isinstance(figures, dict):
            raise TypeError
        for item in items:
            if not all(isinstance(item[key], str) for key in ("name", "status", "text")):
                raise TypeError
    except (KeyError, TypeError):
        raise DatasheetError(f"{path}: no spec check with named items, or no figures")
    return data


def pyplot():
    """matplotlib.pyplot on the Agg backend.

    It is imported here, not at the top, so that the tables can be made and
    tested in a venv that has no Matplotlib (make test builds it without).
    """
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (make datasheet installs it)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def spec_rows(config, configs=SIGNOFF):
    """Each row of a configuration, the included (locked) rows first."""
    files = []
    path = os.path.join(configs, f"{config}.toml")
    while path:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        files.insert(0, data.get("spec", []))
        include = data.get("include")
        path = os.path.join(ROOT, include) if include else None
    return {row["name"]: row for rows in files for row in rows}


def source(config, name):
    """Which netlist a row's figure comes from."""
    if name.startswith("model"):
        return "model, fitted from the extracted core"
    if name.startswith("area"):
        return "drawn layout"
    if config == "ground_regulator":
        return "extracted macro"
    if config != "regulator":
        return "extracted layout"
    return "transistors: extracted core"


ITEM = re.compile(r"(?P<value>[-+0-9.e]+)(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) "
                  r"at (?P<where>[^;]+)")


def stretch_records(runs, config, name, figures):
    """Every value of a row that gates nothing, with where it falls.

    The report's figure for the row must be one of them, so that the values
    and the report come from the same run.
    """
    key = f"spec.{name}"
    if key not in figures:
        raise DatasheetError(f"{config}: no figure {key} in the report")
    value = figures[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{config}: figure {key} is not a number: {value!r}")
    found = []
    path = os.path.join(runs, config, "spec", "values.csv")
    with open(path, newline="") as handle:
        records = list(csv.reader(handle))
    for number, fields in enumerate(records[1:], 2):
        try:
            read = float(fields[2])
        except (IndexError, ValueError):
            raise DatasheetError(f"{path}: line {number} is not 'row,where,value,...': "
                                 f"{','.join(fields)}")
        if fields[0] == name:
            found.append((read, fields[1]))
    if not any(close(record, value) for record, _ in found):
        raise DatasheetError(f"{path}: no run of {name} gives {value}")
    return value, found


def close(a, b):
    return abs(a - b) <= 1e-6 * max(1, abs(a), abs(b))


def stretch_cells(row, value, records):
    """Value and where of a row that gates nothing.

    A row with a limit gives the report's figure, its worst value in the
    limit's direction; a row without one gives the range of the run, with
    where each end falls.
    """
    unit = row.get("unit", "")
    if "max" in row or "min" in row:
        where = [place for record, place in records if close(record, value)][-1]
        return f"worst {value:.5g} {unit}".strip(), where
    low = min(records)
    high = max(records)
    if close(low[0], high[0]):
        return f"{low[0]:.5g} {unit}".strip(), low[1]
    return (f"{low[0]:.5g} to {high[0]:.5g} {unit}".strip(),
            f"smallest at {low[1]}; largest at {high[1]}")


def row_line(label, about, limit, value, where, origin):
    return [f"   * - {label}", f"     - {about}", f"     - {limit}", f"     - {value}",
            f"     - {where}", f"     - {origin}"]


def results_table(runs, name, configs=SIGNOFF):
    """The electrical characteristics as an RST list-table."""
    lines = [f".. Generated by doc/datasheet.py from {name}; do not edit.", "",
             f".. list-table:: Electrical characteristics, from {name}", "   :header-rows: 1",
             "   :widths: 16 30 12 12 18 12", "",
             *row_line("Row", "Conditions", "Limit", "Value", "Where", "From")]
    for config in CONFIGS:
        rows = spec_rows(config, configs)
        data = report(runs, config)
        items = {item["name"]: item for item in data["checks"]["spec"]["items"]}
        for row_name, row in rows.items():
            label = row_name if config == "regulator" else f"{config}: {row_name}"
            origin = source(config, row_name)
            item = items.get(row_name)
            if item is None:
                if not row.get("stretch"):
                    raise DatasheetError(f"{config}: the report has no row {row_name}")
                figure, records = stretch_records(runs, config, row_name, data["figures"])
                value, where = stretch_cells(row, figure, records)
                bound = [f"at most {row['max']:g}" if "max" in row else "",
                         f"at least {row['min']:g}" if "min" in row else ""]
                limit = ", ".join(b for b in bound if b) or "reported"
                lines += row_line(label, row.get("about", ""), f"{limit} (stretch)",
                                  value, where, origin)
                continue
            match = ITEM.match(item["text"])
            if match:
                value = f"worst {float(match['value']):.5g} {match['unit'] or ''}".strip()
                limit, where = match["limit"], match["where"]
            elif item["status"] == "pass":
                raise DatasheetError(f"{config}: cannot read row {row_name}: {item['text']}")
            else:
                value, limit, where = "not measured", "", item["text"]
            lines += row_line(label, row.get("about", ""), limit, value, where, origin)
    return "\n".join(lines) + "\n"


def printed(folder, log="post.log", names=()):
    """The figures that a run printed as 'name = number'."""
    return read_values(os.path.join(folder, log), names)


def logged(path, names):
    """Figures printed as 'name = number' among a command's progress lines."""
    with open(path) as handle:
        values = {name: float(value) for name, value in
                  re.findall(r"^(\w+) = (\S+)$", handle.read(), re.M)}
    missing = [name for name in names if name not in values]
    if missing:
        raise DatasheetError(f"{path}: no value for {', '.join(missing)}")
    return values


def figure_of(folder, name, log="post.log"):
    return printed(folder, log, [name])[name]


def runs_of(runs, bench, prefix=""):
    """Run folders of a bench whose names start with prefix."""
    folder = os.path.join(runs, "regulator", "spec", bench)
    if not os.path.isdir(folder):
        raise DatasheetError(f"no run folder {folder}")
    found = sorted(name for name in os.listdir(folder) if name.startswith(prefix))
    if not found:
        raise DatasheetError(f"no run of {bench} starting {prefix!r} in {folder}")
    return [os.path.join(folder, name) for name in found]


def worst_of(runs, bench, name, prefix=""):
    """Largest figure over runs, and its run."""
    values = [(figure_of(folder, name), os.path.basename(folder))
              for folder in runs_of(runs, bench, prefix)]
    return max(values)


def simple_table(title, header, rows, name):
    lines = [f".. Generated by doc/datasheet.py from {name}; do not edit.", "",
             f".. list-table:: {title}, from {name}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def model_table(runs, name):
    """Model against transistors at each corner, from the model bench."""
    rows = []
    for corner in CORNERS:
        values = printed(spec_folder(runs, "model", corner), "command.log")
        try:
            rows.append([corner, f"{values['psr_1meg_db']:.2f}",
                         f"{values['psr_1meg_transistor_db']:.2f}",
                         f"{values['psr_1meg_error_db']:+.2f}",
                         f"{values['psr_10meg_error_db']:+.2f}",
                         f"{values['psr_100k_eco_error_db']:+.2f}",
                         f"{values['psr_dc_error_db']:+.2f} / {values['psr_dc_eco_error_db']:+.2f}",
                         f"{values['psr_1meg_light_error_db']:+.2f} / "
                         f"{values['psr_100k_eco_light_error_db']:+.2f}"])
        except KeyError as missing:
            raise DatasheetError(f"model bench at {corner}: no figure {missing.args[0]}")
    header = ["corner", "model, 1 MHz fast (dB)", "transistors (dB)", "error (dB)",
              "error at 10 MHz", "error at 100 kHz eco", "error at DC, fast / eco",
              "error at 0.5 mA: 1 MHz fast / 100 kHz eco"]
    return simple_table("Model against transistors (extracted core)", header, rows, name)


def current_table(runs, name):
    """Quiescent, ground and shutdown current, and the mismatch spread."""
    rows = []
    for mode, label in ((1, "fast"), (0, "eco")):
        light = figure_of(spec_folder(runs, "iq", f"tt_iload_0.0005_mode_{mode}"), "iq_ua")
        full = figure_of(spec_folder(runs, "iq", f"tt_iload_0.01_mode_{mode}"), "iq_ua")
        rows.append([f"quiescent current, {label} mode, 0.5 mA, tt", f"{light:.1f} uA"])
        rows.append([f"ground current, {label} mode, 10 mA, tt", f"{full:.1f} uA"])
    worst, where = worst_of(runs, "iq", "iq_ua")
    rows.append(["ground current, worst of all corners", f"{worst:.1f} uA ({where})"])
    typical = figure_of(spec_folder(runs, "startup", "tt_iload_0.01_mode_1"), "iq_off_ua")
    worst, where = worst_of(runs, "startup", "iq_off_ua")
    rows.append(["shutdown current, EN low, tt", f"{typical:.2f} uA"])
    rows.append(["shutdown current, worst", f"{worst:.2f} uA ({where})"])
    for mode, label in ((1, "fast"), (0, "eco")):
        errors = np.array([figure_of(folder, "vout_error_mv") for folder in
                           runs_of(runs, "mismatch", f"tt_iload_0.005_mode_{mode}_")])
        rows.append([f"VDD - VSSR - 0.95 V, {len(errors)} mismatch samples, {label}, 5 mA, tt",
                     f"mean {errors.mean():+.2f} mV, sigma {errors.std(ddof=1):.2f} mV"])
    return simple_table("Currents and matching (transistors, extracted core)",
                        ["figure", "value"], rows, name)


def trim_table(runs, name):
    """Trim step and range at each corner, and the trimmed spread at tt."""
    rows = []
    for corner in CORNERS:
        cells = [corner]
        for mode in (1, 0):
            values = printed(spec_folder(runs, "trim_sweep", f"{corner}_iload_0.005_mode_{mode}"),
                             names=["step_mv", "range_up_mv", "range_down_mv", "smallest_step_mv"])
            cells += [f"{values['step_mv']:.3f}",
                      f"-{values['range_down_mv']:.1f} to +{values['range_up_mv']:.1f}",
                      f"{values['smallest_step_mv']:.3f}"]
        rows.append(cells)
    header = ["corner", "step, fast (mV)", "range, fast (mV)", "smallest step, fast (mV)",
              "step, eco (mV)", "range, eco (mV)", "smallest step, eco (mV)"]
    table = simple_table("Output trim, 5 mA load (transistors, extracted core)", header, rows, name)

    # Spread of the 30 mismatch samples before and after the trim search
    rows = []
    for mode, label in ((1, "fast"), (0, "eco")):
        folders = runs_of(runs, "trim_search", f"tt_iload_0.005_mode_{mode}_sample_")
        samples = [logged(os.path.join(folder, "command.log"),
                          ["untrimmed_error_mv", "trimmed_error_mv"]) for folder in folders]
        for key, text in (("untrimmed_error_mv", "untrimmed"), ("trimmed_error_mv", "trimmed")):
            errors = np.array([sample[key] for sample in samples])
            rows.append([f"VDD - VSSR - 0.95 V, {text}, {label} mode, {len(errors)} samples, tt",
                         f"mean {errors.mean():+.2f} mV, 3 sigma {3 * errors.std(ddof=1):.2f} mV"])
    return table + "\n" + simple_table("Trim search (transistors, extracted core)",
                                       ["figure", "value"], rows, name)


def spec_folder(runs, bench, run):
    folder = os.path.join(runs, "regulator", "spec", bench, run)
    if not os.path.isdir(folder):
        raise DatasheetError(f"no run folder {folder}")
    return folder


def psr_plot(runs, name):
    """Model PSR in both modes at both loads, with the transistors' points."""
    colours = {("full", "fast"): "C0", ("light", "fast"): "C1",
               ("full", "eco"): "C2", ("light", "eco"): "C3"}

    # Read every curve before drawing
    curves = []
    for (load, mode), colour in colours.items():
        folder = os.path.join(spec_folder(runs, "model", "tt"), load)
        model_freq, model = read_table(os.path.join(folder, f"model_{mode}", "psr_model.dat"),
                                       "frequency", complex=["out"])
        freq, vectors = read_table(os.path.join(folder, f"transistors_{mode}", "psr.dat"),
                                   "frequency", complex=["out"])
        points = [db_at(freq, vectors["out"], target, "psr.dat") for target in POINTS]
        curves.append((load, mode, colour, model_freq, model["out"], points))

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for load, mode, colour, freq, out, points in curves:
        keep = freq >= 1e3
        axis.semilogx(freq[keep], 20 * np.log10(np.abs(out[keep])), color=colour,
                      label=f"model, {MODES[mode]}, {LOADS[load]}")
        axis.semilogx(POINTS, points, "o", color=colour, markerfacecolor="none")
    axis.semilogx([], [], "ok", markerfacecolor="none", label="transistors (extracted core)")
    axis.axhline(-26, color="grey", linestyle=":", linewidth=1)
    axis.text(1.2e3, -25, "limit at 1 MHz, fast: -26 dB", fontsize=7, color="grey")
    axis.set_xlim(1e3, 1e7)
    axis.set_xlabel("VSS ripple frequency (Hz)")
    axis.set_ylabel("PSR, VDD - VSSR over VSS (dB)")
    axis.set_title(f"PSR at tt, 1.2 V, 27 C; {name}", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    return figure


def transients_plot(runs, name):
    """Load step, start-up and mode change at tt, from the transistors."""
    step_time, step = read_table(os.path.join(spec_folder(runs, "load_step", "tt_mode_1"),
                                              "load_step.dat"), "time", real=["vout", "iload"])
    start_time, start = read_table(
        os.path.join(spec_folder(runs, "startup", "tt_iload_0.01_mode_1"), "startup.dat"),
        "time", real=["vout", "vdd", "en"])
    toggle_time, toggle = read_table(
        os.path.join(spec_folder(runs, "mode_toggle", "tt_iload_0.005"), "mode_toggle.dat"),
        "time", real=["vout", "mode"])

    plt = pyplot()
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.0), dpi=100)
    axes[0].plot(step_time * 1e6, step["vout"], label="VDD - VSSR (V)")
    twin = axes[0].twinx()
    twin.plot(step_time * 1e6, step["iload"] * 1e3, color="C1", linewidth=0.8)
    twin.set_ylabel("load (mA)", color="C1")
    axes[0].set_title("load step, fast mode", fontsize=8)
    axes[1].plot(start_time * 1e6, start["vout"], label="VDD - VSSR")
    axes[1].plot(start_time * 1e6, start["vdd"], linewidth=0.8, label="VDD")
    axes[1].plot(start_time * 1e6, start["en"], linewidth=0.8, label="EN")
    axes[1].legend(fontsize=6)
    axes[1].set_title("start-up, fast mode, 10 mA", fontsize=8)
    axes[2].plot(toggle_time * 1e6, toggle["vout"])
    twin = axes[2].twinx()
    twin.plot(toggle_time * 1e6, toggle["mode"], color="C1", linewidth=0.8)
    twin.set_ylabel("MODE (V)", color="C1")
    axes[2].set_title("mode change, 5 mA", fontsize=8)
    for axis in axes:
        axis.set_xlabel("time (us)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("VDD - VSSR (V)")
    figure.suptitle(f"Transistors at tt, extracted core; {name}", fontsize=8)
    figure.tight_layout()
    return figure


BLOCK_AREAS = [("bias_reference", "bias reference"), ("error_amplifier", "error amplifier"),
               ("pass_device", "pass device"), ("output_capacitor", "output capacitor"),
               ("idle_load", "idle load"), ("trim_dac", "trim DAC"),
               ("ground_regulator", "whole macro, with the hardened trim logic")]
LEF_PIN = re.compile(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", re.MULTILINE | re.DOTALL)
LEF_RECT = re.compile(r"^\s*LAYER (\S+) ;\s*\n\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", re.MULTILINE)


def layout_table(runs, name):
    """Area of every drawn cell, from the sign-off's LVS figures"""
    areas = {}
    for config in CONFIGS:
        for figure, value in report(runs, config)["figures"].items():
            if figure.endswith(".area_um2"):
                areas[figure[:-len(".area_um2")]] = value
    rows = []
    for cell, label in BLOCK_AREAS:
        if cell not in areas:
            raise DatasheetError(f"no area figure for {cell} in {runs}")
        rows.append([label, f"{areas[cell]:,.0f}"])
    return simple_table("Areas of the drawn cells (um2)", ["cell", "area"], rows, name)


def pin_table(lef_path, name):
    """Layer and place of each macro pin, from the LEF abstract"""
    try:
        with open(lef_path) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"{lef_path}: {error}")
    size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.MULTILINE)
    if not size:
        raise DatasheetError(f"{lef_path}: no SIZE")
    rows = []
    for pin, body in LEF_PIN.findall(text):
        rects = LEF_RECT.findall(body)
        if not rects:
            raise DatasheetError(f"{lef_path}: pin {pin} has no LAYER and RECT")
        layer, *corners = rects[0]
        x1, y1, x2, y2 = (float(value) for value in corners)
        use = re.search(r"USE (\w+)", body)
        rows.append([pin, layer, f"({x1:.2f}, {y1:.2f}) to ({x2:.2f}, {y2:.2f})",
                     use.group(1).lower() if use else "signal"])
    if not rows:
        raise DatasheetError(f"{lef_path}: no PIN")
    title = f"Pins of the {float(size[1]):.2f} by {float(size[2]):.2f} um abstract (first shape of each)"
    return simple_table(title, ["pin", "layer", "rectangle (um)", "use"], rows, name)


def write_datasheet(runs, name, out, configs=SIGNOFF):
    """Every table and plot into out, or nothing when any of them fails."""
    tables = {"datasheet_results.rst": results_table(runs, name, configs),
              "datasheet_model.rst": model_table(runs, name),
              "datasheet_currents.rst": current_table(runs, name),
              "datasheet_trim.rst": trim_table(runs, name)}
    figures = {"datasheet_psr.png": psr_plot(runs, name),
               "datasheet_transients.png": transients_plot(runs, name)}
    tables["datasheet_layout.rst"] = layout_table(runs, name)
    tables["datasheet_pins.rst"] = pin_table(os.path.join(runs, "..", "lef", "ground_regulator.lef"), name)

    # Write only once everything has been read and drawn
    os.makedirs(out, exist_ok=True)
    plt = pyplot()
    for file_name, figure in figures.items():
        path = os.path.join(out, file_name)
        figure.savefig(path)
        plt.close(figure)
        print(f"wrote {os.path.relpath(path)}")
    for file_name, text in tables.items():
        path = os.path.join(out, file_name)
        with open(path, "w") as handle:
            handle.write(text)
        print(f"wrote {os.path.relpath(path)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff"))
    parser.add_argument("--name", required=True, help="the run, as the outputs name it")
    parser.add_argument("--out", default=DOC, help="folder for the tables and plots")
    args = parser.parse_args(argv)
    if not args.name.strip():
        print("datasheet: give the run's name (RUN_NAME)", file=sys.stderr)
        return 1
    try:
        write_datasheet(args.runs, args.name, args.out)
    except (DatasheetError, MeasureError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
