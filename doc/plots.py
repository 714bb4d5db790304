"""Datasheet plots from the waveforms of two pause runs: the lock before the
pause of one, and the pause of the other.

Usage: python3 doc/plots.py LOCK_RUN_FOLDER PAUSE_RUN_FOLDER
The folders are the run folders that `signoff sim` leaves under
build/signoff/, for example build/signoff/gavel_hold.sim.pause/spec/pause/tt_amp_0.6.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.bench import CARRIER_HZ, timing, waveforms  # noqa: E402
from measure.edges import average_frequency, crossings  # noqa: E402


def netlist_of(folder):
    """Which cells the run simulated from a layout extraction, from its cells.spice."""
    with open(os.path.join(folder, "cells.spice")) as cells:
        drawn = [line.split()[1].rstrip(",") for line in cells if line.startswith("* ") and "extracted" in line]
    return f"{' and '.join(drawn)} extracted" if drawn else "schematic"


def frequency_plot(axis, wave, level, ton):
    edges = crossings(wave["time"], wave["clk"], level)
    begin, freq = average_frequency(edges)
    axis.plot((begin - ton) * 1e6, (freq / CARRIER_HZ - 1) * 100, lw=0.8)
    axis.axhspan(-0.5, 0.5, color="tab:green", alpha=0.15)
    axis.set_ylabel("8-cycle f error (%)")


def supply_of(folder):
    """VDD of a run, from the .param line that signoff writes into its deck."""
    for line in open(os.path.join(folder, "run.sp")):
        if line.startswith(".param vdd="):
            return float(line.split("=")[1])
    raise SystemExit(f"{folder}: no .param vdd line")


def main(lock_folder, pause_folder):
    level = 0.5 * supply_of(lock_folder)
    ton, lock_end, _ = timing(lock_folder)
    lock = waveforms(lock_folder, "pause.txt")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    frequency_plot(top, lock, level, ton)
    top.set_ylim(-60, 20)
    bottom.plot((lock["time"] - ton) * 1e6, lock["vctrl"], lw=0.8)
    bottom.set_ylabel("VCTRL (V)")
    bottom.set_xlabel("time from carrier start (us)")
    bottom.set_xlim(0, (lock_end - ton) * 1e6)
    top.set_title(f"Lock from a discharged filter, {os.path.basename(lock_folder.rstrip('/'))} ({netlist_of(lock_folder)})")
    figure.tight_layout()
    figure.savefig(os.path.join(os.path.dirname(__file__), "lock.png"), dpi=90)

    level = 0.5 * supply_of(pause_folder)
    _, pause_start, pause_length = timing(pause_folder)
    pause = waveforms(pause_folder, "pause.txt")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    frequency_plot(top, pause, level, 0)
    top.set_ylim(-2, 2)
    top.axvspan(pause_start * 1e6, (pause_start + pause_length) * 1e6, color="grey", alpha=0.2)
    bottom.plot(pause["time"] * 1e6, pause["hold"], lw=0.8, label="HOLD")
    bottom.plot(pause["time"] * 1e6, pause["vctrl"], lw=0.8, label="VCTRL")
    bottom.legend(loc="center left")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    top.set_title(f"10 us pause, {os.path.basename(pause_folder.rstrip('/'))} ({netlist_of(pause_folder)})")
    top.set_xlim(pause_start * 1e6 - 6, None)
    figure.tight_layout()
    figure.savefig(os.path.join(os.path.dirname(__file__), "pause.png"), dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
