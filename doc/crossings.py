import csv
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure.edges import MeasureError  # noqa: E402

CONFIG = "signoff/crossings/gavel_hold.toml"
OUT = "build/crossings"
PAGE = "doc/crossings.md"

VDDH_BENCHES = ["slicer", "slicer_delay", "envelope", "envelope_pause", "envelope_start", "tune"]
VDD_BENCHES = ["pfd", "vco", "vco_start_ramp", "vco_start_op"]  # their decks do not use VDDH
BLOCK_BENCHES = VDDH_BENCHES + VDD_BENCHES

# Each crossing: key, title, corner, and its columns as (label, --at options,
# benches, sampled, and a seed if any). A sampled column runs the configured
# mismatch samples, of another draw where a seed is given.
CROSSINGS = [
    ("ss_85", "ss, 1.08 V, 85 C", "ss_cold", [
        ("VDDH 3.0 V", ["temp=85", "vddh=3.0"], VDDH_BENCHES + ["pause"], False),
        ("VDDH 3.6 V", ["temp=85", "vddh=3.6"], VDDH_BENCHES + ["pause"], False),
        ("VDDH not used", ["temp=85"], VDD_BENCHES, False),
        ("40 samples, VDDH 3.0 V", ["temp=85", "vddh=3.0"], ["envelope"], True)]),
    ("ff_m20", "ff, 1.32 V, -20 C", "ff_hot", [
        ("VDDH 3.0 V", ["temp=-20", "vddh=3.0"], VDDH_BENCHES + ["pause"], False),
        ("VDDH 3.6 V", ["temp=-20", "vddh=3.6"], VDDH_BENCHES + ["pause"], False),
        ("VDDH not used", ["temp=-20"], VDD_BENCHES, False)]),
    ("ff_low", "ff, 1.08 V, 85 C, fast passives", "ff_low", [
        ("VDDH 3.0 V", ["vddh=3.0"], VDDH_BENCHES + ["pause"], False),
        ("VDDH 3.6 V", ["vddh=3.6"], VDDH_BENCHES, False),
        ("VDDH not used", [], VDD_BENCHES, False)]),
    ("ss_bcs", "ss MOS with fast passives, 1.08 V, VDDH 3.0 V", "ss_bcs", [
        ("-20 C", ["temp=-20"], BLOCK_BENCHES, False),
        ("85 C", ["temp=85"], BLOCK_BENCHES, False),
        ("40 samples, -20 C", ["temp=-20"], ["tune"], True),
        ("40 samples, 85 C", ["temp=85"], ["tune"], True)]),
    ("ff_wcs", "ff MOS with slow passives, 1.32 V, VDDH 3.6 V", "ff_wcs", [
        ("-20 C", ["temp=-20"], BLOCK_BENCHES, False),
        ("85 C", ["temp=85"], BLOCK_BENCHES, False)]),
    ("droop", "VDD falling by 1% through the pause, 0.6 V peak", None, [
        ("tt", ["droop=0.01"], ["pause"], False),
        ("ff_hot", ["droop=0.01"], ["pause"], False)]),
]


def runs():
    """(name, crossing, column, benches, corner, --at options, sampled) of every run."""
    for key, _, corner, columns in CROSSINGS:
        for index, (label, at, benches, sampled, *seed) in enumerate(columns):
            where = corner or label
            options = [item for value in at for item in ("--at", value)]
            options += [item for value in seed for item in ("--seed", str(value))]
            block = [b for b in benches if b != "pause"]
            if block:
                yield f"{key}_{index}", key, label, block, where, options, sampled
            if "pause" in benches:
                yield f"{key}_{index}_pause", key, label, ["pause"], where, options + ["--at", "amp=0.6"], sampled


def command(name, benches, corner, at, sampled):
    samples = [] if sampled else ["--samples", "0"]
    return (["signoff", "sim", CONFIG, *benches, "--corner", corner, *at,
             *samples, "-j", "1", "--out", os.path.join(OUT, name)])


def specs():
    with open(CONFIG, "rb") as config:
        data = tomllib.load(config)
    found = []
    pending = [data]
    while pending:
        item = pending.pop()
        found += item.get("spec", [])
        if "include" in item:
            with open(item["include"], "rb") as included:
                pending.append(tomllib.load(included))
    return found


def sampled_rows():
    """Rows judged over mismatch samples, which signoff sim leaves out with
    --samples 0: (name, bench, figure, min, max, unit)."""
    for spec in specs():
        if spec.get("samples"):
            bench, figure = spec["figure"].split(".")
            yield spec["name"], bench, figure, spec.get("min"), spec.get("max"), spec.get("unit", "")


def row_benches():
    return {spec["name"]: spec["figure"].split(".")[0] for spec in specs()}


ROW = re.compile(r"^row (\S+), ([^:]+?): (.*)$")
JUDGED = re.compile(r"^(\w+) on the (\w+)$")
FIGURE = re.compile(r"^(.*?) \((.*)\) at (.*)$")
COLLAPSE = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")


def nominal(stdout, rows):
    """The sampled rows' figures from the bench lines, judged by hand on the nominal run."""
    printed = {row[0] for row in rows}
    figures = {}
    for line in stdout.splitlines():
        head, _, values = line.partition(": ")
        for item in values.split(", "):
            key, _, value = item.partition("=")
            figures.setdefault((head.split(" ")[0], key.strip()), value.strip().split("..")[0])
    extra = []
    for name, bench, figure, low, high, unit in sampled_rows():
        if name in printed or (bench, figure) not in figures:
            continue
        value = float(figures[(bench, figure)])
        met = (low is None or value >= low) and (high is None or value <= high)
        limit = ", ".join(([f"at least {low:g}"] if low is not None else []) +
                          ([f"at most {high:g}"] if high is not None else []))
        extra.append((name, "met" if met else "missed", "", f"{value:g}{' ' + unit if unit else ''} (nominal run, no samples)", limit))
    return extra


def execute(run):
    name, _, _, benches, corner, at, sampled = run
    cmd = command(name, benches, corner, at, sampled)
    result = subprocess.run(cmd, capture_output=True, text=True)
    with open(os.path.join(OUT, name + ".log"), "w") as log:
        log.write(result.stdout)
        log.write(result.stderr)
        log.write(f"signoff sim exit {result.returncode}\n")
    return judge(run, cmd, result.returncode, result.stdout)


def judge(run, cmd, code, stdout):
    rows = [parse(line.strip()) for line in stdout.splitlines() if line.startswith("row ")]
    if rows and not run[6]:
        rows += nominal(stdout, rows)
    return run, cmd, code, rows


def from_log(run):
    """A run read back from its log; code None when the log has no exit line."""
    name, _, _, benches, corner, at, sampled = run
    path = os.path.join(OUT, name + ".log")
    text = open(path).read() if os.path.exists(path) else ""
    exits = re.findall(r"^signoff sim exit (\d+)$", text, re.M)
    code = int(exits[-1]) if exits else (None if text else 2)
    return judge(run, command(name, benches, corner, at, sampled), code, text)


def parse(line):
    """(row, verdict, netlist, figure, limit) from one row line of signoff sim."""
    match = ROW.match(line)
    if not match:
        return (line[4:].split(",")[0], "unparsed", "", line, "")
    name, judged, rest = match.groups()
    verdict = JUDGED.match(judged)
    figure = FIGURE.match(rest)
    if verdict and figure:
        return (name, verdict.group(1), verdict.group(2), figure.group(1), figure.group(2))
    collapse = COLLAPSE.search(rest)
    if collapse:
        rest = f"time step collapsed at {float(collapse.group(1)) * 1e6:.2f} us"
    return (name, judged, "", rest, "")


# SLICER DRAWS
# At each CI corner, a pause run with the mismatch draw of CI's worst
# slicer_delay sample. signoff sim runs samples 1 to N, so sample k alone
# would cost k whole-circuit runs. The deck is therefore the pause deck of
# CI's own run at that corner and amplitude, with the model libraries and
# seed of CI's slicer_delay sample k in its header, run by ngspice here. The
# slicer is the first instance of gavel_hold, so it draws the same values in
# both decks; the expanded netlists (listing e) are compared to show it.
SIGNOFF_SPEC = "build/signoff/gavel_hold/spec"
SIGNOFF_INIT = "build/signoff/gavel_hold/spice/.spiceinit"
DRAW_CORNERS = ["tt", "ss_cold", "ff_hot"]
DRAW_ROWS = ["slicer_delay_shift", "slicer_delay_shift_low"]
DRAW_FIGURES = ["gate_lead_ns", "enter_pulse_ns", "pre_hold_pulse_ns", "leave_error_ns", "hold_dev_pct",
                "relock_us", "relock_error_pct", "function_ok"]
DRAW_RESULTS = os.path.join(OUT, "draws.json")
DRAW_MINUTES = 30


def ci_values():
    path = os.path.join(SIGNOFF_SPEC, "values.csv")
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing, run `make signoff` first")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def worst_draw(values, corner):
    """(sample, {row: value}) of the slicer_delay sample that shifts the most at corner."""
    samples = {}
    for line in values:
        match = re.fullmatch(rf"{corner} sample (\d+)", line["where"])
        if match and line["row"] in DRAW_ROWS:
            samples.setdefault(int(match.group(1)), {})[line["row"]] = float(line["value"])
    if not samples:
        raise MeasureError(f"no slicer_delay samples at {corner} in CI's values")
    sample = max(samples, key=lambda k: max(samples[k].values()))
    return sample, samples[sample]


def worse_amplitude(values, corner):
    """The amplitude of the larger widest pulse before HOLD, the pause row with the least margin."""
    found = {}
    for line in values:
        match = re.fullmatch(rf"{corner} amp=([0-9.]+)", line["where"])
        if match and line["row"] == "pre_hold_pulse":
            found[match.group(1)] = float(line["value"])
    if not found:
        raise MeasureError(f"no pre_hold_pulse values at {corner} in CI's values")
    amplitude = max(found, key=found.get)
    return amplitude, {line["row"]: float(line["value"]) for line in values
                       if line["where"] == f"{corner} amp={amplitude}"}


def header_lines(text):
    return text[:text.index(".include cells.spice")].splitlines()


def draw_deck(pause_text, sample_text):
    """The pause deck with the libraries and seed of the sample deck's header."""
    pause_head, sample_head = header_lines(pause_text), header_lines(sample_text)
    swapped = [line for line in pause_head if line.startswith((".lib", ".option seed="))]
    taken = [line for line in sample_head if line.startswith((".lib", ".option seed="))]
    if len(swapped) != len(taken):
        raise MeasureError("the pause and slicer_delay headers differ in their library lines")
    rest = [line for line in pause_head if line not in swapped and not line.startswith(".param amp=")]
    if rest != [line for line in sample_head if line not in taken]:
        raise MeasureError("the pause and slicer_delay headers differ beyond libraries, seed and amplitude")
    lines = pause_text.splitlines()
    for old, new in zip(swapped, taken):
        lines[lines.index(old)] = new
    return "\n".join(lines) + "\n"


def listing(folder, text, name):
    """Each expanded device's parameters under the slicer instance, from ngspice listing e."""
    cut = text[:text.index(".control")] + ".control\nset num_threads=1\nlisting e\nquit\n.endc\n.end\n"
    with open(os.path.join(folder, name), "w") as deck:
        deck.write(cut)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=600)
    devices = {}
    for line in (result.stdout + result.stderr).splitlines():
        match = re.match(r"^\s*(?:\d+\s*:\s*)?(\S+)\s", line)
        if not match:
            continue
        device = match.group(1)
        for prefix in ("xdut.xslicer.", "xdut."):
            if f".{prefix}" in f".{device}":
                key = device.split(prefix, 1)[1]
                devices[key] = dict(re.findall(r"(\w+)=\s*([-+0-9.eE]+)", line))
                break
    return devices


def slicer_draw(corner):
    values = ci_values()
    sample, shifts = worst_draw(values, corner)
    amplitude, nominal_figures = worse_amplitude(values, corner)
    pause = os.path.join(SIGNOFF_SPEC, "pause", f"{corner}_amp_{amplitude}")
    delay = os.path.join(SIGNOFF_SPEC, "slicer_delay", f"{corner}_sample_{sample}")
    folder = os.path.join(OUT, f"draw_{corner}")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    pause_text = open(os.path.join(pause, "run.sp")).read()
    sample_text = open(os.path.join(delay, "run.sp")).read()
    for source in (os.path.join(pause, "cells.spice"), SIGNOFF_INIT):
        shutil.copy(source, folder)
    deck = draw_deck(pause_text, sample_text)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)

    # SAME DRAW IN BOTH
    check = os.path.join(folder, "listing")
    os.makedirs(check)
    for source in (os.path.join(delay, "cells.spice"), SIGNOFF_INIT):
        shutil.copy(source, check)
    alone = listing(check, sample_text, "slicer_delay.sp")
    shutil.copy(os.path.join(pause, "cells.spice"), os.path.join(check, "cells.spice"))
    whole = listing(check, deck, "pause.sp")
    differing = sorted(key for key in alone if alone[key] != whole.get(key))

    # PAUSE RUN
    vdd = re.search(r"^\.param vdd=([0-9.]+)", deck, re.M).group(1)
    with open(os.path.join(folder, "run.log"), "w") as log:
        try:
            run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                 timeout=DRAW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            run = subprocess.CompletedProcess([], f"timed out after {DRAW_MINUTES} minutes")
    environment = dict(os.environ, SIGNOFF_DIR=os.path.abspath(folder), SIGNOFF_VDD=vdd)
    post = subprocess.run([sys.executable, "-m", "measure.pause"], cwd=os.path.dirname(os.path.dirname(
        os.path.abspath(__file__))), env=environment, capture_output=True, text=True)
    with open(os.path.join(folder, "post.log"), "w") as log:
        log.write(post.stdout + post.stderr)
    figures = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", post.stdout, re.M))
    return {"corner": corner, "sample": sample, "shifts": shifts, "amplitude": amplitude,
            "pause_run": pause, "delay_run": delay, "folder": folder, "devices": len(alone),
            "differing": differing, "ngspice_exit": run.returncode, "post_exit": post.returncode,
            "post_error": post.stderr.strip(), "figures": figures, "nominal": nominal_figures}


def draws_section(draws):
    lines = ["## Pause runs with CI's worst slicer draw", "",
             "At each CI corner, the pause run of CI's sign-off at the amplitude of the larger widest pulse before HOLD is "
             "run again with the mismatch libraries and seed of the slicer_delay sample that shifts the most, so every block "
             "has that sample's draw. signoff sim runs samples 1 to N and cannot run sample N alone, so these decks are spliced "
             "from the two run folders of CI's sign-off and run by ngspice and the pause measurement here. The slicer is the "
             "first instance of gavel_hold, so it draws the same values in the whole circuit as in its own bench: the last "
             "column compares every slicer device's expanded parameters (ngspice `listing e`).", "",
             "| Corner | Sample, shift to 0.2 / 0.137 V | Amplitude | Hold (%) | Widest pulse before HOLD (ns) | "
             "Leave error (ns) | Gate lead (ns) | Relock (us) | Function | Slicer devices equal |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    rows = [("hold_dev_pct", "hold_10us"), ("pre_hold_pulse_ns", "pre_hold_pulse"), ("leave_error_ns", "leave_pulse_error"),
            ("gate_lead_ns", "gate_lead"), ("relock_us", "relock")]
    notes = []
    for draw in draws:
        figures, nominal = draw["figures"], draw["nominal"]
        cells = []
        for figure, row in rows:
            value = figures.get(figure)
            cells.append(f"{value:g} (nominal {nominal.get(row, float('nan')):g})" if value is not None else "no figure")
        shifts = " / ".join(f"{draw['shifts'].get(row, float('nan')):g}" for row in DRAW_ROWS)
        equal = f"{draw['devices'] - len(draw['differing'])} of {draw['devices']}"
        lines.append(f"| {draw['corner']} | {draw['sample']}, {shifts} ns | {draw['amplitude']} V | " + " | ".join(cells)
                     + f" | {int(figures.get('function_ok', 0))} | {equal} |")
        if draw["ngspice_exit"] or draw["post_exit"] or figures.get("function_ok") != 1:
            ended = draw["ngspice_exit"]
            ended = f"exit {ended}" if isinstance(ended, int) else ended
            notes.append(f"{draw['corner']}: ngspice {ended}, measurement exit {draw['post_exit']} "
                         f"({draw['post_error'].replace(chr(10), '; ') or 'no message'}), log {draw['folder']}/run.log")
            log = os.path.join(draw["folder"], "run.log")
            text = open(log).read() if os.path.exists(log) else ""
            collapse = re.search(r"Timestep too small; time = ([0-9.eE+-]+), timestep = \S+: (.*)", text)
            if collapse:
                notes.append(f"{draw['corner']}: the time step collapsed at {float(collapse.group(1)) * 1e6:.2f} us, "
                             f"{collapse.group(2).strip()}")
    lines += ["", "Runs (deck from the first folder, header from the second):", ""]
    lines += [f"- {draw['corner']}: {draw['pause_run']} and {draw['delay_run']}, run in {draw['folder']}" for draw in draws]
    if notes:
        lines += ["", "Runs that failed:", ""] + [f"- {note}" for note in notes]
    lines.append("")
    return "\n".join(lines)


# TABLES
def ran(code, rows):
    """signoff sim exits 1 on a missed row too, so a run counts as run when
    it printed rows and any non-zero exit is explained by a missed one."""
    verdicts = {row[1] for row in rows}
    return (bool(rows) and verdicts <= {"met", "missed"}
            and (code is None or code == 0 or "missed" in verdicts))


def netlists(results):
    """Which cells each run simulated extracted, from the netlists in its folder."""
    extracted, schematic = set(), set()
    for run, _, _, _ in results:
        folder = os.path.join(OUT, run[0], "netlists")
        for name in os.listdir(folder) if os.path.isdir(folder) else []:
            if name.endswith(".schematic.spice"):
                schematic.add(name[:-len(".schematic.spice")])
            elif name.endswith(".spice"):
                with open(os.path.join(folder, name)) as netlist:
                    (extracted if "extracted" in netlist.readline() else schematic).add(name[:-6])
    if not extracted and not schematic:
        return "no netlist found in the run folders"
    return (f"extracted: {', '.join(sorted(extracted)) or 'none'}; "
            f"schematic: {', '.join(sorted(schematic)) or 'none'}")


def cell(row):
    _, verdict, _, figure, _ = row
    return f"{figure}, {verdict}"


def page(results):
    lines = [
        "# Corner crossings",
        "",
        "The CI corners pair the slow process and slow passives with the cold end, and the fast process and fast passives with the hot end. "
        "The crossings below are those the specification names: each CI corner at the other temperature and at both ends of VDDH, "
        "the fast process hot at the low supply, each process against the other passive corner at both temperature ends, "
        "and a pause through which VDD falls by 1%. "
        "Every figure is from the `signoff sim` run named under its table "
        f"({netlists(results)}). "
        "Columns without samples are nominal runs, and the rows that CI judges over mismatch samples are judged there from the figure that the bench prints. "
        "A cell is empty where its column did not run that row's bench. "
        "This page is generated by doc/crossings.py (`make crossings`), failures included, and is not judged by CI.",
        "",
    ]
    benches_of = row_benches()
    for key, title, _, columns in CROSSINGS:
        labels = [column[0] for column in columns]
        ran_benches = {column[0]: set(column[2]) for column in columns}
        table, limits, commands, failures = {}, {}, [], []
        for run, cmd, code, rows in results:
            name, run_key, label, benches, _, _, _ = run
            if run_key != key:
                continue
            commands.append("`" + " ".join(cmd) + "`")
            if not ran(code, rows):
                exit = f"exit {code}" if code is not None else "exit not recorded"
                failures.append(f"{', '.join(benches)} ({label}): {exit}, "
                                f"{len(rows)} rows (log {OUT}/{name}.log)")
            for row in rows:
                table.setdefault(row[0], {})[label] = cell(row)
                if row[4]:
                    limits[row[0]] = row[4]
        used = [label for label in labels if any(label in cells for cells in table.values())]
        lines += [f"## {title}", "",
                  "| Row | " + " | ".join(used) + " | Limit |",
                  "|---|" + "---|" * len(used) + "---|"]
        missed = []
        for row_name, cells in table.items():
            values = []
            for label in used:
                expected = benches_of.get(row_name) in ran_benches[label]
                value = cells.get(label, "no figure" if expected else "")
                values.append(value)
                if value and not value.endswith(", met"):
                    missed.append(row_name)
            lines.append(f"| {row_name} | " + " | ".join(values) + f" | {limits.get(row_name, '')} |")
        missed = list(dict.fromkeys(missed))
        lines += ["", "Not met here: " + (", ".join(missed) if missed else "none") + ".", ""]
        if failures:
            lines += ["Runs that failed or printed no row:", ""]
            lines += [f"- {f}" for f in failures]
            lines.append("")
        lines += ["Runs:", ""]
        lines += [f"- {c}" for c in commands]
        lines.append("")
    return "\n".join(lines)


def main():
    planned = sorted(runs(), key=lambda r: r[3] != ["pause"])
    if sys.argv[1:] == ["--page"]:
        results = [from_log(run) for run in planned]
    else:
        jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 4
        os.makedirs(OUT, exist_ok=True)
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(execute, planned))
    order = {run[0]: index for index, run in enumerate(runs())}
    results.sort(key=lambda r: order[r[0][0]])
    if sys.argv[1:] == ["--page"]:
        draws = json.load(open(DRAW_RESULTS)) if os.path.exists(DRAW_RESULTS) else []
    else:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            draws = list(pool.map(slicer_draw, DRAW_CORNERS))
        with open(DRAW_RESULTS, "w") as handle:
            json.dump(draws, handle, indent=1)
    with open(PAGE, "w") as out:
        out.write(page(results))
        out.write("\n" + draws_section(draws) if draws else "\nNo slicer draw runs were found.\n")
    failed = [r for r in results if not ran(r[2], r[3])]
    failed_draws = [d for d in draws if d["ngspice_exit"] or d["post_exit"] or d["differing"]
                    or d["figures"].get("function_ok") != 1]
    print(f"wrote {PAGE}: {len(results)} runs, {len(failed)} failed or printed no row; "
          f"{len(draws)} slicer draw runs, {len(failed_draws)} failed or drew other values")
    return 1 if failed or failed_draws or not draws else 0


if __name__ == "__main__":
    sys.exit(main())
