import csv
import glob
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)
import plots  # noqa: E402
from measure.bench import vco_transfer  # noqa: E402
from measure.edges import MeasureError  # noqa: E402
from model.run import HOLD_PAUSE_START  # noqa: E402

USAGE = "usage: python3 doc/datasheet.py [BUILD] [--model FOLDER]"
SHEET = os.path.join(HERE, "datasheet.md")
CONFIGS = ("gavel_hold", "cp", "vco", "slicer", "envelope")
DRAWN = CONFIGS[1:]
LIMITS = "signoff/gavel_hold.limits.toml"
MODEL_BENCH = "model"
CELL_NAMES = {"cp": "pump", "vco": "VCO", "slicer": "slicer", "envelope": "envelope detector"}
LAYOUT_TITLES = {"cp": "Charge pump", "vco": "VCO core", "slicer": "Slicer", "envelope": "Envelope detector"}
DASH = "–"


class SheetError(RuntimeError):
    """An input that the datasheet needs and cannot read."""


# RUNS AND THEIR SOURCES

class Run:
    """One output folder of `signoff`, with the work tree that holds it and that tree's commit."""

    def __init__(self, folder, kind):
        self.folder = os.path.abspath(folder)
        if not os.path.isdir(self.folder):
            raise SheetError(f"{folder}: no such run folder")
        self.kind = kind
        self.tree = git(self.folder, "rev-parse", "--show-toplevel")
        self.commit = git(self.tree, "rev-parse", "--short", "HEAD")
        self.dirty = bool(git(self.tree, "status", "--porcelain", "--untracked-files=no"))
        self.name = os.path.relpath(self.folder, self.tree)

    def path(self, *parts):
        return os.path.join(self.folder, *parts)

    def shown(self, path):
        return os.path.relpath(path, self.tree)

    def source(self, name):
        return os.path.join(self.tree, name)

    def described(self):
        changes = ", with uncommitted changes" if self.dirty else ""
        return f"{self.kind} in {self.name} at commit {self.commit}{changes}"


def git(folder, *arguments):
    result = subprocess.run(["git", "-C", folder, *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise SheetError(f"{folder}: git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def need_file(path):
    if not os.path.isfile(path):
        raise SheetError(f"{path}: missing")
    return path


def load_config(tree, name):
    """A sign-off configuration with its include merged in, lists of tables concatenated."""
    with open(need_file(os.path.join(tree, name)), "rb") as handle:
        data = tomllib.load(handle)
    include = data.pop("include", None)
    if include is None:
        return data
    merged = load_config(tree, include)
    for key, value in data.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        else:
            merged[key] = value
    return merged


def checked_input(run, report, name):
    """A source file of the run, held to the hash that its report recorded."""
    path = need_file(run.source(name))
    recorded = report["inputs"].get(name)
    if recorded is None:
        raise SheetError(f"{run.name}: the report records no hash of {name}")
    if hashlib.sha256(open(path, "rb").read()).hexdigest() != recorded:
        raise SheetError(f"{path}: changed since the run")
    return open(path).read()


def read_values(path):
    rows = {}
    with open(need_file(path), newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise SheetError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise SheetError(f"{path}: row {line['row']} at {line['where']}: {line['value']!r}") from None
            rows.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    return rows


def echoed(log_path, name):
    """The value of a `name = value` line that a deck echoed into its run.log."""
    text = open(need_file(log_path)).read()
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if len(found) != 1:
        raise SheetError(f"{log_path}: {len(found)} lines of {name}, one expected")
    return float(found[0])


def cells_of(folder):
    """(IP cells, extracted IP cells) of a run folder, from its cells.spice."""
    names, extracted = [], []
    for line in open(need_file(os.path.join(folder, "cells.spice"))).read().splitlines()[1:]:
        if not line.startswith("* "):
            continue
        name = line[2:].split(",")[0].strip()
        if name.startswith("sg13g2_"):
            continue
        names.append(name)
        if "extracted" in line:
            extracted.append(name)
    return tuple(names), tuple(extracted)


def netlist_label(folder):
    names, extracted = cells_of(folder)
    if not names:
        return "bench circuit only, no IP cell"
    if set(extracted) == set(names):
        return "extracted"
    if not extracted:
        return "schematic"
    drawn = [CELL_NAMES.get(name, name) for name in extracted]
    drawn = drawn[0] if len(drawn) == 1 else ", ".join(drawn[:-1]) + " and " + drawn[-1]
    return f"schematic, with the {drawn} extracted"


def folder_of(where):
    """The run folder name that signoff gives a `where` of values.csv."""
    corner, _, rest = where.partition(" ")
    words = [corner]
    for item in rest.replace(",", "").split():
        if "=" in item:
            words += item.split("=")
    sample = re.search(r"sample (\d+)", where)
    if sample:
        words += ["sample", sample.group(1)]
    return "_".join(words)


# ROWS

class Row:
    def __init__(self, spec, kind, values, bench_folder, complete=True):
        self.config = None
        self.name = spec["name"]
        self.spec = spec
        self.kind = kind
        self.values = values
        self.bench = spec["figure"].split(".")[0]
        self.folder = bench_folder
        self.complete = complete


def corner_of(where):
    return where.split()[0].rstrip(",")


def expected_corners(spec, corners):
    return spec.get("corners", corners)


def collect_rows(run, config, kinds, values_path, corners, model=None):
    """Rows of one configuration, each with its values, checked against values.csv.

    model, while given, is (run, values.csv path) of a separate run that
    supplies the model bench's rows; it may cover fewer corners.
    """
    values = read_values(values_path)
    model_values = read_values(model[1]) if model else None
    specs = config.get("spec", [])
    stray = sorted(set(values) - {spec["name"] for spec in specs})
    if stray:
        raise SheetError(f"{values_path}: rows {', '.join(stray)} are not in the configuration")
    rows = []
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        source, path, found = run, values_path, values
        if model and bench == MODEL_BENCH:
            if spec["name"] in values:
                raise SheetError(f"{values_path}: row {spec['name']} is there too; give --model only "
                                 "while the sign-off run has no model bench")
            source, path, found = model[0], model[1], model_values
        if spec["name"] not in found:
            raise SheetError(f"{path}: no values of row {spec['name']}")
        present = {corner_of(where) for where, *_ in found[spec["name"]]}
        missing = [corner for corner in expected_corners(spec, corners) if corner not in present]
        if missing and source is run:
            raise SheetError(f"{path}: row {spec['name']} has no value at {', '.join(missing)}")
        folder = os.path.join(os.path.dirname(path), bench)
        rows.append(Row(spec, kinds.get(spec["name"], "budget"), found[spec["name"]], folder,
                        complete=not missing))
    return rows


def row_source(row):
    if row.bench == MODEL_BENCH:
        return "model"
    labels = set()
    for where, _, _, netlist in row.values:
        folder = os.path.join(row.folder, folder_of(where))
        folders = [folder] if os.path.isdir(folder) else sorted(glob.glob(folder + "_sample_*"))
        if not folders:
            raise SheetError(f"{folder}: missing, the run folder of row {row.name} at {where}")
        for folder in folders:
            label = netlist_label(folder)
            if netlist == "layout" and label != "extracted":
                raise SheetError(f"{folder}: values.csv says layout, cells.spice says {label}")
            labels.add(label)
    if len(labels) != 1:
        raise SheetError(f"row {row.name}: its runs differ in netlist: {sorted(labels)}")
    return labels.pop()


def decimals(numbers):
    if all(float(number).is_integer() for number in numbers):
        return 0
    largest = max(abs(number) for number in numbers)
    if largest == 0:
        return 1
    return int(min(4, max(0, 3 - math.floor(math.log10(largest)))))


def shown(number, places):
    text = f"{number:.{places}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        raise SheetError(f"row {spec['name']}: no limit")
    return text + (" (stretch)" if spec.get("stretch") else "")


def meets(row):
    low, high = row.spec.get("min"), row.spec.get("max")
    numbers = [value for _, value, *_ in row.values]
    return all((low is None or value >= low) and (high is None or value <= high) for value in numbers)


def statistics(row, corners, typical):
    """Min, typ and max cells of a row's table line."""
    numbers = [value for _, value, *_ in row.values]
    places = decimals(numbers)
    judged = expected_corners(row.spec, corners)
    if not row.complete:
        at_typical = [value for where, value, *_ in row.values if corner_of(where) == typical]
        typ = " / ".join(shown(value, places) for value in at_typical) or "not run"
        return [shown(min(numbers), places), typ, shown(max(numbers), places)]
    if judged == [typical]:
        at_typical = [value for _, value, *_ in row.values]
        return [DASH, " / ".join(shown(value, places) for value in at_typical), DASH]
    if len(judged) == 1:
        low = shown(min(numbers), places) if "min" in row.spec else DASH
        high = shown(max(numbers), places) if "max" in row.spec else DASH
        return [low, DASH, high]
    at_typical = [(where, value) for where, value, *_ in row.values if corner_of(where) == typical]
    if any("sample" in where for where, _ in at_typical):
        typ = shown(float(np.mean([value for _, value in at_typical])), places)
    else:
        typ = " / ".join(shown(value, places) for _, value in at_typical)
    return [shown(min(numbers), places), typ, shown(max(numbers), places)]


def characteristics_table(rows, corners, typical):
    lines = ["| Row | Description | Min | Typ | Max | Unit | Limit | Met | Source |",
             "|---|---|---|---|---|---|---|---|---|"]
    heading = None
    for row in rows:
        group = {"spec": "Specification", "budget": "Project budgets, signoff/gavel_hold.toml"}.get(
            row.kind, f"Drawn block alone, signoff/{row.config}.toml")
        if group != heading:
            lines.append(f"| **{group}** | | | | | | | | |")
            heading = group
        judged = expected_corners(row.spec, corners)
        about = row.spec["about"]
        temperatures = row.spec.get("at", {}).get("temp")
        if temperatures:
            about += f" ({', '.join(judged)} at {' and '.join(f'{t:g}' for t in temperatures)} C)"
        elif judged != corners:
            about += f" ({', '.join(judged)} only)"
        units = {unit for _, _, unit, _ in row.values}
        if len(units) != 1:
            raise SheetError(f"row {row.name}: units {sorted(units)}")
        low, typ, high = statistics(row, corners, typical)
        partial = "" if row.complete else f", run at {', '.join(sorted({corner_of(w) for w, *_ in row.values}))} only"
        lines.append(f"| `{row.name}` | {about} | {low} | {typ} | {high} | {units.pop()} | "
                     f"{limit_text(row.spec)} | {'yes' if meets(row) else 'no'} | {row_source(row)}{partial} |")
    return "\n".join(lines)


# DESIGN AND CONDITIONS

def readme_parts(run):
    text = open(need_file(run.source("README.md"))).read()
    body = text.split("\n## ", 1)[0]
    paragraphs = [block.strip() for block in body.split("\n\n")
                  if block.strip() and not block.lstrip().startswith(("#", "```"))]
    if len(paragraphs) < 2:
        raise SheetError("README.md: fewer than two paragraphs before its first section")
    ports = re.search(r"^## Ports\n(.*?)(?=^## )", text, re.M | re.S)
    if not ports:
        raise SheetError("README.md: no Ports section")
    table = "\n".join(line for line in ports.group(1).splitlines() if line.startswith("|"))
    if not table:
        raise SheetError("README.md: the Ports section has no table")
    trim = re.search(r"mid code (\d+)", table)
    if not trim:
        raise SheetError("README.md: the Ports table gives no mid trim code")
    return paragraphs[:2], table, trim.group(1)


def conditions_table(run, report, config, trim_code):
    corners = config["corner"]
    typical = corners[0]
    coil = checked_input(run, report, "benches/coil.inc")
    top = checked_input(run, report, "benches/top.inc")
    params = dict(re.findall(r"(\w+)=([-+0-9.eE]+)\b", " ".join(
        line for line in coil.splitlines() if line.startswith(".param"))))
    if "fc" not in params or "qcoil" not in params:
        raise SheetError("benches/coil.inc: no fc or qcoil parameter")
    bias = re.search(r"^Ibias\s.*PWL\(.*\s([0-9.]+)u\)\s*$", top, re.M)
    if not bias:
        raise SheetError("benches/top.inc: no Ibias source")

    amplitudes, temperatures = set(), {corner["temp"] for corner in corners}
    for spec in config["spec"]:
        amplitudes.update(spec.get("at", {}).get("amp", []))
        temperatures.update(spec.get("at", {}).get("temp", []))
    if not amplitudes:
        raise SheetError("no row is judged at a carrier amplitude")

    def over(key, values, unit, note=""):
        typ = typical[key] if key in typical else typical["params"][key]
        return f"| {key.upper()} | {min(values):g} | {typ:g} | {max(values):g} | {unit} | {note} |"

    lines = ["| Condition | Min | Typ | Max | Unit | Notes |", "|---|---|---|---|---|---|",
             over("vdd", [corner["vdd"] for corner in corners], "V", "core supply"),
             over("vddh", [corner["params"]["vddh"] for corner in corners], "V", "carrier interface supply"),
             f"| Temperature | {min(temperatures):g} | {typical['temp']:g} | {max(temperatures):g} | C | |",
             f"| Carrier amplitude | {min(amplitudes):g} | {DASH} | {max(amplitudes):g} | V peak | "
             f"from a Q {float(params['qcoil']):g} coil tuned to {float(params['fc']) / 1e6:g} MHz |",
             f"| IBIAS | {DASH} | {float(bias.group(1)):g} | {DASH} | uA | sunk from a current source tied to VDD |",
             f"| TRIM2 TRIM1 TRIM0 | {DASH} | {trim_code} | {DASH} | | static, mid code |"]
    return "\n".join(lines)


# FIGURES

def worst_where(row):
    where, *_ = max(row.values, key=lambda item: item[1])
    return where


def hold_record(model_folder):
    """Folder, edges and HOLD span of the model's long hold run under the ff_hot model folder."""
    if not os.path.isdir(model_folder):
        raise SheetError(f"{model_folder}: missing, the model bench's ff_hot run folder")
    found, records = [], []
    for folder, _, files in os.walk(model_folder):
        if "clk.txt" not in files:
            continue
        records.append(os.path.relpath(folder, model_folder))
        hold = np.loadtxt(need_file(os.path.join(folder, "hold.txt")), ndmin=2).reshape(-1, 2)
        rises = hold[(hold[:, 1] == 1) & (hold[:, 0] > 0), 0]
        if rises.size:
            found.append((folder, hold, rises[0]))
    if not found:
        raise SheetError(f"{model_folder}: no model record with a pause, clk.txt and hold.txt with HOLD "
                         f"asserting after the start; records without one: {', '.join(records) or 'none'}")
    if len(found) > 1:
        raise SheetError(f"{model_folder}: several model records with a pause: "
                         f"{', '.join(folder for folder, *_ in found)}")
    folder, hold, start = found[0]
    edges = np.loadtxt(os.path.join(folder, "clk.txt"), ndmin=1)
    falls = hold[(hold[:, 1] == 0) & (hold[:, 0] > start), 0]
    end = falls[0] if falls.size else edges[-1]
    return folder, edges, start, end


def tuning_curve(log_path):
    """(ctrl V, f MHz) of rows 0 to 11 of the vco bench's table, the transfer at mid trim."""
    try:
        table = vco_transfer(open(need_file(log_path)).read())
    except MeasureError as error:
        raise SheetError(f"{log_path}: {error}") from error
    return table * [1, 1e-6]


def vco_folders(spec_folder, corners):
    """(label, folder) of the vco bench: each corner, and each other temperature of a corner."""
    found = []
    for corner in corners:
        folder = os.path.join(spec_folder, "vco", corner["name"])
        if not os.path.isdir(folder):
            raise SheetError(f"{folder}: missing")
        found.append((corner["name"], folder))
        for name in sorted(os.listdir(os.path.join(spec_folder, "vco"))):
            match = re.fullmatch(rf"{corner['name']}_temp_(-?[0-9.]+)", name)
            if match and float(match.group(1)) != corner["temp"]:
                found.append((f"{corner['name']} {match.group(1)} C", os.path.join(spec_folder, "vco", name)))
    return found


def samples_of(spec_folder, corner, count):
    """Assert and release levels of the envelope bench's mismatch samples at one corner."""
    folder = os.path.join(spec_folder, "envelope")
    names = [name for name in os.listdir(folder) if re.fullmatch(rf"{corner}_sample_\d+", name)]
    if len(names) != count:
        raise SheetError(f"{folder}: {len(names)} samples at {corner}, {count} expected")
    logs = [os.path.join(folder, name, "run.log") for name in names]
    return (np.array([echoed(log, "assert_v") for log in logs]),
            np.array([echoed(log, "release_v") for log in logs]))


def row_named(rows, name):
    for row in rows:
        if row.name == name and row.kind != "block":
            return row
    raise SheetError(f"no row {name} in the whole-circuit configuration")


def caption(run, text, folders, netlist):
    where = " and ".join(run.shown(folder) for folder in folders)
    return f"{text}. From {where} ({netlist})."


def single_label(folders):
    labels = {netlist_label(folder) for folder in folders}
    if len(labels) != 1:
        raise SheetError(f"runs differ in netlist: {sorted(labels)}")
    return labels.pop()


def figures(run, model_run, rows, corners, corner_names, out):
    """Draws the plots into out and returns the markdown of the plots section."""
    spec = run.path("gavel_hold", "spec")
    parts = []

    lock_folder = os.path.join(spec, "pause", folder_of(worst_where(row_named(rows, "lock_time"))))
    plots.lock_plot(lock_folder, os.path.join(out, "datasheet_lock.png"),
                    f"Lock from a discharged filter, {os.path.basename(lock_folder)}")
    parts.append(("datasheet_lock.png", caption(
        run, "Lock from carrier start with the loop filter discharged, 8-cycle frequency error with the "
        "0.5% band of `lock_time` and VCTRL, in the run of the slowest lock", [lock_folder],
        netlist_label(lock_folder))))

    pause_folder = os.path.join(spec, "pause", folder_of(worst_where(row_named(rows, "hold_10us"))))
    plots.pause_plot(pause_folder, os.path.join(out, "datasheet_pause.png"),
                     f"10 us pause, {os.path.basename(pause_folder)}")
    parts.append(("datasheet_pause.png", caption(
        run, "Hold through the 10 us pause (grey) and relock, in the run of the largest hold figure",
        [pause_folder], netlist_label(pause_folder))))

    hold_row = row_named(rows, "hold_250us")
    model_folder = os.path.join(hold_row.folder, expected_corners(hold_row.spec, corner_names)[0])
    record, edges, start, end = hold_record(model_folder)
    try:
        plots.long_hold_plot(edges, HOLD_PAUSE_START, start, end, hold_row.spec["max"],
                             os.path.join(out, "datasheet_hold.png"),
                             f"Model, {(end - start) * 1e6:.0f} us with HOLD high, "
                             f"{os.path.basename(model_folder)}")
    except MeasureError as error:
        raise SheetError(f"{record}: {error}") from None
    figure = max(value for _, value, *_ in hold_row.values)
    owner = model_run if model_run and record.startswith(model_run.folder + os.sep) else run
    parts.append(("datasheet_hold.png", caption(
        owner, f"Model hold through the long pause, 8-cycle frequency error against the 64 cycles before "
        f"the pause, with the {hold_row.spec['max']:g}% limit of `hold_250us`, whose figure is {figure:.3f}%",
        [record], "model")))

    tune_folder = os.path.join(spec, "tune", "ss_cold")
    window = tuple(echoed(os.path.join(tune_folder, "run.log"), name) for name in ("comp_low_v", "comp_high_v"))
    band = re.search(r"below ([0-9.]+) and above ([0-9.]+) MHz", row_named(rows, "tuning_yield").spec["about"])
    if not band:
        raise SheetError("row tuning_yield: its description gives no tuning band")
    curves, folders = [], []
    for label, folder in vco_folders(spec, corners):
        table = tuning_curve(os.path.join(folder, "run.log"))
        curves.append((label, "o--" if " " in label else "o-", table[:, 0], table[:, 1]))
        folders.append(folder)
    plots.tuning_plot(curves, [float(band.group(1)), float(band.group(2))], window,
                      os.path.join(out, "datasheet_vco.png"), "VCO transfer at mid trim")
    parts.append(("datasheet_vco.png", caption(
        run, f"VCO frequency against VCTRL at mid trim, rows 0 to 11 of the vco bench's table, with the "
        f"tuning edges of `tuning_yield` at {band.group(1)} and {band.group(2)} MHz and the pump compliance "
        f"window of the ss_cold tune run, {window[0]:g} to {window[1]:g} V",
        [os.path.join(spec, "vco", "<corner>"), tune_folder],
        f"{single_label(folders)}, and the tune run {netlist_label(tune_folder)}")))

    assert_row, release_row = row_named(rows, "envelope_assert"), row_named(rows, "envelope_release")
    count = assert_row.spec.get("samples")
    if not count:
        raise SheetError("row envelope_assert: no mismatch samples configured")
    levels = {corner: samples_of(spec, corner, count)
              for corner in expected_corners(assert_row.spec, corner_names)}
    windows = ((assert_row.spec["min"], assert_row.spec["max"]), (release_row.spec["min"], release_row.spec["max"]))
    plots.threshold_plot(levels, windows, os.path.join(out, "datasheet_envelope.png"),
                         "Envelope thresholds over mismatch")
    envelope = os.path.join(spec, "envelope")
    sample_folders = [os.path.join(envelope, name) for name in os.listdir(envelope) if "_sample_" in name]
    parts.append(("datasheet_envelope.png", caption(
        run, f"Carrier peak at which HOLD asserts (blue, falling ramp) and releases (orange, rising ramp) "
        f"in {count} mismatch samples a corner, with the windows of `envelope_assert` and `envelope_release`",
        [os.path.join(envelope, "<corner>_sample_<n>")], single_label(sample_folders))))

    text = [f"![{name}]({name})\n\n{words}" for name, words in parts]
    for cell, title in LAYOUT_TITLES.items():
        picture = os.path.basename(need_file(os.path.join(HERE, f"{cell}_layout.png")))
        text.append(f"![{picture}]({picture})\n\n{title} layout, as drawn by layout/{cell}.py. Every bench "
                    f"that holds the {CELL_NAMES[cell]} simulates the Magic extraction of this layout.")
    return "\n\n".join(text)


def pushing_section(run, rows, corners):
    spec = run.path("gavel_hold", "spec")
    hold = row_named(rows, "hold_10us")
    limit = hold.spec["max"]
    lines = ["| Corner | Pushing (%/%) | VDD allowance in a pause (%) | Run |", "|---|---|---|---|"]
    labels = set()
    for label, folder in vco_folders(spec, corners):
        pushing = echoed(os.path.join(folder, "run.log"), "pushing_pct_per_pct")
        if pushing == 0:
            raise SheetError(f"{folder}: zero pushing gives no allowance")
        labels.add(netlist_label(folder))
        lines.append(f"| {label} | {pushing:.2f} | {limit / abs(pushing):.2f} | {run.shown(folder)} |")
    if len(labels) != 1:
        raise SheetError(f"vco runs differ in netlist: {sorted(labels)}")
    netlist = labels.pop()
    paragraph = (f"We read the VCO's supply pushing from the vco bench at each corner ({netlist}). "
                 f"It is the change of frequency in percent for one percent of VDD, at the control voltage "
                 f"that gives the carrier frequency. With VCTRL held, a VDD step during a pause moves the "
                 f"output by the pushing times the step, so the {limit:g}% of `hold_10us` allows a VDD change "
                 f"of about {limit:g}/|pushing| percent through a pause. The allowance leaves out the drift "
                 f"that the hold figure of the same corner already shows.")
    return paragraph + "\n\n" + "\n".join(lines)


def relock_section(run, rows, corners):
    spec = run.path("gavel_hold", "spec")
    relock = row_named(rows, "relock")
    lines = ["| Corner | Carrier peak (V) | Largest 8-cycle error (%) | Relock (us) | Run |", "|---|---|---|---|---|"]
    folders = []
    for corner in corners:
        for amplitude in relock.spec["at"]["amp"]:
            folder = os.path.join(spec, "pause", f"{corner['name']}_amp_{amplitude:g}")
            log = os.path.join(folder, "post.log")
            error, time = echoed(log, "relock_error_pct"), echoed(log, "relock_us")
            folders.append(folder)
            lines.append(f"| {corner['name']} | {amplitude:g} | {error:+.2f} | {time:.2f} | {run.shown(folder)} |")
    paragraph = (f"When the carrier returns, the loop pulls back the phase that the VCO gained or lost in the "
                 f"pause, and the output leaves the 1% band for a short time. We give the 8-cycle window "
                 f"furthest from the carrier after the pause ends, from the pause bench "
                 f"({single_label(folders)}). A negative error is a slow output. The relock time is that of "
                 f"`relock`, to the 0.5% band.")
    return paragraph + "\n\n" + "\n".join(lines)


# SHEET

def main(arguments):
    build, model = "build/signoff", None
    rest = list(arguments)
    if "--model" in rest:
        index = rest.index("--model")
        if index + 1 >= len(rest):
            raise SheetError("--model needs a folder")
        model = rest[index + 1]
        del rest[index:index + 2]
    if len(rest) > 1 or any(word.startswith("-") for word in rest):
        sys.exit(USAGE)
    if rest:
        build = rest[0]

    run = Run(build, "sign-off run")
    model_run = Run(model, "`signoff sim` run of the model bench") if model else None
    reports = {}
    for name in CONFIGS:
        path = need_file(run.path(name, "report.json"))
        reports[name] = json.load(open(path))

    configs = {name: load_config(run.tree, f"signoff/{name}.toml") for name in CONFIGS}
    with open(need_file(run.source(LIMITS)), "rb") as handle:
        kinds = {spec["name"]: "spec" for spec in tomllib.load(handle)["spec"]}
    corner_list = configs["gavel_hold"]["corner"]
    corners = [corner["name"] for corner in corner_list]
    typical = corners[0]
    for name in DRAWN:
        if [corner["name"] for corner in configs[name]["corner"]] != corners:
            raise SheetError(f"signoff/{name}.toml: its corners differ from the whole circuit's")

    model_values = (model_run, model_run.path("spec", "values.csv")) if model_run else None
    rows = collect_rows(run, configs["gavel_hold"], kinds, run.path("gavel_hold", "spec", "values.csv"),
                        corners, model_values)
    rows.sort(key=lambda row: row.kind != "spec")
    for name in DRAWN:
        block_rows = collect_rows(run, configs[name], {}, run.path(name, "spec", "values.csv"), corners)
        for row in block_rows:
            row.config, row.kind = name, "block"
        rows += block_rows

    paragraphs, ports, trim_code = readme_parts(run)
    verdicts = ", ".join(f"{name} {reports[name]['verdict']}" for name in CONFIGS)
    origin = f"the {run.described()}"
    if model_run:
        origin += f", with the model bench's rows and records from the {model_run.described()}"
    partial = sorted({row.name for row in rows if not row.complete})

    sheet = [
        "# gavel-hold datasheet",
        *paragraphs,
        "## Pins",
        ports,
        "## Operating conditions",
        "The sign-off corners span these conditions, and we judge the carrier at its lowest and its "
        "highest amplitude.",
        conditions_table(run, reports["gavel_hold"], configs["gavel_hold"], trim_code),
        "## Electrical characteristics",
        f"We give each row's least and largest value over {', '.join(corners)} with their amplitudes, "
        f"temperatures and mismatch samples, and the {typical} value as typical. Where a row is judged at "
        f"two amplitudes, typ gives the {typical} value at each, the lower amplitude first. Over mismatch "
        f"samples, typ is the mean of the {typical} samples. A row judged at one corner alone shows its value "
        "in the column of its limit. Met says whether every value meets the limit. The source is read from "
        "the cells.spice of each run folder. A bench is extracted when every IP cell in it is simulated from "
        "its Magic extraction, and schematic when none is. Noise is not quoted.",
        characteristics_table(rows, corners, typical),
    ]
    if partial:
        sheet.append(f"The model run covers fewer corners than rows {', '.join(partial)} are judged at. Their "
                     "min and max are over the corners it has, and typ reads \"not run\" where it has no value.")
    scratch = os.path.join(os.path.dirname(HERE), "build")
    os.makedirs(scratch, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="datasheet_", dir=scratch) as staging:
        write_sheet(sheet, run, model_run, rows, corner_list, corners, staging,
                    [f"This sheet is generated by doc/datasheet.py from {origin}.",
                     f"The sign-off verdicts of that run are {verdicts}."])
    print(f"wrote {os.path.relpath(SHEET)} from {run.folder}")


def write_sheet(sheet, run, model_run, rows, corner_list, corners, staging, origin):
    sheet += [
        "## Relock after a pause",
        relock_section(run, rows, corner_list),
        "## Plots",
        "Each caption names the run folder under its work tree and whether the circuit is the model, the "
        "schematic or an extracted layout.",
        figures(run, model_run, rows, corner_list, corners, staging),
        "## Supply pushing",
        pushing_section(run, rows, corner_list),
        "## Source",
        *origin,
    ]
    with open(SHEET, "w") as handle:
        handle.write("\n\n".join(sheet) + "\n")
    for name in sorted(os.listdir(staging)):
        shutil.move(os.path.join(staging, name), os.path.join(HERE, name))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SheetError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
