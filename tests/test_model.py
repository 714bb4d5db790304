import math
import os

import numpy as np
import pytest

from measure.edges import MeasureError, average_frequency, leave_error
from model.loop import phase_margin
from model.run import ModelError, hold250_dev_pct, lock_time_us, read_params, run

F = 12e6
T = 1 / F

SYNTHETIC = """\
# synthetic tt set
icp_up 5.1e-6
icp_dn 5.1e-6
leak -0.05e-9     # tristate
r1 40e3
c1 18e-12
c2 0.7e-12
vco 0 5.3e6
vco 0.30 8.4e6
vco 0.54 12.1e6
vco 0.75 15.3e6
vco 0.9 17.5e6
env_assert 0.25
env_release 0.45
env_delay 0.2e-6
env_release_delay 0.2e-6
slicer 0.137 2.4e-9
slicer 0.2 2.3e-9
slicer 0.6 2.1e-9
slicer 1.5 2.0e-9
pfd_reset 0.5e-9
carrier_hz 12e6
q 30
"""
TAU = 2 * 30 / (2 * math.pi * F)
KVCO_BELOW = (12.1e6 - 8.4e6) / 0.24    # table slope under the 12 MHz point
FLAT_SLICER = ["slicer 0.137 2.0e-9", "slicer 1.5 2.0e-9"]


def params_file(folder, **replace):
    """The synthetic set with the named items replaced by a value or by lines."""
    lines = [line for line in SYNTHETIC.splitlines() if line.split(" ", 1)[0] not in replace]
    for name, value in replace.items():
        lines += value if isinstance(value, list) else [f"{name} {value!r}"]
    path = os.path.join(folder, "params.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


# LOOP

def test_phase_margin_landed_filter():
    crossover, margin = phase_margin(5.11e-6, 14.63e6, 40e3, 18e-12, 0.7e-12)
    assert crossover == pytest.approx(499e3, rel=0.02)
    assert margin == pytest.approx(53.6, abs=0.5)


def test_phase_margin_low_passives_high_gain():
    crossover, margin = phase_margin(5.45e-6, 15.41e6, 0.9 * 40e3, 0.9 * 18e-12, 0.9 * 0.7e-12)
    assert crossover == pytest.approx(521e3, rel=0.02)
    assert margin == pytest.approx(50.3, abs=0.5)


def test_phase_margin_delay_costs_its_phase_at_crossover():
    crossover, margin = phase_margin(5.11e-6, 14.63e6, 40e3, 18e-12, 0.7e-12)
    same, bare = phase_margin(5.11e-6, 14.63e6, 40e3, 18e-12, 0.7e-12, f_ref=1e12, pump_delay=0)
    assert same == pytest.approx(crossover, rel=1e-6)
    assert bare - margin == pytest.approx(360 * crossover * (T / 2 + 1e-9), rel=1e-3)


@pytest.mark.parametrize("icp", [0.0, -5.11e-6, float("nan")])
def test_phase_margin_rejects_garbled_input(icp):
    with pytest.raises(ValueError):
        phase_margin(icp, 14.63e6, 40e3, 18e-12, 0.7e-12)


# PARAMETERS

def test_read_params_synthetic_set(tmp_path):
    params = read_params(params_file(tmp_path))
    assert params["leak"] == -0.05e-9
    assert params["vco"].shape == (5, 2)
    assert params["slicer"][0].tolist() == [0.137, 2.4e-9]


@pytest.mark.parametrize("replace", [
    {"c2": []},
    {"vco": []},
    {"r1": ["r1 40k"]},
    {"q": ["q 30 31"]},
    {"pfd_reset": ["pfd_reset 0.5e-9", "pfd_reset 0.6e-9"]},
    {"slicer": ["slicer 0.6 2.1e-9", "slicer 0.2 2.3e-9"]},
    {"vco": ["vco 0 5.3e6", "vco 0.5 12e6 1"]},
    {"leak": ["leak nan"]},
    {"env_release": ["env_release 0.2"]},
    {"carrier": ["carrier 12e6"]},
])
def test_read_params_rejects_missing_or_garbled(tmp_path, replace):
    with pytest.raises(ModelError):
        read_params(params_file(tmp_path, **replace))


def test_read_params_rejects_missing_file(tmp_path):
    with pytest.raises(ModelError):
        read_params(os.path.join(tmp_path, "none.txt"))


# EDGES AND PULSES

@pytest.fixture(scope="module")
def pause_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pause")
    return run(params_file(folder), folder, amplitude=1.5, t_on=1e-6, t_pause=15e-6,
               pause_len=10e-6, t_stop=30e-6)


def test_ref_edges_follow_the_carrier_grid_and_the_slicer_delay(pause_run):
    ref = pause_run["ref"]
    steady = ref[(ref > 10e-6) & (ref < 15e-6)]
    assert np.allclose((steady - 1e-6) % T, 2.0e-9, atol=1e-13)
    first = 1e-6 + T * math.ceil(-TAU * math.log(1 - 0.137 / 1.5) / T)
    amplitude = 1.5 * (1 - math.exp(-(first - 1e-6) / TAU))
    delay = 2.4e-9 - 0.1e-9 * (amplitude - 0.137) / (0.2 - 0.137)
    assert ref[0] == pytest.approx(first + delay, abs=5e-12)


def test_hold_edges_follow_the_ring_down_and_ring_up(pause_run):
    hold = pause_run["hold"]
    assert hold[:, 1].tolist() == [1, 0, 1, 0]
    assert hold[1, 0] == pytest.approx(1e-6 - TAU * math.log(1 - 0.45 / 1.5) + 0.2e-6, abs=20e-12)
    assert hold[2, 0] == pytest.approx(15e-6 + TAU * math.log(1.5 / 0.25) + 0.2e-6, abs=20e-12)
    ring = 1.5 * math.exp(-10e-6 / TAU)
    assert hold[3, 0] == pytest.approx(25e-6 - TAU * math.log((1.5 - 0.45) / (1.5 - ring)) + 0.2e-6, abs=20e-12)


def test_locked_pulses_are_the_reset_width(pause_run):
    for pulse in (pause_run["up"], pause_run["dn"]):
        locked = pulse[(pulse[:, 0] > 10e-6) & (pulse[:, 0] < 15e-6)]
        assert locked.shape[0] == pytest.approx(5e-6 / T, abs=1)
        assert np.allclose(locked[:, 1], 0.5e-9, atol=2e-12)


def test_release_waits_for_a_falling_ref_edge(pause_run):
    hold, release = pause_run["hold"], pause_run["release"]
    assert release[:, 1].tolist() == [1, 0, 1]
    assert release[1, 0] == hold[2, 0]
    assert hold[3, 0] < release[2, 0] < hold[3, 0] + T
    crossing = 1e-6 + T / 2 + T * round((release[2, 0] - 1e-6 - T / 2) / T)
    amplitude = 1.5 - 1.5 * math.exp(-(crossing - 25e-6) / TAU)
    delay = np.interp(amplitude, [0.137, 0.2, 0.6, 1.5], [2.4e-9, 2.3e-9, 2.1e-9, 2.0e-9])
    assert release[2, 0] == pytest.approx(crossing + delay, abs=5e-12)


def test_no_pulse_while_hold_and_true_phase_error_after(pause_run):
    release = pause_run["release"]
    for pulse in (pause_run["up"], pause_run["dn"]):
        assert not np.any((pulse[:, 0] > release[1, 0]) & (pulse[:, 0] < release[2, 0]))
    error = leave_error(pause_run["ref"], pause_run["clk"], pause_run["up"], pause_run["dn"],
                        release[2, 0], 30e-6, T)
    assert error < 0.01e-9


# LOCK

def test_lock_within_10_us_and_slower_at_half_pump_current(tmp_path):
    full = lock_time_us(params_file(tmp_path), tmp_path, 1.5)
    low = lock_time_us(params_file(tmp_path), tmp_path, 0.6)
    half = lock_time_us(params_file(tmp_path, icp_up=2.55e-6, icp_dn=2.55e-6), tmp_path, 1.5)
    assert 2 < full < 10
    assert 2 < low < 10
    assert full < low
    assert half > 1.5 * full


def test_lock_fails_when_hold_never_releases(tmp_path):
    with pytest.raises(MeasureError):
        lock_time_us(params_file(tmp_path), tmp_path, 0.4)


def test_lock_fails_when_the_vco_cannot_reach_the_carrier(tmp_path):
    path = params_file(tmp_path, vco=["vco 0 5.3e6", "vco 0.9 11.5e6"])
    with pytest.raises(MeasureError):
        lock_time_us(path, tmp_path, 1.5)


# HOLD

def test_hold_without_leak_or_error_stays_put(tmp_path):
    assert hold250_dev_pct(params_file(tmp_path, leak=0.0, slicer=FLAT_SLICER), tmp_path, 0.0) < 0.001


def test_hold_without_leak_carries_the_ring_down_offset(tmp_path):
    # The slicer delay grows from 2.0 to 2.3 ns while the tank rings down
    # before HOLD, and the loop follows it to about -0.02%.
    assert 0.005 < hold250_dev_pct(params_file(tmp_path, leak=0.0), tmp_path, 0.0) < 0.04


def test_hold_droop_follows_the_leakage(tmp_path):
    expected = 1e-9 * 250e-6 / (18e-12 + 0.7e-12) * KVCO_BELOW / F * 100
    one = hold250_dev_pct(params_file(tmp_path, leak=-1e-9, slicer=FLAT_SLICER), tmp_path, 0.0)
    two = hold250_dev_pct(params_file(tmp_path, leak=-2e-9, slicer=FLAT_SLICER), tmp_path, 0.0)
    assert one == pytest.approx(expected, rel=0.03)
    assert two / one == pytest.approx(2, rel=0.01)


def test_hold_error_of_either_sign_gives_the_same_figure(tmp_path):
    path = params_file(tmp_path, leak=0.0, slicer=FLAT_SLICER)
    high = hold250_dev_pct(path, tmp_path, 0.008)
    low = hold250_dev_pct(path, tmp_path, -0.008)
    assert high == pytest.approx(0.8, abs=0.002)
    assert low == pytest.approx(high, abs=0.001)


def test_hold_error_and_leak_move_the_frequency_their_own_way(tmp_path):
    path = params_file(tmp_path, leak=0.5e-9, slicer=FLAT_SLICER)
    result = run(path, tmp_path, amplitude=1.5, t_on=0.0, t_pause=15e-6, pause_len=100e-6,
                 t_stop=115.5e-6, vctrl0=0.30 + 0.24 * 3.6 / 3.7, hold_error=-0.004)
    begin, freq = average_frequency(result["clk"])
    asserted = result["hold"][2, 0]
    after = freq[np.flatnonzero(begin > asserted)[0]] / F - 1
    end = freq[np.flatnonzero(begin < 115e-6 - 8 * T)[-1]] / F - 1
    rise = 0.5e-9 * (115e-6 - asserted) / (18e-12 + 0.7e-12) * KVCO_BELOW / F
    assert after == pytest.approx(-0.004, abs=2e-4)
    assert end - after == pytest.approx(rise, rel=0.05)


def test_hold_fails_when_the_carrier_is_outside_the_vco_table(tmp_path):
    with pytest.raises(ModelError):
        hold250_dev_pct(params_file(tmp_path, vco=["vco 0 5.3e6", "vco 0.9 11.5e6"]), tmp_path, 0.0)


# TOOLS

def fake_tools(folder, iverilog_status, vvp_output):
    bin_dir = os.path.join(folder, "bin")
    os.makedirs(bin_dir, exist_ok=True)
    for name, body in (("iverilog", f"exit {iverilog_status}"), ("vvp", f"echo {vvp_output}")):
        path = os.path.join(bin_dir, name)
        with open(path, "w") as handle:
            handle.write(f"#!/bin/sh\n{body}\n")
        os.chmod(path, 0o755)
    return bin_dir


def test_run_fails_without_icarus(tmp_path, monkeypatch):
    path = params_file(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="iverilog not found"):
        run(path, tmp_path)


def test_run_fails_when_iverilog_fails(tmp_path, monkeypatch):
    path = params_file(tmp_path)
    monkeypatch.setenv("PATH", fake_tools(tmp_path, 1, "model finished"))
    with pytest.raises(ModelError, match="iverilog failed"):
        run(path, tmp_path)


def test_run_fails_when_vvp_stops_early(tmp_path, monkeypatch):
    path = params_file(tmp_path)
    monkeypatch.setenv("PATH", fake_tools(tmp_path, 0, "stopped"))
    with pytest.raises(ModelError, match="without finishing"):
        run(path, tmp_path)


def test_run_rejects_a_garbled_scenario(tmp_path):
    path = params_file(tmp_path)
    for scenario in ({"dt": 0.0}, {"t_pause": 0.5e-6, "pause_len": 1e-6}, {"width": 1.0},
                     {"t_stop": float("inf")}):
        with pytest.raises(ModelError):
            run(path, tmp_path, **scenario)
