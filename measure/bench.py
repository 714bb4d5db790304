"""Reading run folders: waveforms, timing, supply and the vco bench's transfer table."""
import os

import numpy as np

from measure.edges import MeasureError, read_wrdata

CARRIER_HZ = 12e6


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
    """ton, poff and plen as the deck wrote them."""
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


def waveforms(folder, name):
    data = read_wrdata(os.path.join(folder, name))
    return {key.replace("v(", "").replace(")", "").replace("xdut.", ""): value
            for key, value in data.items()}


def vco_transfer(output):
    """(ctrl V, f Hz) rows of the vco bench's staircase at mid trim, its steps 0 to 11,
    sorted by control voltage, from the table that the bench prints."""
    lines = output.splitlines()
    for index, line in enumerate(lines):
        if line.split()[:4] == ["Index", "time", "freq", "ctrlv"]:
            rows = [row.split() for row in lines[index + 2:index + 14]]
            if len(rows) != 12 or any(len(row) < 4 or row[0] != str(number) for number, row in enumerate(rows)):
                raise MeasureError("the vco transfer table has not rows 0 to 11 with values")
            table = np.array([[float(row[3]), float(row[2]) * 1e6] for row in rows])
            return table[np.argsort(table[:, 0])]
    raise MeasureError("no vco transfer table")
