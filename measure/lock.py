"""Lock time and duty cycle of a lock run."""
import sys

from measure.bench import CARRIER_HZ, run_folder, supply, timing, waveforms
from measure.edges import MeasureError, crossings, duty_cycle, lock_time


def main():
    folder = run_folder()
    level = supply() / 2
    ton, _, _ = timing(folder)
    wave = waveforms(folder, "lock.txt")
    edges = crossings(wave["time"], wave["clk"], level)
    locked = lock_time(edges, CARRIER_HZ, ton)
    duty = duty_cycle(wave["time"], wave["clk"], level, ton + locked)
    print(f"lock_time_us = {locked * 1e6:.4f}")
    print(f"duty_pct = {duty:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"lock: {error}")
