import math
import os
import sys

import numpy as np

from measure.bench import vco_ramp
from measure.edges import MeasureError, crossings, read_wrdata
from model import spice


def open_loop(s, icp, kvco_hz_per_v, r1, c1, c2, f_ref=12e6, pump_delay=1e-9):
    """L(s) of the sampled loop, N = 1: pump, filter, VCO and the sampling delay."""
    z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    return icp * kvco_hz_per_v * z / s * np.exp(-s * (0.5 / f_ref + pump_delay))


def phase_margin(icp, kvco_hz_per_v, r1, c1, c2, f_ref=12e6, pump_delay=1e-9):
    """Crossover frequency in Hz and phase margin in degrees.

    The magnitude of L falls monotonically, so the crossover is found by
    bisection in log frequency between 1 Hz and f_ref.
    """
    values = (icp, kvco_hz_per_v, r1, c1, c2, f_ref)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"loop values must be positive and finite: {values}")
    if not (math.isfinite(pump_delay) and pump_delay >= 0):
        raise ValueError(f"pump delay must be non-negative: {pump_delay}")

    def magnitude(f):
        return abs(open_loop(2j * math.pi * f, icp, kvco_hz_per_v, r1, c1, c2, f_ref, pump_delay))

    low, high = 1.0, f_ref
    if not magnitude(low) > 1 > magnitude(high):
        raise ValueError("no gain crossover between 1 Hz and the reference frequency")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    loop = open_loop(2j * math.pi * crossover, icp, kvco_hz_per_v, r1, c1, c2, f_ref, pump_delay)
    # Take the angle of the delay-free part, which stays between -180 and
    # -90 deg, and subtract the delay, so that a long delay cannot wrap.
    delay = 2 * math.pi * crossover * (0.5 / f_ref + pump_delay)
    phase = math.degrees(np.angle(loop * np.exp(1j * delay)) - delay)
    return crossover, 180 + phase


# LOOP BENCH
# Block decks at the corner give the loop's figures: the pump current and
# the VCO gain at the control voltage of 12 MHz, the filter, and the delay
# from a REF edge to the pump current.
CARRIER_HZ = 12e6
GAIN_SPAN = 0.1  # share of 12 MHz either side that the gain fit takes


def vco_gain(ctrl, freq, target=CARRIER_HZ):
    """(control voltage at target, gain in Hz/V) from a ramp's periods, by a
    straight-line fit to those within GAIN_SPAN of target."""
    near = np.abs(freq / target - 1) <= GAIN_SPAN
    if not (np.any(freq[near] < target) and np.any(freq[near] > target)) or near.sum() < 5:
        raise MeasureError(f"the control ramp does not cross {target / 1e6:g} MHz with five periods near it")
    if np.any(np.diff(ctrl[near]) <= 0):
        raise MeasureError("the control voltage does not rise through the fit")
    gain, offset = np.polyfit(ctrl[near], freq[near], 1)
    if gain <= 0:
        raise MeasureError(f"the VCO gain near {target / 1e6:g} MHz is not positive")
    return (target - offset) / gain, gain


def pump_current(vctrl, iup, idn, at):
    """Mean of the UP and DN currents at the control voltage at."""
    vctrl = np.asarray(vctrl, float)
    if not vctrl[0] <= at <= vctrl[-1]:
        raise MeasureError(f"{at:.3f} V is outside the pump sweep")
    up, down = np.interp(at, vctrl, iup), np.interp(at, vctrl, idn)
    if up <= 0 or down <= 0:
        raise MeasureError(f"pump currents {up:.3g} and {down:.3g} A at {at:.3f} V are not both positive")
    return (up + down) / 2


def pump_delay(time, ref, fb, current, level, expected):
    """Time from the last whole cycle's REF edge to the point after which the
    pump's UP current stays above half its value just before FB. REF must
    lead FB, and that value must be within half of the expected current."""
    ref_edges = crossings(time, ref, level)
    fb_edges = crossings(time, fb, level)
    if ref_edges.size < 2:
        raise MeasureError("fewer than two REF edges")
    start, stop = ref_edges[-2], ref_edges[-1]
    lead = fb_edges[(fb_edges > start) & (fb_edges < stop)]
    if lead.size != 1:
        raise MeasureError("not one FB edge in the REF cycle")
    inside = (time >= start) & (time <= lead[0])
    t, i = time[inside], current[inside]
    settled = np.mean(i[t >= lead[0] - (lead[0] - start) / 10])
    if not 0.5 < settled / expected < 1.5:
        raise MeasureError(f"the UP current before FB, {settled:.3g} A, is not near {expected:.3g} A")
    below = np.flatnonzero(i < settled / 2)
    if below.size == 0 or below[-1] == len(i) - 1:
        raise MeasureError("the pump current does not rise through half its value after REF")
    k = below[-1]
    return t[k] + (settled / 2 - i[k]) * (t[k + 1] - t[k]) / (i[k + 1] - i[k]) - start


def bench():
    folder = os.environ["SIGNOFF_DIR"]
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    filt, _, _ = spice.deck(folder, "filter", "benches/filter.sp")
    _, _, where = spice.deck(folder, "pump", "benches/pump_sweep.sp")
    pump = read_wrdata(os.path.join(where, "pump.txt"), scale="v-sweep")
    _, _, where = spice.deck(folder, "vco", "benches/vco_ramp.sp")
    wave = read_wrdata(os.path.join(where, "vco.txt"))
    ctrl, kvco = vco_gain(*vco_ramp(wave["time"], wave["v(out)"], wave["v(ctrl)"], level))
    icp = pump_current(pump["vctrl"], pump["iup"], pump["idn"], ctrl)
    _, _, where = spice.deck(folder, "pfd", "benches/pfd_pulse.sp")
    wave = read_wrdata(os.path.join(where, "pfd.txt"))
    delay = pump_delay(wave["time"], wave["v(ref)"], wave["v(fb)"], wave["i(vcp)"], level, icp)

    r1, c1, c2 = (spice.need(filt, "filter", key) for key in ("r1_ohm", "c1_f", "c2_f"))
    crossover, margin = phase_margin(icp, kvco, r1, c1, c2, pump_delay=delay)
    figures = dict(ctrl_12m_v=ctrl, icp_ua=icp * 1e6, kvco_mhz_v=kvco / 1e6, r1_kohm=r1 / 1e3,
                   c1_pf=c1 * 1e12, c2_pf=c2 * 1e12, pump_delay_ns=delay * 1e9,
                   crossover_khz=crossover / 1e3, phase_margin_deg=margin)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        bench()
    except (MeasureError, ValueError, KeyError, OSError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
