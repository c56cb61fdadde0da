#!/usr/bin/env python3
"""Write the datasheet's tables and figures from the spec folder of a sign-off run.

Several folders may be given (one `signoff sim` folder a bench while
developing); they are read as one run. Nothing is written unless every input
is there, so a run that lacks a bench fails rather than leaving a stale table.
"""

import argparse
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import startup  # noqa: E402

GENERATOR = "doc/datasheet.py"
CODES = list(range(8))
FIGURE_SIZE = (5.6, 3.4)
DPI = 110
STATIC_FIGURES = ["lo_core_layout.png", "lo_bias_layout.png", "lo_buffer_layout.png", "lo_core_schematic.png",
                  "lo_bias_schematic.png", "lo_buffer_schematic.png"]
BASIS = {"model": "model", "coil": "coil model"}


class DatasheetError(Exception):
    pass


def read_config(path):
    """Corners, rows and drawn cells of a signoff configuration and the files it includes."""
    corners, specs, drawn, cells = [], [], [], []

    def load(current):
        try:
            config = tomllib.loads(current.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{current}: {error}") from error
        include = config.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            load(ROOT / name)
        corners.extend(config.get("corner", []))
        specs.extend(config.get("spec", []))
        drawn.extend(cell["name"] for cell in config.get("cell", []) if "layout" in cell)
        cells.extend(config.get("library", {}).get("cells", []))

    load(path)
    if not corners or not specs:
        raise DatasheetError(f"{path}: no corners or no rows")
    return corners, specs, drawn, cells


class Run:
    """The spec folders of one run, read as one."""

    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]
        self.values = []
        self.table = {}
        for folder in self.folders:
            for name in ("table.md", "values.csv"):
                if not (folder / name).is_file():
                    raise DatasheetError(f"{folder / name} is missing; give the spec folder of a signoff run")
            with open(folder / "values.csv", newline="") as handle:
                reader = csv.DictReader(handle)
                if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                    raise DatasheetError(f"{folder / 'values.csv'}: no row, where and value columns")
                for entry in reader:
                    try:
                        entry["value"] = float(entry["value"])
                    except ValueError as error:
                        raise DatasheetError(f"{folder / 'values.csv'}: {error}") from error
                    self.values.append(entry)
            self.table.update(read_table(folder / "table.md"))

    def describe(self, name=None):
        names = name or ", ".join(str(folder) for folder in self.folders)
        reports = [folder.parent / "report.json" for folder in self.folders]
        found = [report for report in reports if report.is_file()]
        if len(found) == 1 and len(self.folders) == 1:
            report = json.loads(found[0].read_text())
            return f"{names} (signoff {report.get('version', '?')}, verdict {report.get('verdict', '?')})"
        return names

    def rows(self, name):
        return [entry for entry in self.values if entry["row"] == name]

    def runs(self, bench):
        """Folders of one bench's runs, by folder name."""
        found = {}
        for folder in self.folders:
            if (folder / bench).is_dir():
                for run in sorted((folder / bench).iterdir()):
                    if run.is_dir():
                        found.setdefault(run.name, run)
        if not found:
            raise DatasheetError(f"the run has no {bench} bench ({self.describe()})")
        return found

    def file(self, bench, folder, name):
        runs = self.runs(bench)
        if folder not in runs:
            raise DatasheetError(f"the run has no {bench} run {folder} (it has {', '.join(runs)})")
        path = runs[folder] / name
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        return path


def read_table(path):
    """Rows of a spec table.md, by their description."""
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")

    def cells(line):
        return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip("|"))]

    header = cells(lines[0])
    for column in ("Row", "Limit", "Status"):
        if column not in header:
            raise DatasheetError(f"{path}: no {column} column")
    return {row["Row"]: row for row in (dict(zip(header, cells(line))) for line in lines[2:])}


def printed(path, name):
    """A figure that a bench printed as 'name = number' in its log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
    if not found:
        raise DatasheetError(f"{path}: {name} is not printed")
    try:
        return float(found[-1])
    except ValueError as error:
        raise DatasheetError(f"{path}: {name}: {error}") from error


def read_json(path, keys):
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    missing = [key for key in keys if key not in data]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return data


def number(value):
    return math.nan if value is None else float(value)


def formatted(value):
    if not math.isfinite(value):
        return "not finite"
    if value == int(value) and abs(value) < 1000:
        return str(int(value))
    return f"{value:.4g}"


def corner_of(where, names):
    token = where.split()[0] if where.split() else ""
    return token if token in names else None


def folder_of(where):
    return where.replace(" ", "_").replace("=", "_")


def stamp(figure, run):
    text = textwrap.fill(f"generated by {GENERATOR} from {run}", 150)
    figure.text(0.995, 0.005, text, ha="right", va="bottom", fontsize=5, color="0.45")


def save(figure, path, run):
    figure.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))
    stamp(figure, run)
    figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR,
                                            "Description": f"generated by {GENERATOR} from {run}"})
    plt.close(figure)


class Datasheet:
    def __init__(self, run, config, output, name=None):
        self.run = run
        self.output = output
        self.config = config
        self.corners, self.specs, self.drawn, self.cells = read_config(config)
        self.corner_names = [corner["name"] for corner in self.corners]
        self.spec = {spec["name"]: spec for spec in self.specs}
        self.label = run.describe(name)

    def view(self):
        def listed(cells):
            return " and ".join(cells) if len(cells) < 3 else f"{', '.join(cells[:-1])} and {cells[-1]}"

        schematic = [cell for cell in self.cells if cell not in self.drawn]
        parts = []
        if self.drawn:
            parts.append(f"{listed(self.drawn)} from {'its extracted layout' if len(self.drawn) == 1 else 'their extracted layouts'}")
        if schematic:
            parts.append(f"{listed(schematic)} from {'its schematic' if len(schematic) == 1 else 'their schematics'}")
        return ", ".join(parts)

    def transistors(self):
        return f"transistors, {', '.join(self.drawn)} extracted" if self.drawn else "transistors, schematics"

    # results by corner
    def results(self):
        table = []
        for spec in self.specs:
            entries = self.run.rows(spec["name"])
            if not entries:
                raise DatasheetError(f"the run has no value for row {spec['name']}")
            about = spec.get("about", spec["name"])
            if about not in self.run.table:
                raise DatasheetError(f"the run's table.md has no row '{about}'")
            by_corner = {}
            for entry in entries:
                by_corner.setdefault(corner_of(entry["where"], self.corner_names), []).append(entry["value"])
            cells = []
            for name in self.corner_names + [None]:
                values = by_corner.get(name)
                if not values:
                    cells.append("")
                elif "max" in spec and "min" not in spec:
                    cells.append(formatted(max(values)))
                elif "min" in spec and "max" not in spec:
                    cells.append(formatted(min(values)))
                elif min(values) == max(values):
                    cells.append(formatted(values[0]))
                else:
                    cells.append(f"{formatted(min(values))} to {formatted(max(values))}")
            if cells[-1]:
                cells[0] = "; ".join(cell for cell in (cells[0], f"{cells[-1]} (no corner)") if cell)
            bench = spec["figure"].split(".")[0]
            row = self.run.table[about]
            table.append([about, BASIS.get(bench, self.transistors()), row["Limit"], row.get("Unit", spec.get("unit", ""))]
                         + cells[:-1] + [row["Status"]])
        return table

    def interface(self):
        runs = self.run.runs("bias")
        pins, awake = [], []
        for name in self.corner_names:
            if name not in runs:
                raise DatasheetError(f"the run has no bias run at {name}")
            log = self.run.file("bias", name, "run.log")
            pins.append(printed(log, "iref_pin_v"))
            awake.append(printed(log, "bias_wake_ns"))
        settle = {}
        for entry in self.run.rows("freq_settle"):
            corner = corner_of(entry["where"], self.corner_names)
            settle[corner] = max(settle.get(corner, -math.inf), entry["value"])
        missing = [name for name in self.corner_names if name not in settle]
        if missing:
            raise DatasheetError(f"the run has no freq_settle value at {', '.join(missing)}")
        return pins, awake, [settle[name] for name in self.corner_names]

    # figures
    def tune(self):
        frequencies = {}
        for name in self.corner_names:
            log = self.run.file("tune", name, "run.log")
            values = [printed(log, f"f{code}_ghz") for code in CODES]
            frequencies[name] = [value if value > 0 else math.nan for value in values]
        return frequencies

    def frequency(self, models, tune):
        figure, axes = plt.subplots(figsize=FIGURE_SIZE, layout="constrained")
        band = self.spec.get("band_centre", {})
        if "min" in band and "max" in band:
            axes.axhspan(band["min"], band["max"], color="0.9", label="band")
        for index, name in enumerate(self.corner_names):
            transistor = tune[name]
            color = f"C{index}"
            axes.plot(CODES, transistor, "o-", color=color, label=f"{name}, transistors")
            axes.plot(models[name]["codes"], [number(value) for value in models[name]["f_model_ghz"]], "x--",
                      color=color, label=f"{name}, model")
        axes.set_xlabel("bank code")
        axes.set_ylabel("frequency (GHz)")
        axes.set_xticks(CODES)
        axes.grid(True, color="0.85")
        axes.legend(fontsize=6, ncol=2)
        save(figure, self.output / "datasheet_frequency.png", self.label)

    def worst_startup(self):
        entries = [entry for entry in self.run.rows("startup")
                   if corner_of(entry["where"], self.corner_names)]
        if not entries:
            raise DatasheetError("the run has no startup value at a corner")
        return max(entries, key=lambda entry: entry["value"])

    def wake(self, worst):
        path = self.run.file("wake", folder_of(worst["where"]), "wake.dat")
        try:
            time, wave = startup.read_wrdata(path, startup.COLUMNS)
        except startup.WaveformError as error:
            raise DatasheetError(str(error)) from error
        supply = float(wave["en"][-1])
        enable = startup.crossing(time, wave["en"], supply / 2, rising=True)
        if enable is None:
            raise DatasheetError(f"{path}: enable has no 50% point")
        envelope_time, envelope = startup.peak_envelope(time, wave["out"])
        final = startup.final_amplitude(envelope_time, envelope, time[-1])
        if final is None:
            raise DatasheetError(f"{path}: the output has not settled")
        return time, wave["out"], enable, envelope_time, envelope, final

    def startup(self, models, worst, wake):
        time, out, enable, envelope_time, envelope, final = wake
        corner = corner_of(worst["where"], self.corner_names)
        model = models[corner]
        shown = max(60.0, 2.5 * worst["value"])
        figure, (left, right) = plt.subplots(1, 2, figsize=(FIGURE_SIZE[0] * 1.5, FIGURE_SIZE[1]),
                                             layout="constrained")
        inside = (time - enable) * 1e9 <= shown
        left.plot((time[inside] - enable) * 1e9, out[inside], lw=0.5, color="C0", label="LOP - LON")
        left.plot((envelope_time - enable) * 1e9, envelope, color="C1", label="peak envelope")
        left.axhline(0.9 * final, color="0.4", ls=":", lw=0.8, label="90% of final")
        left.axvline(worst["value"], color="C3", ls="--", lw=0.8, label=f"start-up {worst['value']:.3g} ns")
        left.set_xlim(0, shown)
        left.set_xlabel("time from enable (ns)")
        left.set_ylabel("output (V)")
        left.set_title(f"wake bench, {worst['where']} (transistors)", fontsize=8)
        left.legend(fontsize=6, loc="lower right")

        wave_time = np.asarray(model["transistor_wave"]["time_ns"], dtype=float)
        tank = np.asarray(model["transistor_wave"]["tank_v"], dtype=float)
        envelope_time = np.asarray(model["envelope"]["time_ns"], dtype=float)
        modelled = np.asarray(model["envelope"]["model_v"], dtype=float)
        right.plot(wave_time, tank, lw=0.5, color="C0", label="tank, transistors")
        right.plot(envelope_time, modelled, color="C1", label="envelope, model")
        right.set_xlim(0, shown)
        right.set_xlabel("time from enable (ns)")
        right.set_ylabel("tank (V)")
        right.set_title(f"model bench, {corner}, code {model['envelope']['code']}", fontsize=8)
        right.legend(fontsize=6, loc="lower right")
        save(figure, self.output / "datasheet_startup.png", self.label)
        return corner

    def phase_noise(self, models):
        figure, axes = plt.subplots(figsize=FIGURE_SIZE, layout="constrained")
        for index, name in enumerate(self.corner_names):
            model = models[name]
            offset = np.asarray(model["pn_offset_hz"], dtype=float)
            noise = np.array([number(value) for value in model["pn_dbc"]])
            axes.semilogx(offset, noise, color=f"C{index}", label=f"{name}, code {model['pn_code']}")
            if model.get("pn_tail_dbc"):
                tail = np.array([number(value) for value in model["pn_tail_dbc"]])
                axes.semilogx(offset, tail, color=f"C{index}", ls="--", lw=0.8)
        for name, style in (("phase_noise", "o"), ("phase_noise_stretch", "^")):
            if "max" in self.spec.get(name, {}):
                axes.plot(1e6, self.spec[name]["max"], style, color="k", mfc="none",
                          label=f"{'stretch ' if 'stretch' in name else ''}limit at 1 MHz")
        axes.set_xlabel("offset (Hz)")
        axes.set_ylabel("phase noise (dBc/Hz)")
        axes.set_title("phase-noise estimate from .noise (model)", fontsize=8)
        axes.grid(True, which="both", color="0.88")
        axes.legend(fontsize=6)
        save(figure, self.output / "datasheet_phase_noise.png", self.label)

    def coil_data(self):
        runs = self.run.runs("coil")
        found = [run / "coil.json" for run in runs.values() if (run / "coil.json").is_file()]
        if not found:
            raise DatasheetError("the coil bench left no coil.json")

        # signoff runs a no_corners command at every corner, and each run must agree
        coil = read_json(found[0], ["freq_hz", "q_reduced", "q_s11"])
        for other in found[1:]:
            if read_json(other, ["freq_hz", "q_reduced", "q_s11"]) != coil:
                raise DatasheetError(f"{other} differs from {found[0]}")
        frequency = np.asarray(coil["freq_hz"], dtype=float) / 1e9
        reduced = np.asarray(coil["q_reduced"], dtype=float)
        measured = np.asarray(coil["q_s11"], dtype=float)
        if len(frequency) < 2 or not len(frequency) == len(reduced) == len(measured):
            raise DatasheetError(f"{found[0]}: freq_hz, q_reduced and q_s11 differ in length or are empty")
        return frequency, reduced, measured

    def coil(self, coil):
        frequency, reduced, measured = coil
        figure, axes = plt.subplots(figsize=FIGURE_SIZE, layout="constrained")
        axes.plot(frequency, reduced, color="C0", label="reduced Rp, Cp form")
        axes.plot(frequency, measured, "--", color="C1", label="Im Z / Re Z from S11")
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel("coil Q")
        axes.set_title("coil Q two ways (coil model)", fontsize=8)
        axes.grid(True, color="0.88")
        axes.legend(fontsize=7)
        save(figure, self.output / "datasheet_coil_q.png", self.label)

    def models(self):
        keys = ["corner", "codes", "f_model_ghz", "pn_code", "pn_offset_hz", "pn_dbc", "envelope",
                "transistor_wave"]
        runs = self.run.runs("model")
        models = {}
        for name in self.corner_names:
            if name not in runs:
                raise DatasheetError(f"the run has no model run at {name}")
            models[name] = read_json(self.run.file("model", name, "model.json"), keys)
            model = models[name]
            if model["corner"] != name:
                raise DatasheetError(f"model.json of {name} names corner {model['corner']}")
            if len(model["codes"]) != len(model["f_model_ghz"]):
                raise DatasheetError(f"model.json of {name}: codes and f_model_ghz differ in length")
            noise = [number(value) for value in model["pn_dbc"]]
            if len(noise) != len(model["pn_offset_hz"]) or not np.any(np.isfinite(noise)):
                raise DatasheetError(f"model.json of {name}: no phase-noise curve")
            if len(model["envelope"].get("time_ns", [])) < 2 or len(model["transistor_wave"].get("time_ns", [])) < 2:
                raise DatasheetError(f"model.json of {name}: no envelope or no transistor wave")
        return models

    def write(self):
        for name in STATIC_FIGURES:
            if not (self.output / name).is_file():
                raise DatasheetError(f"{self.output / name} is missing (make plot, make schematic-plots)")
        results = self.results()
        pins, awake, settle = self.interface()
        models = self.models()
        tune = self.tune()
        worst = self.worst_startup()
        wake = self.wake(worst)
        coil = self.coil_data()

        self.frequency(models, tune)
        startup_corner = self.startup(models, worst, wake)
        self.phase_noise(models)
        self.coil(coil)
        (self.output / "datasheet_results.rst").write_text(
            self.text(results, pins, awake, settle, worst, startup_corner, models))
        (self.output / "datasheet_conditions.rst").write_text(self.conditions())

    def conditions(self):
        rows = []
        for corner in self.corners:
            passives = corner.get("res", "typical")
            rows.append([corner["name"], corner.get("process", ""), f"{corner['vdd']:g} V",
                         f"{corner['temp']:g} C", "typical" if passives == "typical" else f"res and cap {passives}"])
        source = self.config.resolve().relative_to(ROOT) if self.config.resolve().is_relative_to(ROOT) else self.config
        return "\n".join([f".. generated by {GENERATOR} from {source} and the files it includes", ""]
                         + list_table(["Corner", "Process", "VDD", "Temperature", "Passives"], rows))

    def text(self, results, pins, awake, settle, worst, startup_corner, models):
        lowest = min(range(len(pins)), key=lambda index: pins[index])
        lines = [f".. generated by {GENERATOR} from {self.label}", "",
                 f"Every figure in this section comes from {self.label}, with {self.view()}. "
                 "Rows on the model or the coil model say so in the Basis column.", "",
                 "Results by corner", "~~~~~~~~~~~~~~~~~", "",
                 "Each cell holds the worst value at that corner over the row's codes and samples.", ""]
        lines += list_table(["Row", "Basis", "Limit", "Unit"] + self.corner_names + ["Status"], results)
        lines += ["", "Interface figures", "~~~~~~~~~~~~~~~~~", "",
                  f"The IREF pin voltage and the bias wake-up are taken from the bias bench at each corner, "
                  f"with {self.view()}. "
                  f"The reference sink must hold 100 uA with the pin as low as {pins[lowest]:.3g} V "
                  f"({self.corner_names[lowest]}). The bias wake-up runs from EN at 50% to the current into "
                  "lo_core's ITAIL pin within 10% of its final value. "
                  "The frequency settling is the freq_settle row, the worst over codes 0 and 7. "
                  "The start-up and bias wake-up figures are taken with the testbench's ideal 100 uA "
                  "reference on through sleep, which pulls the opened IREF pin below VSS. A reference "
                  "that is off in sleep, or one that cannot pull the pin below VSS, gives a slower bias "
                  "wake-up and a longer start-up.", ""]
        lines += list_table(["Figure", "Unit"] + self.corner_names,
                            [["IREF pin voltage, 100 uA sunk", "V"] + [f"{value:.3g}" for value in pins],
                             ["bias wake-up after enable", "ns"] + [f"{value:.3g}" for value in awake],
                             ["frequency settling after enable", "ns"] + [f"{value:.3g}" for value in settle]])
        pn_codes = sorted({models[name]["pn_code"] for name in self.corner_names})
        limits = self.spec.get("band_centre", {})
        band = (f"the band_centre row's {limits['min']:g} to {limits['max']:g} GHz"
                if "min" in limits and "max" in limits else "not shaded, as the configuration has no band_centre row")
        lines += ["", "Curves", "~~~~~~", "",
                  *figure("datasheet_frequency.png", "Frequency against bank code at each corner. Solid: "
                          f"the tune bench (transistors, {self.view()}). Dashed: the Python model. "
                          f"A code that does not oscillate is left out. The shaded band is {band}. "
                          f"Run: {self.label}."),
                  *figure("datasheet_startup.png", f"Start-up at the worst corner of the startup row, "
                          f"{worst['where']}. Left: the wake bench's output and its peak envelope "
                          f"(transistors, {self.view()}). Right: the model bench at {startup_corner}, "
                          "the whole-circuit tank voltage (transistors) against the model's envelope. "
                          f"Run: {self.label}."),
                  *figure("datasheet_phase_noise.png", "Phase noise against offset at each corner, at the "
                          f"worst code ({', '.join(str(code) for code in pn_codes)}). Solid: the whole estimate. Dashed: "
                          "its tail term, the tail current's noise through the frequency pushing. This is an "
                          "estimate from .noise through Leeson's formula (model), because ngspice has no periodic "
                          f"noise analysis. Run: {self.label}."),
                  *figure("datasheet_coil_q.png", "The coil's Q from the reduced Rp, Cp form and from an "
                          f"ngspice S11 sweep through scikit-rf (coil model, no corners). Run: {self.label}.")]
        return "\n".join(lines) + "\n"


def list_table(header, rows):
    """An RST list-table, its cells escaped so that a bar or a star in a row's text stays text."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            cell = re.sub(r"([|*`\\])", r"\\\1", str(cell))
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell}".rstrip())
    return lines


def figure(name, caption):
    return [f".. figure:: {name}", f"   :alt: {name[:-4].replace('_', ' ')}", "", f"   {caption}", ""]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="*", default=["build/signoff/lo/spec"],
                        help="spec folders of the run (default: build/signoff/lo/spec)")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/lo.toml")
    parser.add_argument("--output", type=Path, default=ROOT / "doc")
    parser.add_argument("--name", help="how the captions name the run, in place of its folder")
    args = parser.parse_args(argv)
    try:
        Datasheet(Run(args.runs), args.config, args.output, args.name).write()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
