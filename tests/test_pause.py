import numpy as np
import pytest

from measure.bench import settle_times
from measure.edges import MeasureError, crossings, settle_time
from measure.pause import LOCK_WINDOWS, RELOCK_WINDOWS, check_settling

F = 12e6
T = 1 / F
LEVEL = 0.6
START = 1e-6
PAUSE = 9e-6
LENGTH = 4e-6
RELEASE = PAUSE + LENGTH + 0.5e-6


def pause_wave(step=0.1e-9, stop=19e-6):
    """Clock that acquires from 0.95 F, holds F through the pause and dips
    to 0.98 F for 20 cycles after HOLD drops; HOLD high from 1 us into the pause."""
    periods = np.concatenate((np.full(60, 1 / (0.95 * F)), np.full(400, T)))
    edges = START + np.concatenate(([0.0], np.cumsum(periods)))
    after = edges > RELEASE
    dip = np.flatnonzero(after)[:20]
    shift = np.zeros_like(edges)
    shift[dip[0]:] = np.cumsum(np.where(np.isin(np.arange(dip[0], edges.size), dip),
                                        T / 0.98 - T, 0.0))
    edges = edges + shift
    time = np.arange(0, stop, step)
    phase = np.interp(time, edges, np.arange(edges.size), left=-0.5)
    clk = np.where(np.mod(phase, 1) < 0.5, 2 * LEVEL, 0.0)
    hold = np.where((time > PAUSE + 1e-6) & (time < RELEASE), 2 * LEVEL, 0.0)
    return {"time": time, "clk": clk, "hold": hold}


@pytest.fixture(scope="module")
def wave():
    return pause_wave()


def record_times(wave):
    clk = crossings(wave["time"], wave["clk"], LEVEL)
    settled = settle_time(clk[clk <= PAUSE], F, START, LOCK_WINDOWS)
    fall = crossings(wave["time"], wave["hold"], LEVEL, rising=False)
    resettled = settle_time(clk, F, fall[0], RELOCK_WINDOWS)
    return settled, resettled


def test_record_settles_where_built(wave):
    settled, resettled = record_times(wave)
    assert START + 60 / (0.95 * F) + 31 * T == pytest.approx(settled, abs=0.2e-9)
    assert RELEASE + 20 * T < resettled < RELEASE + 60 * T


def test_check_settling_accepts_the_deck_times(wave):
    settled, resettled = record_times(wave)
    check_settling(wave, LEVEL, START, PAUSE, LENGTH, settled + 0.05e-9, resettled - 0.05e-9)
    check_settling(wave, LEVEL, START, PAUSE, LENGTH, None, None)


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("offset", [-T, T])
def test_check_settling_rejects_a_miscounted_edge(wave, which, offset):
    times = list(record_times(wave))
    times[which] += offset
    with pytest.raises(MeasureError):
        check_settling(wave, LEVEL, START, PAUSE, LENGTH, *times)


def test_check_settling_needs_hold_to_drop(wave):
    _, resettled = record_times(wave)
    stuck = dict(wave, hold=np.where(wave["time"] > PAUSE + 1e-6, 2 * LEVEL, 0.0))
    with pytest.raises(MeasureError):
        check_settling(stuck, LEVEL, START, PAUSE, LENGTH, None, resettled)


def test_check_settling_rejects_a_deck_time_that_never_settles(wave):
    settled, _ = record_times(wave)
    with pytest.raises(MeasureError):
        check_settling(wave, LEVEL, START, settled - 10 * T, LENGTH, settled, None)


# FILES

def test_settle_times_reads_both(tmp_path):
    (tmp_path / "settle.txt").write_text("7.72638E-06 2.50597E-05\n")
    assert settle_times(str(tmp_path)) == pytest.approx((7.72638e-6, 2.50597e-5))


def test_settle_times_zero_is_none(tmp_path):
    (tmp_path / "settle.txt").write_text("0 2.50597E-05\n")
    assert settle_times(str(tmp_path)) == (None, pytest.approx(2.50597e-5))


@pytest.mark.parametrize("text", [
    "7.72638E-06\n",                # one time
    "7.72638E-06 2.5E-05 1\n",      # three
    "7.72638E-06 abc\n",            # garbled
    "-1 2.5E-05\n",                 # negative
    "",                             # empty
])
def test_settle_times_rejects_bad_files(tmp_path, text):
    (tmp_path / "settle.txt").write_text(text)
    with pytest.raises(MeasureError):
        settle_times(str(tmp_path))


def test_settle_times_needs_the_file(tmp_path):
    with pytest.raises(MeasureError):
        settle_times(str(tmp_path))


def test_check_settling_accepts_a_window_at_the_band_edge():
    # one slow cycle after the dip puts some of its windows just outside the band, by
    # less than the sampling of the record moves them
    wave = pause_wave()
    clk = crossings(wave["time"], wave["clk"], LEVEL)
    late = clk[clk > RELEASE + 24 * T][0]
    slow = T * 0.001 * 0.98 * 8
    time = wave["time"]
    shifted = np.interp(time, time + np.where(time > late, slow, 0.0), wave["clk"])
    edge = dict(wave, clk=shifted)
    fall = crossings(time, edge["hold"], LEVEL, rising=False)
    edges = crossings(time, shifted, LEVEL)
    strict = settle_time(edges, F, fall[0], RELOCK_WINDOWS, 0.001)
    loose = settle_time(edges, F, fall[0], RELOCK_WINDOWS, 0.00105)
    assert strict > loose
    settled, _ = record_times(edge)
    check_settling(edge, LEVEL, START, PAUSE, LENGTH, settled, loose)
    check_settling(edge, LEVEL, START, PAUSE, LENGTH, settled, strict)
    with pytest.raises(MeasureError):
        check_settling(edge, LEVEL, START, PAUSE, LENGTH, settled, strict + T)
