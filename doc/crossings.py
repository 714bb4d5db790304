"""Runs the benches at the corner crossings outside CI and writes doc/crossings.md.

Usage: python3 doc/crossings.py [JOBS]
       python3 doc/crossings.py --page   (rewrites the page from the last runs' logs)
The crossings are those the specification names: each CI corner with its
temperature moved to the other end, fast and hot at low supply, and each
process against the other passive corner. Block benches run with no
mismatch samples unless a column says so, on the drawn blocks' extracted
netlists and the other blocks' schematics; pause runs are at 0.6 V peak.
"""
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

CONFIG = "signoff/crossings/gavel_hold.toml"
OUT = "build/crossings"
PAGE = "doc/crossings.md"

VDDH_BENCHES = ["slicer", "slicer_delay", "envelope", "envelope_pause", "envelope_start", "tune"]
VDD_BENCHES = ["pfd", "vco", "vco_start"]  # their decks do not use VDDH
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
    ("slicer_worst", "ff_hot, 0.6 V peak, with the slicer's worst mismatch sample", "ff_hot", [
        ("seed 4, 2 samples", [], ["pause"], True, 4)]),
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
    with open(PAGE, "w") as out:
        out.write(page(results))
    failed = [r for r in results if not ran(r[2], r[3])]
    print(f"wrote {PAGE}: {len(results)} runs, {len(failed)} failed or printed no row")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
