"""Reading a whole-circuit run folder: waveforms, timing and supply."""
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
