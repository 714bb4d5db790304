import numpy as np
import pytest

from measure.edges import (MeasureError, crossings, duty_cycle, first_missing_edge,
                           hold_deviation, largest_window_error, lock_time, leave_error, pulses,
                           read_wrdata, reference_offset, settle_time, widest_pulse)

F = 12e6
T = 1 / F


def square(edges_up, edges_down, stop, step=0.05e-9, rise=0.1e-9):
    """Sampled 0/1 square wave with linear edges of `rise` centred on the given times."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for up in edges_up:
        later = [down for down in edges_down if down > up]
        down = later[0] if later else stop + 1
        ramp_up = np.clip((time - up) / rise + 0.5, 0, 1)
        ramp_down = np.clip((time - down) / rise + 0.5, 0, 1)
        value = np.maximum(value, ramp_up - ramp_down)
    return time, value


def periods_to_edges(periods, start=0.0):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


# EDGES

def test_crossings_interpolate_known_times():
    ups = np.array([10e-9, 93.3e-9, 176.6e-9])
    downs = ups + 40e-9
    time, value = square(ups, downs, 250e-9)
    assert np.allclose(crossings(time, value, 0.5), ups, atol=1e-12)
    assert np.allclose(crossings(time, value, 0.5, rising=False), downs, atol=1e-12)


def test_crossings_ignore_ringing_inside_band():
    time = np.linspace(0, 10, 1001)
    value = np.where(time < 5, 0.0, 1.0)
    value[(time > 2) & (time < 3)] = 0.52
    assert crossings(time, value, 0.5).size == 1


def test_pulses_and_widest():
    time, value = square([10e-9, 100e-9], [13e-9, 107e-9], 200e-9)
    found = pulses(time, value, 0.5)
    assert np.allclose(found[:, 1], [3e-9, 7e-9], atol=1e-12)
    assert widest_pulse((found,), 0, 50e-9) == pytest.approx(3e-9, abs=1e-12)
    assert widest_pulse((found,), 50e-9, 200e-9) == pytest.approx(7e-9, abs=1e-12)


def test_duty_cycle_known_value():
    ups = np.arange(20) * T
    time, value = square(ups, ups + 0.4 * T, 20 * T)
    assert duty_cycle(time, value, 0.5, 0) == pytest.approx(40, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.4, 0.6), (0.6, 0.4)])
def test_duty_cycle_keeps_to_its_window(first, second):
    ups = np.arange(40) * T
    highs = np.where(ups < 20 * T, first, second) * T
    time, value = square(ups, ups + highs, 40 * T)
    assert duty_cycle(time, value, 0.5, 0, 19.5 * T) == pytest.approx(first * 100, abs=0.05)
    assert duty_cycle(time, value, 0.5, 19.5 * T) == pytest.approx(second * 100, abs=0.05)


# LOCK

def test_lock_time_known_answer():
    slow = np.full(100, 1 / (0.95 * F))
    fast = np.full(200, T)
    edges = periods_to_edges(np.concatenate((slow, fast)), start=1e-6)
    # the first window wholly at 12 MHz starts at edge 100 and ends at edge 108
    assert lock_time(edges, F, 1e-6) == pytest.approx(edges[108] - 1e-6, rel=1e-9)


def test_lock_time_catches_factor_of_two():
    edges = periods_to_edges(np.full(300, 2 * T))
    with pytest.raises(MeasureError):
        lock_time(edges, F, 0)


def test_lock_time_needs_lock_to_the_end():
    periods = np.concatenate((np.full(150, T), np.full(40, 1 / (1.02 * F))))
    with pytest.raises(MeasureError):
        lock_time(periods_to_edges(periods), F, 0)


def test_lock_time_rejects_truncated_record():
    periods = np.concatenate((np.full(100, 1 / (0.9 * F)), np.full(12, T)))
    with pytest.raises(MeasureError):
        lock_time(periods_to_edges(periods), F, 0)


# SETTLING

def test_settle_time_known_answer():
    slow = np.full(60, 1 / (0.95 * F))
    fast = np.full(100, T)
    edges = periods_to_edges(np.concatenate((slow, fast)), start=1e-6)
    # the first window wholly at 12 MHz ends at edge 68, the 24th at edge 91
    assert settle_time(edges, F, 1e-6, 24) == pytest.approx(edges[91], rel=1e-12)


def test_settle_time_needs_the_tighter_band():
    edges = periods_to_edges(np.full(100, 1 / (1.002 * F)))
    assert lock_time(edges, F, 0) > 0
    with pytest.raises(MeasureError):
        settle_time(edges, F, 0, 24)


def test_settle_time_ignores_a_pass_through_the_band():
    # the frequency rises through the carrier, overshoots and comes back
    ratios = np.concatenate((np.linspace(0.9, 1.02, 40), np.full(30, 1.02), np.ones(60)))
    edges = periods_to_edges(1 / (ratios * F))
    settled = settle_time(edges, F, 0, 24)
    assert settled == pytest.approx(edges[70 + 8 + 23], rel=1e-12)


def test_settle_time_counts_from_start():
    edges = periods_to_edges(np.full(100, T))
    assert settle_time(edges, F, 0, 24) == pytest.approx(edges[31], rel=1e-12)
    assert settle_time(edges, F, edges[40] - T / 2, 24) == pytest.approx(edges[71], rel=1e-12)


def test_settle_time_rejects_short_record():
    edges = periods_to_edges(np.full(30, T))
    with pytest.raises(MeasureError):
        settle_time(edges, F, 0, 24)


# HOLD

def hold_edges(pause_ratios, before=80, after=40):
    """Edges at 12 MHz, then one block of 24 cycles per ratio inside the pause."""
    periods = [np.full(before, T)]
    for ratio in pause_ratios:
        periods.append(np.full(24, T / ratio))
    periods.append(np.full(after, T))
    edges = periods_to_edges(np.concatenate(periods))
    pause_start = edges[before] + 1e-12
    pause_end = edges[before + 24 * len(pause_ratios)] - 1e-12
    return edges, pause_start, pause_end


@pytest.mark.parametrize("ratio", [1.006, 0.994])
def test_hold_deviation_fast_and_slow(ratio):
    edges, start, end = hold_edges([ratio])
    deviation, reference = hold_deviation(edges, start, end)
    assert reference == pytest.approx(F, rel=1e-9)
    assert deviation == pytest.approx(0.6, abs=0.02)


@pytest.mark.parametrize("ratios", [(1.003, 0.993), (0.993, 1.003)])
def test_hold_deviation_takes_worst_in_either_order(ratios):
    edges, start, end = hold_edges(ratios)
    deviation, _ = hold_deviation(edges, start, end)
    assert deviation == pytest.approx(0.7, abs=0.02)


def test_hold_deviation_needs_64_cycles_before():
    edges, start, end = hold_edges([1.0], before=40)
    with pytest.raises(MeasureError):
        hold_deviation(edges, start, end)


def test_hold_deviation_rejects_output_that_stops():
    edges, start, end = hold_edges([1.0, 1.0])
    with pytest.raises(MeasureError):
        hold_deviation(edges[edges < start + 20 * T], start, end)


@pytest.mark.parametrize("ratio", [1.003, 0.997])
def test_reference_offset_known_answer(ratio):
    edges, start, _ = hold_edges([1.0], before=80)
    edges = edges[0] + (edges - edges[0]) / ratio
    assert reference_offset(edges, start / ratio, F) == pytest.approx(0.3, abs=0.005)


@pytest.mark.parametrize("ratio", [1.006, 0.994])
def test_reference_offset_rejects_unlocked_reference(ratio):
    # the loop is still 0.6% off in the last 8 cycles before the pause
    periods = np.concatenate((np.full(72, T), np.full(8, T / ratio), np.full(30, T)))
    edges = periods_to_edges(periods)
    with pytest.raises(MeasureError):
        reference_offset(edges, edges[80] + 1e-12, F)


def test_reference_offset_rejects_slow_acquisition():
    # frequency still climbing through the reference, every window off by more at the start
    periods = T / np.linspace(0.97, 1.0, 80)
    edges = periods_to_edges(np.concatenate((periods, np.full(30, T))))
    with pytest.raises(MeasureError):
        reference_offset(edges, edges[80] + 1e-12, F)


def test_reference_offset_needs_64_cycles():
    edges = periods_to_edges(np.full(60, T))
    with pytest.raises(MeasureError):
        reference_offset(edges, edges[-1] + 1e-12, F)


# GATE LEAD

def test_largest_window_error_keeps_its_sign():
    slow = [T * 1.02] * 8 + [T] * 40
    edges = periods_to_edges([T] * 80 + [T * 0.995] * 8 + slow)
    start = edges[88]
    assert largest_window_error(edges, F, start) == pytest.approx(100 * (1 / 1.02 - 1), rel=1e-6)
    assert largest_window_error(edges, F, edges[70]) == pytest.approx(100 * (1 / 1.02 - 1), rel=1e-6)


def test_largest_window_error_needs_a_window():
    edges = periods_to_edges([T] * 20)
    with pytest.raises(MeasureError):
        largest_window_error(edges, F, edges[15])


def test_first_missing_edge():
    ref = np.arange(100) * T + 3e-9
    pause_start = 50 * T
    kept = ref[ref < pause_start + 20 * T]
    assert first_missing_edge(kept, T, pause_start, pause_start + 120 * T) == pytest.approx(ref[70], rel=1e-9)


def test_first_missing_edge_raises_when_none_is_missing():
    ref = np.arange(300) * T + 3e-9
    pause_start = 50 * T
    with pytest.raises(MeasureError):
        first_missing_edge(ref, T, pause_start, pause_start + 120 * T)


# LEAVE ERROR

def pfd_pulses(ref, fb, overlap=0.5e-9):
    """Ideal sequential PFD answer: UP from each REF edge, DN from each FB edge."""
    up, down = [], []
    for r, f in zip(ref, fb):
        end = max(r, f) + overlap
        up.append((r, end - r))
        down.append((f, end - f))
    return np.array(up), np.array(down)


@pytest.mark.parametrize("phase", [12e-9, -12e-9])
def test_leave_error_zero_for_true_pulses(phase):
    ref = 1e-6 + np.arange(40) * T
    fb = ref + phase
    up, down = pfd_pulses(ref, fb)
    assert leave_error(ref, fb, up, down, 0.99e-6, ref[-1] + T, T) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("phase", [12e-9, -12e-9])
def test_leave_error_catches_swapped_pulses(phase):
    ref = 1e-6 + np.arange(40) * T
    fb = ref + phase
    up, down = pfd_pulses(ref, fb)
    error = leave_error(ref, fb, down, up, 0.99e-6, ref[-1] + T, T)
    assert error == pytest.approx(2 * abs(phase), rel=1e-6)


def test_leave_error_wrong_way_pulse_after_release_between_edges():
    # FB lags REF by 34 ns, but a register released between REF and FB
    # answers the FB edge first with a DN of T - 34 ns.
    phase = 34e-9
    ref = 1e-6 + np.arange(30) * T
    fb = ref + phase
    up, down = pfd_pulses(ref, fb)
    up[0] = (fb[0] + T - (T - phase), 0.5e-9)
    down[0] = (fb[0], T - phase)
    error = leave_error(ref, fb, up, down, ref[0] + 1e-9, ref[-1] + T, T)
    assert error > 40e-9


def test_leave_error_counts_missing_pulse_whole():
    ref = 1e-6 + np.arange(30) * T
    fb = ref + 20e-9
    up, down = pfd_pulses(ref, fb)
    error = leave_error(ref, fb, up[1:], down[1:], 0.99e-6, ref[-1] + T, T)
    assert error == pytest.approx(20e-9, rel=1e-6)


# FILES

def write(path, text):
    path.write_text(text)
    return str(path)


def test_read_wrdata(tmp_path):
    path = write(tmp_path / "ok.txt", "time v(clk)\n0 0\n1e-9 1.2\n2e-9 0\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(clk)"]
    assert data["v(clk)"][1] == 1.2


@pytest.mark.parametrize("text", [
    "time v(clk)\n0 0\n1e-9 1.2\n2e-9\n",        # truncated last line
    "time v(clk)\n0 0\n1e-9 abc\n",               # garbled value
    "v(clk)\n0\n1\n",                             # no time column
    "time v(clk)\n0 0\n0 1.2\n",                  # time stands still
    "",                                           # empty file
])
def test_read_wrdata_rejects_bad_files(tmp_path, text):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path / "bad.txt", text))
