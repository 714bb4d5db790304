import os
import subprocess

import numpy as np
import pytest

from measure.bench import settle_times, timing
from measure.edges import crossings, lock_time, read_wrdata, settle_time
from measure.pause import LOCK_WINDOWS, RELOCK_WINDOWS, check_settling

F = 12e6
T = 1 / F
LEVEL = 0.6
CAP = 15.7e-6
LEAD = 5e-6
MARGIN = 0.5e-6
TAIL = 5.5e-6
DECK = os.path.join(os.path.dirname(__file__), "..", "benches", "pause.sp")

# Behavioural stand-in for benches/top.inc: a clock whose frequency rings
# down onto the carrier with time constant tau, HOLD from the coil's gate
# through an RC, and the sources that the deck alters.
STAND_IN = """\
.param vdd=1.2 vddh=3.3 droop=0.1 tramp=0.2u fc=12e6 tau=0.8u
.param tstep=0.5n tmax=0.5n
.csparam tstep_c={tstep}
.csparam tmax_c={tmax}
.csparam ton_c={ton}
.csparam poff_c={poff}
.csparam plen_c={plen}
.csparam vdd_c={vdd}
.csparam vddh_c={vddh}
.subckt coil
Vgate gate 0 PWL(0 0 {ton} 0 {ton+1n} 1 {poff} 1 {poff+1n} 0 {poff+plen} 0 {poff+plen+1n} 1)
.ends
Xcoil coil
Vdd vdd 0 PWL(0 0 {tramp} {vdd} {poff} {vdd} {poff+plen} {vdd*(1-droop)})
Rdd vdd 0 10k
Vddh vddh 0 PWL(0 0 {tramp} {vddh})
Rddh vddh 0 100k
Bf f 0 V = 12e6*(1 - 0.3*exp(-max(time-1u,0)/{tau})*cos(2*3.14159265*max(time-1u,0)/4u))
Cphase phase 0 1u
Bphase 0 phase I = 1u*v(f)
Bclk clk 0 V = 0.6 + 0.6*tanh(20*sin(2*3.14159265*v(phase)))
Bgate_low gate_low 0 V = 1 - v(xcoil.gate)
Rhold gate_low hold_rc 500k
Chold hold_rc 0 1p
Bhold hold 0 V = 1.2*(v(hold_rc) > 0.5 ? 1 : 0)
"""

SWAPS = (
    (".include benches/top.inc\n", STAND_IN),
    (".ic v(xdut.vctrl)=0 v(xdut.xloop_filter.n1)=0 v(xdut.xvco.ramp)=0\n", ""),
    (".save v(clk) v(hold) v(xdut.vctrl) v(xdut.ref) v(xdut.up) v(xdut.dn) v(xdut.xpfd.rst) i(vdd) i(vddh)",
     ".save v(clk) v(hold) v(xcoil.gate) v(vdd) i(vdd) i(vddh)"),
    ("wrdata pause.txt v(clk) v(hold) v(xdut.vctrl) v(xdut.ref) v(xdut.up) v(xdut.dn) v(xdut.xpfd.rst)",
     "wrdata pause.txt v(clk) v(hold) v(xcoil.gate) v(vdd)"),
)


def run_deck(folder, tau):
    text = open(DECK).read()
    for old, new in SWAPS:
        assert old in text, f"benches/pause.sp no longer has {old.strip()!r}"
        text = text.replace(old, new)
    text = text.replace("tau=0.8u", f"tau={tau}")
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    # signoff takes a failed meas or an error line for a failed run
    output = done.stdout + done.stderr
    assert "failed!" not in output and "out of interval" not in output
    assert not [line for line in output.splitlines() if line.lower().startswith(("error", "fatal"))]
    data = read_wrdata(str(folder / "pause.txt"))
    wave = {key.replace("v(", "").replace(")", ""): value for key, value in data.items()}
    return wave, timing(str(folder)), settle_times(str(folder))


@pytest.fixture(scope="module")
def settling_run(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("settling"), "0.8u")


@pytest.fixture(scope="module")
def late_run(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("late"), "1.5u")


def test_pause_follows_the_settling(settling_run):
    wave, (start, pause, length), (settled, resettled) = settling_run
    assert settled is not None and resettled is not None
    check_settling(wave, LEVEL, start, pause, length, settled, resettled)
    assert settled + LEAD <= pause < settled + LEAD + T
    cycles = (CAP - pause) / T
    assert abs(cycles - round(cycles)) * T < 0.05e-9
    assert wave["time"][-1] == pytest.approx(resettled + MARGIN, abs=2e-9)


def test_pause_at_the_cap_without_settling(late_run):
    wave, (start, pause, length), (settled, resettled) = late_run
    assert settled is None
    assert pause == pytest.approx(CAP, abs=1e-15)
    check_settling(wave, LEVEL, start, pause, length, settled, resettled)
    clk = crossings(wave["time"], wave["clk"], LEVEL)
    assert settle_time(clk[clk <= pause], F, start, LOCK_WINDOWS) > CAP - LEAD


@pytest.mark.parametrize("run", ["settling_run", "late_run"])
def test_sources_follow_the_pause(run, request):
    wave, (start, pause, length), _ = request.getfixturevalue(run)
    time, gate, vdd = wave["time"], wave["xcoil.gate"], wave["vdd"]
    for corner, value in ((pause, 1), (pause + 1e-9, 0), (pause + length, 0), (pause + length + 1e-9, 1)):
        index = np.argmin(np.abs(time - corner))
        assert time[index] == pytest.approx(corner, abs=1e-15)
        assert gate[index] == pytest.approx(value, abs=1e-9)
    assert np.interp(pause, time, vdd) == pytest.approx(1.2, abs=1e-9)
    assert np.interp(pause + length, time, vdd) == pytest.approx(1.08, abs=1e-9)


def test_run_holds_the_relock_figure(settling_run):
    wave, (start, pause, length), (_, resettled) = settling_run
    clk = crossings(wave["time"], wave["clk"], LEVEL)
    fall = crossings(wave["time"], wave["hold"], LEVEL, rising=False)
    assert settle_time(clk, F, fall[fall > pause + length][0], RELOCK_WINDOWS) == pytest.approx(
        resettled, abs=1e-9)
    assert lock_time(clk, F, pause + length) > 0


def test_checks_leave_the_time_steps_alone(settling_run, tmp_path):
    # the same stand-in with its pause at the deck's start and no checks
    wave, (start, pause, length), _ = settling_run
    text = open(DECK).read()
    for old, new in SWAPS:
        text = text.replace(old, new)
    plain = text[:text.index(".control")].replace("poff=15.7u", f"poff={pause:.6e}") + (
        ".control\nset wr_singlescale\nset wr_vecnames\n"
        "tran $&tstep_c {stop} 0 $&tmax_c\nwrdata plain.txt v(clk)\n.endc\n.end\n").format(stop=CAP)
    (tmp_path / "plain.sp").write_text(plain)
    done = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    other = read_wrdata(str(tmp_path / "plain.txt"))["time"]
    # the altered sources keep a breakpoint at the old pause start poff
    count = np.searchsorted(wave["time"], CAP)
    assert count > 1000
    assert np.array_equal(wave["time"][:count], other[:count])
