import numpy as np
import pytest

from measure.edges import MeasureError
from measure.bench import vco_transfer
from model.bench import BLOCK_UNTIL, hold_error, kvco_at
from model.spice import cut, inline

F = 12e6
PAUSE = 10e-6


def clock(f_before, f_after, change, stop):
    """Rising edges at f_before up to `change`, then at f_after."""
    edges = list(np.arange(0, change, 1 / f_before))
    t = edges[-1]
    while t < stop:
        t += 1 / f_after
        edges.append(t)
    return np.array(edges)


def hold_wave(asserted, stop=14e-6, level=0.6):
    time = np.linspace(0, stop, 14001)
    return time, np.where(time >= asserted, 2 * level, 0.0)


# ERROR AFTER HOLD
@pytest.mark.parametrize("after", [F * 1.005, F * 0.997])
def test_hold_error_is_signed(after):
    time, hold = hold_wave(10.5e-6)
    clk = clock(F, after, 10.5e-6, 13e-6)
    assert hold_error(time, clk, hold, 0.6, PAUSE) == pytest.approx(after / F - 1, rel=0.02)


def test_hold_error_takes_the_first_window_after_hold():
    time, hold = hold_wave(11.0e-6)
    clk = clock(F, F * 1.004, 11.0e-6, 13e-6)
    late = clock(F, F * 1.004, 12.0e-6, 14e-6)
    assert hold_error(time, clk, hold, 0.6, PAUSE) == pytest.approx(0.004, rel=0.02)
    assert hold_error(time, late, hold, 0.6, PAUSE) == pytest.approx(0.0, abs=1e-9)


def test_hold_error_without_hold_fails():
    time = np.linspace(0, 14e-6, 14001)
    with pytest.raises(MeasureError):
        hold_error(time, clock(F, F, 10e-6, 13e-6), np.zeros_like(time), 0.6, PAUSE)


def test_hold_error_without_reference_fails():
    time, hold = hold_wave(10.5e-6)
    with pytest.raises(MeasureError):
        hold_error(time, clock(F, F, 10.5e-6, 13e-6)[-40:], hold, 0.6, PAUSE)


@pytest.mark.parametrize("before", [F * 1.006, F * 0.994])
def test_hold_error_with_reference_off_the_carrier_fails(before):
    time, hold = hold_wave(10.5e-6)
    with pytest.raises(MeasureError, match="reference not locked"):
        hold_error(time, clock(before, before, 10.5e-6, 13e-6), hold, 0.6, PAUSE)


# VCO GAIN AT 12 MHZ
def test_kvco_is_the_slope_of_the_segment_that_holds_12_mhz():
    table = [(0.3, 8e6), (0.5, 11e6), (0.6, 13e6), (0.8, 15e6)]
    assert kvco_at(table) == pytest.approx(20e6)
    assert kvco_at(table, 9e6) == pytest.approx(15e6)


def test_kvco_outside_the_table_fails():
    with pytest.raises(MeasureError):
        kvco_at([(0.3, 8e6), (0.8, 11e6)])


# VCO TABLE FROM THE VCO BENCH
def printed(rows):
    return "\n".join(f"step {i} {v:e} {f:e} 5.0e+01 4.1e+01" for i, (v, f) in enumerate(rows))


def test_vco_transfer_reads_the_first_twelve_steps_in_mhz():
    rows = [(0.0, 5.3)] + [(0.3 + 0.04 * k, 8.0 + 0.6 * k) for k in range(11)] + [(0.54, 12.0), (0.54, 13.0)]
    table = vco_transfer("noise\n" + printed(rows))
    assert len(table) == 12
    assert table[0] == pytest.approx((0.0, 5.3e6))
    assert table[-1] == pytest.approx((0.7, 14.0e6))


def test_vco_transfer_missing_or_short_fails():
    with pytest.raises(MeasureError):
        vco_transfer("no table here")
    with pytest.raises(MeasureError):
        vco_transfer(printed([(0.3, 8.0)] * 5))


def test_vco_transfer_garbled_fails():
    rows = printed([(0.3 + 0.04 * k, 8.0 + 0.6 * k) for k in range(12)]).splitlines()
    rows[3] = "step 3 0.42 twelve 5.0e+01 4.1e+01"
    with pytest.raises(MeasureError):
        vco_transfer("\n".join(rows))


# DECKS CUT SHORT
def test_cut_closes_the_control_section_before_the_marker():
    body = "V1 a 0 1\n.control\ntran 1n 1u\necho a\n* LATER\ntran 1n 2u\n.endc\n.end\n"
    assert cut(body, "* LATER") == "V1 a 0 1\n.control\ntran 1n 1u\necho a\n.endc\n"


def test_cut_without_the_marker_fails():
    with pytest.raises(MeasureError):
        cut("V1 a 0 1\n.control\n.endc\n", "* LATER")


def test_envelope_pause_cut_keeps_the_assert_delay_and_drops_the_tight_run():
    text = cut(inline("benches/envelope_pause.sp"), BLOCK_UNTIL["envelope_pause"])
    assert 'echo "assert_delay_us = $&assert_delay_us"' in text
    assert "reltol=1e-5" not in text
