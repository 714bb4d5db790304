import sys

from measure.bench import CARRIER_HZ, run_folder, settle_times, supply, timing, waveforms
from measure.edges import (MeasureError, crossings, duty_cycle, first_missing_edge,
                           hold_deviation, largest_window_error, leave_error, lock_time, pulses,
                           reference_offset, settle_time, widest_pulse)

HOLD_LIMIT_PCT = 1.0
PRE_HOLD = 0.3e-6

# Settling test of benches/pause.sp, which starts the pause and ends the run
SETTLE_TOLERANCE = 0.001
LOCK_WINDOWS = 24
RELOCK_WINDOWS = 16
SETTLE_AGREEMENT = 1e-9
SETTLE_BORDER = 0.05  # share of the band within which the deck's and the record's readings may differ


def figures(wave, level, carrier_start, pause_start, pause_length):
    """Lock and pause figures from the waveforms of one run, and the reasons for any missing.

    The run has no figure at all unless the 64 cycles before the pause are locked.
    Lock time and duty are taken on the output before the pause.
    """
    time = wave["time"]
    period = 1 / CARRIER_HZ
    pause_end = pause_start + pause_length
    clk = crossings(time, wave["clk"], level)
    ref = crossings(time, wave["ref"], level)
    up = pulses(time, wave["up"], level)
    down = pulses(time, wave["dn"], level)
    result = {"reference_dev_pct": reference_offset(clk, pause_start, CARRIER_HZ)}
    missing = {}

    def attempt(name, compute):
        try:
            result[name] = compute()
        except MeasureError as error:
            missing[name] = str(error)

    attempt("lock_time_us", lambda: lock_time(clk[clk <= pause_start], CARRIER_HZ, carrier_start) * 1e6)
    if "lock_time_us" in result:
        locked = carrier_start + result["lock_time_us"] * 1e-6
        attempt("duty_pct", lambda: duty_cycle(time, wave["clk"], level, locked, pause_start))
    attempt("hold_assert", lambda: hold_assert(time, wave["hold"], level, pause_start, pause_end))
    attempt("release", lambda: reset_release(time, wave, level, pause_end))
    if "hold_assert" in result:
        asserted = result["hold_assert"]
        attempt("gate_lead_ns", lambda: (first_missing_edge(ref, period, pause_start, pause_end) - asserted) * 1e9)
        result["enter_pulse_ns"] = widest_pulse((up, down), pause_start, asserted) * 1e9
        result["pre_hold_pulse_ns"] = widest_pulse((up, down), asserted - PRE_HOLD, asserted) * 1e9
    attempt("hold_dev_pct", lambda: hold_deviation(clk, pause_start, pause_end)[0])
    if "release" in result:
        release = result["release"]
        attempt("leave_error_ns",
                lambda: leave_error(ref, clk, up, down, release, time[-1], period) * 1e9)
    attempt("relock_us", lambda: lock_time(clk, CARRIER_HZ, pause_end) * 1e6)
    attempt("relock_error_pct", lambda: largest_window_error(clk, CARRIER_HZ, pause_end))
    return result, missing


def check_settling(wave, level, carrier_start, pause_start, pause_length, settled, resettled):
    """Fail the run unless each settling time that the deck acted on is the one in its record.

    The deck prints its times to six digits, 0.1 ns at these times, and a
    miscounted edge would move one by a whole carrier period. meas keeps 7
    digits of an edge time, about 10 ps late in a run, so a window within a
    few hundredths of the band's edge may fall on either side of it in the
    deck; the record's settling time is therefore also taken with the band
    that much narrower and wider, and the deck's may equal any of the three.
    """
    time = wave["time"]
    clk = crossings(time, wave["clk"], level)
    if settled is not None:
        found = agreeing(settled, lambda band: settle_time(clk[clk <= pause_start], CARRIER_HZ, carrier_start,
                                                           LOCK_WINDOWS, band))
        if abs(found - settled) > SETTLE_AGREEMENT:
            raise MeasureError(f"the deck started the pause on settling at {settled * 1e6:.4f} us, "
                               f"the record settles at {found * 1e6:.4f} us")
    if resettled is not None:
        pause_end = pause_start + pause_length
        fall = crossings(time, wave["hold"], level, rising=False)
        fall = fall[fall > pause_end]
        if fall.size == 0:
            raise MeasureError("the deck ended the run on settling, but HOLD never drops after the pause")
        found = agreeing(resettled, lambda band: settle_time(clk, CARRIER_HZ, fall[0], RELOCK_WINDOWS, band))
        if abs(found - resettled) > SETTLE_AGREEMENT:
            raise MeasureError(f"the deck ended the run on settling at {resettled * 1e6:.4f} us, "
                               f"the record settles at {found * 1e6:.4f} us")


def agreeing(deck_time, settle):
    """The record's settling time in the band, or in the band narrowed or widened by
    SETTLE_BORDER where that one is the deck's."""
    found = settle(SETTLE_TOLERANCE)
    if abs(found - deck_time) <= SETTLE_AGREEMENT:
        return found
    for scale in (1 - SETTLE_BORDER, 1 + SETTLE_BORDER):
        try:
            other = settle(SETTLE_TOLERANCE * scale)
        except MeasureError:
            continue
        if abs(other - deck_time) <= SETTLE_AGREEMENT:
            return other
    return found


def hold_assert(time, hold, level, pause_start, pause_end):
    rise = crossings(time, hold, level, rising=True)
    asserted = rise[(rise > pause_start) & (rise < pause_end)]
    if asserted.size != 1:
        raise MeasureError(f"HOLD asserted {asserted.size} times in the pause, not once")
    return asserted[0]


def reset_release(time, wave, level, pause_end):
    """Fall of the PFD reset net after HOLD drops at the end of the pause."""
    fall = crossings(time, wave["hold"], level, rising=False)
    released = fall[fall > pause_end]
    if released.size != 1:
        raise MeasureError(f"HOLD released {released.size} times after the pause, not once")
    reset = crossings(time, wave["xpfd.rst"], level, rising=False)
    reset = reset[reset > released[0]]
    if reset.size == 0:
        raise MeasureError("the reset net never releases after the pause")
    return reset[0]


def main():
    folder = run_folder()
    carrier_start, pause_start, pause_length = timing(folder)
    wave = waveforms(folder, "pause.txt")
    check_settling(wave, supply() / 2, carrier_start, pause_start, pause_length, *settle_times(folder))
    result, missing = figures(wave, supply() / 2, carrier_start, pause_start, pause_length)
    gated = "hold_assert" in result and "release" in result
    for name in ("hold_assert", "release"):
        result.pop(name, None)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    for name, reason in missing.items():
        print(f"pause: no {name}: {reason}", file=sys.stderr)
    ok = (gated and "relock_us" in result
          and result.get("hold_dev_pct", HOLD_LIMIT_PCT + 1) <= HOLD_LIMIT_PCT)
    print(f"function_ok = {int(ok)}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"pause: {error}")
