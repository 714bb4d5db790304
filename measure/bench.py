import os

import numpy as np

from measure.edges import MeasureError, crossings, read_wrdata

CARRIER_HZ = 12e6
RAMP_START = 0.4e-6  # first output edge timed in the vco_ramp deck, past the supply ramp


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def timing(folder):
    """Carrier start, pause start and pause length as the deck used them."""
    path = os.path.join(folder, "timing.txt")
    try:
        words = open(path).read().split()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    if len(words) != 3:
        raise MeasureError(f"{path}: expected three numbers, got {words!r}")
    try:
        return tuple(float(word) for word in words)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error


def settle_times(folder):
    """Times at which the pause deck saw the output settle before and after the
    pause, as it wrote them; None where it saw none."""
    path = os.path.join(folder, "settle.txt")
    try:
        words = open(path).read().split()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    if len(words) != 2:
        raise MeasureError(f"{path}: expected two numbers, got {words!r}")
    try:
        values = [float(word) for word in words]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if any(value < 0 for value in values):
        raise MeasureError(f"{path}: negative time in {words!r}")
    return tuple(value if value > 0 else None for value in values)


def waveforms(folder, name):
    data = read_wrdata(os.path.join(folder, name))
    return {key.replace("v(", "").replace(")", "").replace("xdut.", ""): value
            for key, value in data.items()}


def vco_transfer(output):
    """(ctrl V, f Hz) rows of the vco bench's staircase at mid trim, its steps 0 to 11,
    sorted by control voltage, from the step lines that the bench prints
    (step, control voltage, frequency in MHz, duty, supply current)."""
    rows = [line.split() for line in output.splitlines() if line.startswith("step ")]
    if len(rows) < 12 or any(len(row) != 6 or row[1] != str(number) for number, row in enumerate(rows[:12])):
        raise MeasureError("the vco bench printed no step lines 0 to 11 with values")
    try:
        table = np.array([[float(row[2]), float(row[3]) * 1e6] for row in rows[:12]])
    except ValueError as error:
        raise MeasureError(f"vco step lines: {error}") from error
    return table[np.argsort(table[:, 0])]


def vco_ramp(time, out, ctrl, level, start=RAMP_START):
    """(control voltage, frequency in Hz) of each output period from start on
    in the vco_ramp deck, the voltage taken at the middle of the period."""
    edges = crossings(time, out, level)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError("the VCO gave fewer than three rising edges on the ramp")
    period = np.diff(edges)
    return np.interp(edges[:-1] + period / 2, time, ctrl), 1 / period


def ramp_table(ctrl, freq, spacing=0.025):
    """(ctrl V, f Hz) rows of a ramp's periods, each at least spacing above the last."""
    rows = [(ctrl[0], freq[0])]
    for volts, hertz in zip(ctrl[1:], freq[1:]):
        if volts >= rows[-1][0] + spacing:
            rows.append((volts, hertz))
    if len(rows) < 2:
        raise MeasureError("the control ramp gave fewer than two table rows")
    return np.array(rows)
