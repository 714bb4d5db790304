import numpy as np
import pytest

from measure.bench import ramp_table, vco_ramp
from measure.edges import MeasureError
from model.loop import pump_current, pump_delay, vco_gain

LEVEL = 0.6
STEP = 0.05e-9


def ramp_wave(gain=14e6, f_zero=4.5e6, stop=5.05e-6, rising=True):
    """A square VCO output whose frequency follows f_zero + gain * ctrl on
    the vco_ramp deck's control: 0 V to 0.8 us, then 0.2 V/us to 0.85 V."""
    time = np.arange(0, stop, STEP)
    ctrl = np.clip((time - 0.8e-6) * 0.2e6, 0, 0.85)
    if not rising:
        ctrl = 0.85 - ctrl
    phase = np.cumsum(f_zero + gain * ctrl) * STEP
    return time, np.where(np.sin(2 * np.pi * phase) > 0, 2 * LEVEL, 0.0), ctrl


# VCO GAIN FROM THE RAMP
@pytest.mark.parametrize("gain", [10e6, 20e6])
def test_gain_and_control_at_12_mhz(gain):
    ctrl, kvco = vco_gain(*vco_ramp(*ramp_wave(gain), LEVEL))
    assert kvco == pytest.approx(gain, rel=0.01)
    assert ctrl == pytest.approx((12e6 - 4.5e6) / gain, abs=2e-3)


def test_falling_control_fails():
    with pytest.raises(MeasureError):
        vco_gain(*vco_ramp(*ramp_wave(rising=False), LEVEL))


def test_ramp_cut_short_of_12_mhz_fails():
    with pytest.raises(MeasureError):
        vco_gain(*vco_ramp(*ramp_wave(stop=3e-6), LEVEL))


def test_no_edges_fail():
    time = np.arange(0, 1e-6, STEP)
    with pytest.raises(MeasureError):
        vco_ramp(time, np.zeros_like(time), np.zeros_like(time), LEVEL)


def test_ramp_table_rows_rise_by_the_spacing_from_zero_volts():
    table = ramp_table(*vco_ramp(*ramp_wave(), LEVEL))
    assert table[0, 0] == pytest.approx(0.0, abs=1e-9)
    assert table[0, 1] == pytest.approx(4.5e6, rel=1e-3)
    assert np.all(np.diff(table[:, 0]) >= 0.025)
    assert table[-1, 0] > 0.8
    assert len(table) <= 64


def test_ramp_table_of_one_period_fails():
    with pytest.raises(MeasureError):
        ramp_table(np.array([0.3]), np.array([9e6]))


# PUMP CURRENT
def test_pump_current_is_the_mean_at_the_voltage():
    vctrl = np.array([0.2, 0.4, 0.6])
    assert pump_current(vctrl, [4e-6, 5e-6, 6e-6], [6e-6, 5.5e-6, 5e-6], 0.5) == pytest.approx(5.375e-6)


@pytest.mark.parametrize("at", [0.1, 0.7])
def test_pump_current_outside_the_sweep_fails(at):
    with pytest.raises(MeasureError):
        pump_current(np.array([0.2, 0.6]), [5e-6, 5e-6], [5e-6, 5e-6], at)


def test_pump_current_of_wrong_sign_fails():
    with pytest.raises(MeasureError):
        pump_current(np.array([0.2, 0.6]), [5e-6, 5e-6], [-5e-6, -5e-6], 0.4)


# PUMP DELAY
PERIOD = 83.333e-9


def pfd_wave(delay, lag=10e-9, lead_ref=True):
    """REF and FB square waves and an UP current that starts delay after
    REF, after a charge-injection dip, and ends delay after FB."""
    time = np.arange(0, 3.2 * PERIOD, STEP)
    ref = np.where((time % PERIOD) < PERIOD / 2, 2 * LEVEL, 0.0)
    fb = np.where(((time - lag) % PERIOD) < PERIOD / 2, 2 * LEVEL, 0.0)
    if not lead_ref:
        ref, fb = fb, ref
    since = time % PERIOD
    current = np.where((since >= delay) & (since < lag + delay), 5e-6, 0.0)
    current -= np.where((since >= delay / 3) & (since < delay / 2), 3e-6, 0.0)
    if not lead_ref:
        current = -current
    return time + 1e-9, ref, fb, current


@pytest.mark.parametrize("delay", [0.4e-9, 1.2e-9])
def test_pump_delay_is_taken_after_the_last_dip(delay):
    assert pump_delay(*pfd_wave(delay), LEVEL, 5e-6) == pytest.approx(delay, abs=STEP)


@pytest.mark.parametrize("expected", [2e-6, 12e-6])
def test_pump_delay_with_a_current_far_from_the_pump_fails(expected):
    with pytest.raises(MeasureError):
        pump_delay(*pfd_wave(0.8e-9), LEVEL, expected)


def test_pump_delay_with_fb_leading_fails():
    with pytest.raises(MeasureError):
        pump_delay(*pfd_wave(0.8e-9, lead_ref=False), LEVEL, 5e-6)


def test_pump_delay_on_a_short_record_fails():
    time, ref, fb, current = pfd_wave(0.8e-9)
    keep = time < 1.2 * PERIOD
    with pytest.raises(MeasureError):
        pump_delay(time[keep], ref[keep], fb[keep], current[keep], LEVEL, 5e-6)
