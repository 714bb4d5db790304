import math

import numpy as np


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
