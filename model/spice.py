import os
import re
import subprocess

from measure.edges import MeasureError


def inline(path, seen=()):
    """The project file at path with its .include lines of project files expanded."""
    return inline_text(open(path).read(), path, seen)


def inline_text(text, where="deck", seen=()):
    """Deck text with its .include lines of project files expanded."""
    lines = []
    for line in text.splitlines(keepends=True):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and not os.path.isabs(match.group(1)):
            target = match.group(1)
            if target in seen:
                raise MeasureError(f"{where}: {target} includes itself")
            lines.append(inline(target, seen + (target,)))
        else:
            lines.append(line)
    return "".join(lines)


def simulate(folder, name, body, title="gavel-hold"):
    """Runs one deck with the corner's header and cells; its echoed figures,
    its output and its run folder."""
    where = os.path.join(folder, name)
    os.makedirs(where, exist_ok=True)
    deck = (f"{title}: {name}\n"
            f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n"
            f"{body}\n.end\n")
    with open(os.path.join(where, "run.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True)
    with open(os.path.join(where, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{name}: ngspice exit {result.returncode}: {'; '.join(errors[:3])}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values, result.stdout, where


def cut(body, until):
    """Deck text up to the first line that starts with until, its control
    section closed there."""
    head, found, _ = body.partition("\n" + until)
    if not found:
        raise MeasureError(f"the deck has no line {until!r}")
    return head + "\n.endc\n"


def deck(folder, name, path, title="gavel-hold", until=None, params=None):
    """Runs the project deck at path, its title line dropped, with until
    only as far as that line, and with params (name to value) set after it."""
    body = inline(path).split("\n", 1)[1]
    if until is not None:
        body = cut(body, until)
    for key, value in (params or {}).items():
        body += f"\n.param {key}={value}"
    return simulate(folder, name, body, title)


def need(values, name, key):
    if key not in values:
        raise MeasureError(f"{name} printed no {key}")
    return values[key]
