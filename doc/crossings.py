"""Runs the benches at the corner crossings outside CI and writes doc/crossings.md.

Usage: python3 doc/crossings.py [JOBS]
       python3 doc/crossings.py --page   (rewrites the page from the last runs' logs)
Each crossing is a CI corner with its temperature moved to the other end,
run at both VDDH ends. Every bench runs with no mismatch samples, on the
drawn blocks' extracted netlists and the other blocks' schematics, and the
pause bench runs once at 0.6 V peak.
"""
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

CONFIG = "signoff/gavel_hold.toml"
OUT = "build/crossings"
PAGE = "doc/crossings.md"

CROSSINGS = [
    ("ss_85", "ss_cold", 85, "ss, 1.08 V, 85 C"),
    ("ff_m20", "ff_hot", -20, "ff, 1.32 V, -20 C"),
]
VDDH = [3.0, 3.6]
VDDH_BENCHES = ["slicer", "envelope", "envelope_pause", "envelope_start", "tune"]
VDD_BENCHES = ["pfd", "vco", "vco_start"]  # their decks do not use VDDH, so they run once a crossing

ROW = re.compile(r"^row (\S+), ([^:]+?): (.*)$")
JUDGED = re.compile(r"^(\w+) on the (\w+)$")
FIGURE = re.compile(r"^(.*?) \((.*)\) at (.*)$")
COLLAPSE = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")


def runs():
    """(name, crossing, VDDH or None, benches, corner, --at options) of every run."""
    for key, corner, temp, _ in CROSSINGS:
        yield f"{key}_vdd", key, None, VDD_BENCHES, corner, ["--at", f"temp={temp}"]
        for vddh in VDDH:
            at = ["--at", f"temp={temp}", "--at", f"vddh={vddh}"]
            name = f"{key}_vddh_{vddh}"
            yield name, key, vddh, VDDH_BENCHES, corner, at
            yield name + "_pause", key, vddh, ["pause"], corner, at + ["--at", "amp=0.6"]


def command(name, benches, corner, at):
    return (["signoff", "sim", CONFIG, *benches, "--corner", corner, *at,
             "--samples", "0", "-j", "1", "--out", os.path.join(OUT, name)])


def sampled_rows():
    """Rows judged over mismatch samples, which signoff sim leaves out with
    --samples 0: (name, bench, figure, min, max, unit)."""
    with open(CONFIG, "rb") as config:
        data = tomllib.load(config)
    specs = list(data.get("spec", []))
    if "include" in data:
        with open(data["include"], "rb") as included:
            specs += tomllib.load(included).get("spec", [])
    for spec in specs:
        if spec.get("samples"):
            bench, figure = spec["figure"].split(".")
            yield spec["name"], bench, figure, spec.get("min"), spec.get("max"), spec.get("unit", "")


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
    name, _, _, benches, corner, at = run
    cmd = command(name, benches, corner, at)
    result = subprocess.run(cmd, capture_output=True, text=True)
    with open(os.path.join(OUT, name + ".log"), "w") as log:
        log.write(result.stdout)
        log.write(result.stderr)
        log.write(f"signoff sim exit {result.returncode}\n")
    return judge(run, cmd, result.returncode, result.stdout)


def judge(run, cmd, code, stdout):
    rows = [parse(line.strip()) for line in stdout.splitlines() if line.startswith("row ")]
    if rows:
        rows += nominal(stdout, rows)
    return run, cmd, code, rows


def from_log(run):
    """A run read back from its log; code None when the log has no exit line."""
    name, _, _, benches, corner, at = run
    path = os.path.join(OUT, name + ".log")
    text = open(path).read() if os.path.exists(path) else ""
    exits = re.findall(r"^signoff sim exit (\d+)$", text, re.M)
    code = int(exits[-1]) if exits else (None if text else 2)
    return judge(run, command(name, benches, corner, at), code, text)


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
        "The CI corners pair the slow process with the cold end and the fast process with the hot end. "
        "The crossings below move each to the other temperature and run it at both ends of VDDH. "
        "Every figure is from the `signoff sim` run named under its table, with no mismatch samples "
        f"({netlists(results)}). "
        "The pfd, vco and vco_start benches do not use VDDH; they run once a crossing and their figure stands in both columns. "
        "The rows that CI judges over mismatch samples are judged here on the nominal run, from the figure that the bench prints. "
        "This page is generated by doc/crossings.py (`make crossings`), failures included, and is not judged by CI.",
        "",
    ]
    for key, corner, temp, title in CROSSINGS:
        table = {}
        limits = {}
        commands = []
        failures = []
        for run, cmd, code, rows in results:
            name, run_key, vddh, benches, _, _ = run
            if run_key != key:
                continue
            commands.append("`" + " ".join(cmd) + "`")
            where = f"at VDDH {vddh} V" if vddh is not None else "(VDDH not used)"
            if not ran(code, rows):
                exit = f"exit {code}" if code is not None else "exit not recorded"
                failures.append(f"{', '.join(benches)} {where}: {exit}, "
                                f"{len(rows)} rows (log {OUT}/{name}.log)")
            for row in rows:
                for column in ([vddh] if vddh is not None else VDDH):
                    table.setdefault(row[0], {})[column] = cell(row)
                if row[4]:
                    limits[row[0]] = row[4]
        lines += [f"## {title}", "",
                  "| Row | VDDH 3.0 V | VDDH 3.6 V | Limit |", "|---|---|---|---|"]
        for row_name in table:
            values = [table[row_name].get(v, "no figure") for v in VDDH]
            lines.append(f"| {row_name} | {values[0]} | {values[1]} | {limits.get(row_name, '')} |")
        missed = [r for r in table if any(not v.endswith(", met") for v in table[r].values())
                  or len(table[r]) < len(VDDH)]
        lines += ["", "Not met here: " + (", ".join(missed) if missed else "none") + ".", ""]
        if failures:
            lines += ["Runs that failed or printed no row:", ""]
            lines += [f"- {f}" for f in failures]
            lines.append("")
        lines += [f"Runs ({corner} with the temperature at {temp} C):", ""]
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
    results.sort(key=lambda r: (r[0][1], r[0][2] or 0, r[0][3] == ["pause"]))
    with open(PAGE, "w") as out:
        out.write(page(results))
    failed = [r for r in results if not ran(r[2], r[3])]
    print(f"wrote {PAGE}: {len(results)} runs, {len(failed)} failed or printed no row")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
