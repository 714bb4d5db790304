import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure.bench import ramp_table, vco_ramp
from measure.edges import (MeasureError, average_frequency, crossings, lock_time,
                           read_wrdata, reference_frequency, reference_offset)
from measure.pause import hold_assert
from model import run as model
from model.run import ModelError
from model.spice import deck, inline_text, need, simulate

CARRIER_HZ = 12e6
LOCK_AMPLITUDE = 1.5
HOLD_AMPLITUDES = (0.6, 1.5)
TON = 1e-6

WORKERS = 3

# The leakage corner. Its pause runs give the error that the 250 us hold
# starts from, so they run here alone.
HOLD_CORNER = "ff_hot"

# Block decks. The pfd and vco decks are cut to what the model reads.
BLOCK_DECKS = {
    "tune": "benches/tune.sp",
    "envelope": "benches/envelope.sp",
    "envelope_pause": "benches/envelope_pause.sp",
    "envelope_start": "benches/envelope_start.sp",
    "slicer_delay": "benches/slicer_delay.sp",
    "pfd": "benches/pfd_pulse.sp",
    "vco": "benches/vco_ramp.sp",
    "filter": "benches/filter.sp",
}

LOCK_DECK = """\
.param amp={amp} ton={ton} poff={poff} plen=10u
.include benches/top.inc
.ic v(xdut.vctrl)=0 v(xdut.xloop_filter.n1)=0 v(xdut.xvco.ramp)=0
.save v(clk) v(hold)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep_c {stop} 0 $&tmax_c
wrdata wave.txt v(clk) v(hold)
.endc
"""

# Lock runs end 8.5 us after carrier start, time for the slowest lock at
# 1.5 V peak (6.1 us at ss_cold) and its 24 settled cycles. The pause runs
# start the pause 10.5 us after carrier start, after the lock (4.4 us at most
# at ff_hot) and the 64 reference cycles, and end 2.5 us into it, past
# HOLD and its first 8-cycle window.
LOCK_STOP = 9.5e-6
PAUSE_START = 11.5e-6
PAUSE_STOP = 14e-6


# The model reads the assert delay from the 0.6 V pause alone, so the
# envelope_pause deck stops before its 1.5 V pause at reltol 1e-5, which
# serves only the lv rows.
BLOCK_UNTIL = {"envelope_pause": "* PAUSE FROM 1.5 V"}

# HOLD's release at carrier start, which sets the start of the lock, lags the
# ring-up crossing of the release level by more than the assert delay, so the
# model takes it from the start-up deck at the lock's amplitude.
BLOCK_PARAMS = {"envelope_start": {"amp": LOCK_AMPLITUDE}}


# SIMULATION
def block(folder, name):
    return deck(folder, name, BLOCK_DECKS[name], "gavel-hold model bench", BLOCK_UNTIL.get(name),
                BLOCK_PARAMS.get(name))


# TRANSISTOR RUNS
def whole_circuit(folder, name, amplitude, pause_start, stop):
    body = LOCK_DECK.format(amp=amplitude, ton=TON, poff=pause_start, stop=stop)
    _, _, where = simulate(folder, name, inline_text(body), "gavel-hold model bench")
    wave = read_wrdata(os.path.join(where, "wave.txt"))
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    return wave["time"], crossings(wave["time"], wave["v(clk)"], level), wave["v(hold)"], level


def hold_error(time, clk, hold, level, pause_start):
    """Signed error of the first 8-cycle window after HOLD against the 64 cycles before the pause,
    which must be locked to the carrier within 0.5%, as in the pause bench."""
    reference_offset(clk, pause_start, CARRIER_HZ)
    f_ref = reference_frequency(clk, pause_start)
    asserted = hold_assert(time, hold, level, pause_start, time[-1])
    begin, freq = average_frequency(clk)
    after = np.flatnonzero(begin >= asserted)
    if after.size == 0:
        raise MeasureError("no 8-cycle window after HOLD")
    return freq[after[0]] / f_ref - 1


# PARAMETERS OF THE MODEL
def write_params(path, blocks, table, leak_sign=1.0):
    """The model's parameter file. The tune bench bounds the VCTRL leakage
    without its sign, so the sign is chosen by the caller."""
    tune, envelope, envelope_pause, envelope_start, slicer, pfd, filt = blocks
    icp_up = need(tune, "tune", "icp_up_ua") * 1e-6
    icp_dn = need(tune, "tune", "icp_dn_ua") * 1e-6
    lines = [
        f"icp_up {icp_up:.6e}",
        f"icp_dn {icp_dn:.6e}",
        f"leak {leak_sign * need(tune, 'tune', 'leak_total_na') * 1e-9:.6e}",
        f"r1 {need(filt, 'filter', 'r1_ohm'):.6e}",
        f"c1 {need(filt, 'filter', 'c1_f'):.6e}",
        f"c2 {need(filt, 'filter', 'c2_f'):.6e}",
    ]
    lines += [f"vco {ctrl:.6f} {freq:.6e}" for ctrl, freq in table]
    lines += [
        f"env_assert {need(envelope, 'envelope', 'assert_v'):.6f}",
        f"env_release {need(envelope, 'envelope', 'release_v'):.6f}",
        f"env_delay {need(envelope_pause, 'envelope_pause', 'assert_delay_us') * 1e-6:.6e}",
        f"env_release_delay {need(envelope_start, 'envelope_start', 'lag_us') * 1e-6:.6e}",
        f"slicer 0.137 {need(slicer, 'slicer_delay', 'delay_0v137_ns') * 1e-9:.6e}",
        f"slicer 0.2 {need(slicer, 'slicer_delay', 'delay_0v2_ns') * 1e-9:.6e}",
        f"slicer 1.5 {need(slicer, 'slicer_delay', 'delay_1v5_ns') * 1e-9:.6e}",
        f"pfd_reset {need(pfd, 'pfd', 'reset_pulse_ns') * 1e-9:.6e}",
        f"carrier_hz {CARRIER_HZ:.6e}",
        "q 30",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return (icp_up + icp_dn) / 2


def kvco_at(table, freq=CARRIER_HZ):
    """Slope of the transfer table in Hz/V over the segment that holds freq."""
    for (v0, f0), (v1, f1) in zip(table, table[1:]):
        if f0 <= freq <= f1:
            return (f1 - f0) / (v1 - v0)
    raise MeasureError(f"the VCO does not reach {freq / 1e6:g} MHz over its table")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    hold_corner = os.environ["SIGNOFF_CORNER"] == HOLD_CORNER

    # The transistor runs are the long ones, so they start first, and the
    # block runs take the workers left.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        if hold_corner:
            pauses = {amplitude: pool.submit(whole_circuit, folder, f"pause_{amplitude}", amplitude,
                                             PAUSE_START, PAUSE_STOP)
                      for amplitude in HOLD_AMPLITUDES}
        else:
            lock_run = pool.submit(whole_circuit, folder, "lock", LOCK_AMPLITUDE, 1.0, LOCK_STOP)
        runs = {name: pool.submit(block, folder, name) for name in BLOCK_DECKS}
        results = {name: run.result() for name, run in runs.items()}

        # MODEL PARAMETERS
        wave = read_wrdata(os.path.join(results["vco"][2], "vco.txt"))
        level = float(os.environ["SIGNOFF_VDD"]) / 2
        table = ramp_table(*vco_ramp(wave["time"], wave["v(out)"], wave["v(ctrl)"], level))
        blocks = [results[name][0] for name in ["tune", "envelope", "envelope_pause", "envelope_start",
                                                 "slicer_delay", "pfd", "filter"]]
        params = os.path.join(folder, "params.txt")
        icp = write_params(params, blocks, table)
        figures = dict(icp_ua=icp * 1e6, kvco_mhz_v=kvco_at(table) / 1e6)

        # TRANSISTOR FIGURES AND THE MODEL'S
        if hold_corner:
            errors = {}
            for amplitude, run in pauses.items():
                time, clk, hold, level = run.result()
                errors[amplitude] = hold_error(time, clk, hold, level, PAUSE_START)
                if amplitude == LOCK_AMPLITUDE:
                    transistor_lock = lock_time(clk[clk <= PAUSE_START], CARRIER_HZ, TON) * 1e6
            # The leakage then drifts the held frequency further the same way.
            worse = max(errors, key=lambda amplitude: abs(errors[amplitude]))
            hold_params = os.path.join(folder, "params_hold.txt")
            write_params(hold_params, blocks, table, 1.0 if errors[worse] >= 0 else -1.0)
            figures.update(hold_error_pct=errors[worse] * 100, hold_amp_v=worse,
                           hold250_dev_pct=model.hold250_dev_pct(hold_params, os.path.join(folder, "model_hold"),
                                                                 errors[worse]))
        else:
            _, clk, _, _ = lock_run.result()
            transistor_lock = lock_time(clk, CARRIER_HZ, TON) * 1e6

    model_lock = model.lock_time_us(params, os.path.join(folder, "model_lock"), LOCK_AMPLITUDE)
    figures.update(lock_transistor_us=transistor_lock, lock_model_us=model_lock,
                   lock_err_pct=abs(model_lock / transistor_lock - 1) * 100)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ModelError, ValueError, KeyError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
