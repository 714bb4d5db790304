import numpy as np


class MeasureError(RuntimeError):
    """A waveform or edge list that cannot give the figure asked for."""


def read_wrdata(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, whose first column is the scale that must rise."""
    with open(path) as handle:
        names = handle.readline().split()
        if len(names) < 2 or names[0] != scale:
            raise MeasureError(f"{path}: no header line with {scale} first")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable data: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(names)} names")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {scale} does not increase")
    return {name.lower(): data[:, i] for i, name in enumerate(names)}


def crossings(time, value, level, rising=True, hysteresis=0.1):
    """Times at which value crosses level, with a band of +-hysteresis*level.

    An edge counts only once the signal has left the band on the far side, so
    ringing near the threshold gives one edge. The time is interpolated at level.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    low, high = level * (1 - hysteresis), level * (1 + hysteresis)
    sign = 1.0 if rising else -1.0
    edges = []
    armed = None
    for i in range(1, len(value)):
        v = value[i]
        if armed is None:
            armed = (v < low) if rising else (v > high)
            continue
        if armed:
            if (rising and v > high) or (not rising and v < low):
                j = i
                while j > 0 and sign * (value[j - 1] - level) > 0:
                    j -= 1
                if j == 0:
                    raise MeasureError("edge without a start below the level")
                t0, t1, v0, v1 = time[j - 1], time[j], value[j - 1], value[j]
                edges.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
                armed = False
        elif (rising and v < low) or (not rising and v > high):
            armed = True
    return np.array(edges)


def pulses(time, value, level):
    """(start, width) of every high pulse that both starts and ends in the record."""
    up = crossings(time, value, level, rising=True)
    down = crossings(time, value, level, rising=False)
    result = []
    for start in up:
        later = down[down > start]
        if later.size:
            result.append((start, later[0] - start))
    return np.array(result).reshape(-1, 2)


def average_frequency(edges, cycles=8):
    """Start time and mean frequency of every run of `cycles` periods."""
    edges = np.asarray(edges, float)
    if edges.size <= cycles:
        raise MeasureError(f"{edges.size} edges, fewer than {cycles + 1}")
    span = edges[cycles:] - edges[:-cycles]
    if np.any(span <= 0):
        raise MeasureError("edge times do not increase")
    return edges[:-cycles], cycles / span


def lock_time(edges, carrier_hz, start, tolerance=0.005, cycles=8, settled=16):
    """Time from `start` until the 8-cycle average stays within tolerance.

    The figure is the end of the first window after which every window holds,
    so it never credits lock before the averaging window is complete. At least
    `settled` windows must follow, or the record is too short to tell.
    """
    begin, freq = average_frequency(edges, cycles)
    keep = begin >= start
    begin, freq = begin[keep], freq[keep]
    if begin.size == 0:
        raise MeasureError("no edge after the start time")
    good = np.abs(freq / carrier_hz - 1) <= tolerance
    if not good[-1]:
        raise MeasureError("not locked at the end of the record")
    bad = np.flatnonzero(~good)
    first = 0 if bad.size == 0 else bad[-1] + 1
    if good.size - first < settled:
        raise MeasureError(f"only {good.size - first} locked windows at the end of the record")
    edges = np.asarray(edges, float)
    index = np.flatnonzero(edges >= start)[0] + first
    return edges[index + cycles] - start


def settle_time(edges, carrier_hz, start, windows, tolerance=0.001, cycles=8):
    """End of the first run of `windows` consecutive 8-cycle windows, starting at
    or after `start`, that are all within tolerance of the carrier.

    This is the test by which the pause deck starts the pause and ends the run.
    """
    edges = np.asarray(edges, float)
    edges = edges[edges >= start]
    if edges.size <= cycles:
        raise MeasureError(f"{edges.size} edges after {start:.4g} s, fewer than {cycles + 1}")
    begin, freq = average_frequency(edges, cycles)
    run = 0
    for index, good in enumerate(np.abs(freq / carrier_hz - 1) <= tolerance):
        run = run + 1 if good else 0
        if run == windows:
            return edges[index + cycles]
    raise MeasureError(f"no {windows} consecutive windows within {tolerance * 100:g}% of the carrier")


def reference_edges(edges, pause_start, reference=64):
    """The reference + 1 edges that end at the last edge before the pause."""
    edges = np.asarray(edges, float)
    before = edges[edges <= pause_start]
    if before.size <= reference:
        raise MeasureError(f"{before.size} edges before the pause, the reference needs {reference + 1}")
    return before[-reference - 1:]


def reference_offset(edges, pause_start, carrier_hz, tolerance=0.005, cycles=8, reference=64):
    """Worst |f8 / carrier - 1| in percent over the windows of the reference.

    The reference is the `reference` cycles that end at the last edge before the
    pause. Every 8-cycle window inside it must be within tolerance of the
    carrier, or the pause has no locked state to hold.
    """
    _, freq = average_frequency(reference_edges(edges, pause_start, reference), cycles)
    worst = float(np.max(np.abs(freq / carrier_hz - 1)))
    if worst > tolerance:
        raise MeasureError(f"reference not locked: a window is {worst * 100:.3f}% off the carrier")
    return worst * 100


def reference_frequency(edges, pause_start, reference=64):
    """Mean frequency of the `reference` cycles that end at the last edge before the pause."""
    span = reference_edges(edges, pause_start, reference)
    return reference / (span[-1] - span[0])


def hold_deviation(edges, pause_start, pause_end, cycles=8, reference=64):
    """Largest |f8 / f64 - 1| in percent, for 8-cycle windows inside the pause.

    The reference is the mean frequency of the `reference` cycles that end at the
    last edge before the pause starts.
    """
    edges = np.asarray(edges, float)
    f_ref = reference_frequency(edges, pause_start, reference)
    begin, freq = average_frequency(edges, cycles)
    inside = (begin >= pause_start) & (edges[cycles:] <= pause_end)
    if not np.any(inside):
        raise MeasureError("no complete 8-cycle window inside the pause")
    if edges[-1] < pause_end:
        raise MeasureError("output edges stop before the pause ends")
    return float(np.max(np.abs(freq[inside] / f_ref - 1)) * 100), f_ref


def largest_window_error(edges, carrier_hz, start, cycles=8):
    """Signed f8 / carrier - 1 in percent of the window furthest from the carrier, of the
    windows that begin at or after `start`."""
    begin, freq = average_frequency(edges, cycles)
    error = freq[begin >= start] / carrier_hz - 1
    if error.size == 0:
        raise MeasureError("no complete 8-cycle window after the start time")
    return float(error[np.argmax(np.abs(error))] * 100)


def first_missing_edge(ref_edges, period, pause_start, pause_end):
    """Expected time of the first reference edge that does not come in a pause.

    Edges are expected one carrier period apart from the last edge before the
    pause; an edge counts if it lies within half a period of its expected time.
    A pause in which no edge goes missing has no such time, and raises.
    """
    ref_edges = np.asarray(ref_edges, float)
    before = ref_edges[ref_edges <= pause_start]
    if before.size < 2:
        raise MeasureError("no reference edges before the pause")
    expected = before[-1]
    while True:
        expected += period
        if expected >= pause_end:
            raise MeasureError("no reference edge goes missing in the pause")
        near = np.abs(ref_edges - expected) < period / 2
        if not np.any(near):
            return expected
        expected = ref_edges[near][0]


def widest_pulse(pulse_lists, start, stop):
    """Widest pulse starting in [start, stop) among the (start, width) arrays."""
    widest = 0.0
    for pulse in pulse_lists:
        chosen = pulse[(pulse[:, 0] >= start) & (pulse[:, 0] < stop)]
        if chosen.size:
            widest = max(widest, float(chosen[:, 1].max()))
    return widest


def leave_error(ref_edges, fb_edges, up, down, release, stop, period):
    """Largest difference between the PFD's pulses and the phase error.

    For every reference edge after `release`, the phase error is the time from
    that edge to the nearest feedback edge, wrapped to +-period/2 (positive when
    feedback lags). The PFD answers with an UP pulse starting at the earlier edge
    when feedback lags and a DN pulse when it leads; both also carry the short
    reset overlap. The net width UP - DN is compared with the phase error. Any
    pulse left over after pairing counts with its whole width.
    """
    ref_edges = np.asarray(ref_edges, float)
    fb_edges = np.asarray(fb_edges, float)
    if fb_edges.size == 0:
        raise MeasureError("no feedback edges")
    used_up = np.zeros(len(up), bool)
    used_down = np.zeros(len(down), bool)
    worst = 0.0
    cycles = 0
    last = release
    for edge in ref_edges[(ref_edges > release) & (ref_edges < stop - period)]:
        last = edge
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        phase = (nearest - edge + period / 2) % period - period / 2
        feedback = edge + phase
        width = {}
        for name, pulse, used, at in (("up", up, used_up, edge), ("down", down, used_down, feedback)):
            match = np.flatnonzero((np.abs(pulse[:, 0] - at) < period / 4) & ~used) if len(pulse) else []
            width[name] = 0.0
            if len(match):
                used[match[0]] = True
                width[name] = float(pulse[match[0], 1])
        worst = max(worst, abs(width["up"] - width["down"] - phase))
        cycles += 1
    if cycles == 0:
        raise MeasureError("no reference edge after the release")
    for pulse, used in ((up, used_up), (down, used_down)):
        if len(pulse):
            spare = pulse[~used & (pulse[:, 0] > release) & (pulse[:, 0] < last + period / 2)]
            if spare.size:
                worst = max(worst, float(spare[:, 1].max()))
    return worst


def duty_cycle(time, value, level, start, stop=np.inf):
    """Mean high time over mean period, in percent, for periods in [start, stop]."""
    rise = crossings(time, value, level, rising=True)
    fall = crossings(time, value, level, rising=False)
    rise = rise[(rise >= start) & (rise <= stop)]
    if rise.size < 3:
        raise MeasureError("fewer than three rising edges for the duty cycle")
    highs = []
    for first, second in zip(rise[:-1], rise[1:]):
        falls = fall[(fall > first) & (fall < second)]
        if falls.size != 1:
            raise MeasureError("a period without exactly one falling edge")
        highs.append(falls[0] - first)
    return float(np.sum(highs) / (rise[-1] - rise[0]) * 100)
