import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.bench import CARRIER_HZ, timing, waveforms  # noqa: E402
from measure.edges import average_frequency, crossings, reference_edges, reference_frequency  # noqa: E402

USAGE = "usage: python3 doc/plots.py LOCK_RUN_FOLDER PAUSE_RUN_FOLDER"
DPI = 90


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


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def lock_plot(folder, path, title=None):
    level = 0.5 * supply_of(folder)
    ton, lock_end, _ = timing(folder)
    lock = waveforms(folder, "pause.txt")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    frequency_plot(top, lock, level, ton)
    top.set_ylim(-60, 20)
    bottom.plot((lock["time"] - ton) * 1e6, lock["vctrl"], lw=0.8)
    bottom.set_ylabel("VCTRL (V)")
    bottom.set_xlabel("time from carrier start (us)")
    bottom.set_xlim(0, (lock_end - ton) * 1e6)
    top.set_title(title or f"Lock from a discharged filter, {os.path.basename(folder.rstrip('/'))} ({netlist_of(folder)})")
    save(figure, path)


def pause_plot(folder, path, title=None):
    level = 0.5 * supply_of(folder)
    _, pause_start, pause_length = timing(folder)
    pause = waveforms(folder, "pause.txt")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    frequency_plot(top, pause, level, 0)
    top.set_ylim(-2, 2)
    top.axvspan(pause_start * 1e6, (pause_start + pause_length) * 1e6, color="grey", alpha=0.2)
    bottom.plot(pause["time"] * 1e6, pause["hold"], lw=0.8, label="HOLD")
    bottom.plot(pause["time"] * 1e6, pause["vctrl"], lw=0.8, label="VCTRL")
    bottom.legend(loc="center left")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    top.set_title(title or f"10 us pause, {os.path.basename(folder.rstrip('/'))} ({netlist_of(folder)})")
    top.set_xlim(pause_start * 1e6 - 6, None)
    save(figure, path)


def long_hold_plot(edges, pause_start, hold_start, hold_end, limit_pct, path, title):
    """8-cycle frequency error against the 64 cycles before the pause, through a long pause."""
    f_ref = reference_frequency(edges, pause_start)
    begin, freq = average_frequency(edges)
    shown = begin >= reference_edges(edges, pause_start)[0]
    begin, error = begin[shown], (freq[shown] / f_ref - 1) * 100
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(begin * 1e6, error, lw=0.8)
    axis.axvline(pause_start * 1e6, color="black", ls=":", lw=0.8, label="pause start")
    axis.axvspan(hold_start * 1e6, hold_end * 1e6, color="grey", alpha=0.2, label="HOLD high")
    for sign in (-1, 1):
        axis.axhline(sign * limit_pct, color="tab:red", ls="--", lw=0.8)
    bound = 1.25 * max(limit_pct, float(np.max(np.abs(error))))
    axis.set_ylim(-bound, bound)
    axis.set_xlim(begin[0] * 1e6, edges[-1] * 1e6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("8-cycle f error (%)")
    axis.legend(loc="lower left")
    axis.set_title(title)
    save(figure, path)


def tuning_plot(curves, band_mhz, window_v, path, title):
    """f(VCTRL) curves as (label, style, ctrl_v, f_mhz), the tuning band and a compliance window."""
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for label, style, ctrl, freq in curves:
        axis.plot(ctrl, freq, style, lw=1.0, ms=3, label=label)
    for edge in band_mhz:
        axis.axhline(edge, color="tab:red", ls="--", lw=0.8)
    axis.axvspan(*window_v, color="tab:green", alpha=0.12, label="pump compliance, ss_cold")
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("f (MHz)")
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title(title)
    save(figure, path)


def threshold_plot(samples, windows, path, title):
    """Assert and release levels of each corner's mismatch samples as strips, with their windows.

    samples maps a corner to (assert_v, release_v) arrays; windows is
    ((assert_min, assert_max), (release_min, release_max)).
    """
    figure, axis = plt.subplots(figsize=(6, 3.4))
    spread = np.random.default_rng(0)
    for index, (corner, levels) in enumerate(samples.items()):
        for level, colour in zip(levels, ("tab:blue", "tab:orange")):
            jitter = index + spread.uniform(-0.15, 0.15, len(level))
            axis.plot(jitter, level, ".", color=colour, ms=4)
    for (low, high), colour, label in zip(windows, ("tab:blue", "tab:orange"), ("assert", "release")):
        axis.axhspan(low, high, color=colour, alpha=0.12, label=f"{label} window")
    axis.set_xticks(range(len(samples)), list(samples))
    axis.set_xlim(-0.5, len(samples) - 0.5)
    axis.set_ylabel("carrier peak (V)")
    axis.legend(loc="center right", fontsize=8)
    axis.set_title(title)
    save(figure, path)


def main(lock_folder, pause_folder):
    here = os.path.dirname(__file__)
    lock_plot(lock_folder, os.path.join(here, "lock.png"))
    pause_plot(pause_folder, os.path.join(here, "pause.png"))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(USAGE)
    main(*sys.argv[1:])
