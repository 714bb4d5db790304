gavel-hold pause: lock from a discharged filter, 64 locked cycles, a 10 us pause, relock
* One run gives the lock, duty and power figures and the pause figures. The
* reference of the hold figure is the 64 cycles before the pause, and the
* measurement fails the run when any 8-cycle window of them is off the
* carrier by more than 0.5%.
* poff is the latest pause start: a lock later than poff - ton - 56 cycles
* (10.0 us after carrier start) therefore fails the run. tail is the
* longest run after the pause, which prints a relock of up to 4.25 us,
* since the relock figure needs 15 more locked cycles after it.
.param amp=0.6 ton=1u poff=15.7u plen=10u tail=5.5u
.param band=1e-3 lock_windows=24 relock_windows=16 lead=5u margin=0.5u check_points=1000
.include benches/top.inc
.ic v(xdut.vctrl)=0 v(xdut.xloop_filter.n1)=0 v(xdut.xvco.ramp)=0
.save v(clk) v(hold) v(xdut.vctrl) v(xdut.ref) v(xdut.up) v(xdut.dn) v(xdut.xpfd.rst) i(vdd) i(vddh)
.csparam stop_c={poff+plen+tail}
.csparam tail_c={tail}
.csparam carrier_c={fc}
.csparam tramp_c={tramp}
.csparam droop_c={droop}
.csparam band_c={band}
.csparam lock_windows_c={lock_windows}
.csparam relock_windows_c={relock_windows}
.csparam lead_c={lead}
.csparam margin_c={margin}
.csparam check_points_c={check_points}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let level = vdd_c/2
let period = 1/carrier_c

* LOCK
* The output has settled after 24 consecutive 8-cycle windows within 0.1%
* of the carrier. Before the lock it passed through that band for one
* window at most in the pause runs at tt, ss_cold and ff_hot, and it
* settled 2.0 to 2.2 us after the lock.
* The run stops for a check every 1000 time points, about 0.3 us, and
* each new rising edge closes one window. A stop on time would set a
* breakpoint and so change the time steps of the run; a stop on the count
* of points does not. Only edges before the last one that meas finds are
* asked for, since signoff takes a failed meas for a failed run.
let deadline = poff_c - lead_c
let edge = 1
let previous = ton_c
let run = 0
let settled = 0
let done = 0
let before = -1
stop after $&check_points_c
tran $&tstep_c $&stop_c 0 $&tmax_c
while done eq 0
  let now = time[length(time) - 1]
  if now gt ton_c + 1u
    meas tran latest when v(clk)=$&level rise=last from=$&ton_c
    while previous lt latest - 10n
      meas tran newest when v(clk)=$&level rise=$&edge from=$&ton_c
      if edge gt 8
        let older = edge - 8
        meas tran oldest when v(clk)=$&level rise=$&older from=$&ton_c
        let run = run + 1
        if abs(8*period/(newest - oldest) - 1) gt band_c
          let run = 0
        end
      end
      let previous = newest
      let edge = edge + 1
      if run ge lock_windows_c
        let settled = newest
        break
      end
    end
  end
  if settled gt 0
    let done = 1
  else
    * A transient stopped by a collapsed step no longer advances, which
    * ends the loop, and the measurement then fails the run.
    if (now ge deadline) or (now le before)
      let done = 1
    else
      let before = now
      let points = length(time) + check_points_c
      delete all
      stop after $&points
      resume
    end
  end
end

* PAUSE START
* 5 us after the output settled, so that the 64 reference cycles start at
* least 18 cycles after the lock; poff when it did not settle by poff - 5 us.
* The pause keeps the carrier phase of poff, which the pulse figures
* depend on, and lies on a 0.1 ns grid, which the six digits of the $&
* values below carry exactly.
let back = 0
if settled gt 0
  let back = floor((poff_c - settled - lead_c)/period)
end
if back lt 0
  let back = 0
end
let pause = floor((poff_c - back*period)/100p + 0.5)*100p
let pause_edge = pause + 1n
let pause_end = pause + plen_c
let return_edge = pause_end + 1n
let gate_on = ton_c + 1n
let vdd_low = vdd_c*(1 - droop_c)

* Both sources repeat their corner lists from coil.inc and top.inc with the
* new pause start. A source altered in the run sets no breakpoints at its
* new corners, so stops at the corners set them.
alter @v.xcoil.vgate[pwl] = [ 0 0 $&ton_c 0 $&gate_on 1 $&pause 1 $&pause_edge 0 $&pause_end 0 $&return_edge 1 ]
alter @vdd[pwl] = [ 0 0 $&tramp_c $&vdd_c $&pause $&vdd_c $&pause_end $&vdd_low ]
delete all
stop when time = $&pause
stop when time = $&pause_edge
stop when time = $&pause_end
stop when time = $&return_edge
resume
resume
resume
resume

* RELOCK
* The run ends 0.5 us after 16 consecutive windows within 0.1%, counted
* from HOLD dropping, or at the full tail. HOLD is high when the carrier
* returns, so a last sample below the level means that it has dropped.
let finish = pause_end + tail_c
let released = 0
let edge = 1
let run = 0
let resettled = 0
let done = 0
let before = -1
while done eq 0
  let now = time[length(time) - 1]
  if released eq 0
    if v(hold)[length(time) - 1] lt level
      meas tran released when v(hold)=$&level fall=1 from=$&pause_end
      let previous = released
    end
  end
  if released gt 0
    if now gt released + 0.25u
      meas tran latest when v(clk)=$&level rise=last from=$&released
      while previous lt latest - 10n
        meas tran newest when v(clk)=$&level rise=$&edge from=$&released
        if edge gt 8
          let older = edge - 8
          meas tran oldest when v(clk)=$&level rise=$&older from=$&released
          let run = run + 1
          if abs(8*period/(newest - oldest) - 1) gt band_c
            let run = 0
          end
        end
        let previous = newest
        let edge = edge + 1
        if run ge relock_windows_c
          let resettled = newest
          break
        end
      end
    end
  end
  if resettled gt 0
    let done = 1
  else
    * The transient ends at finish when the pause started at poff, and its
    * last point may lie a rounding below it.
    if (now ge finish - 1n) or (now le before)
      let done = 1
    else
      let before = now
      let points = length(time) + check_points_c
      delete all
      stop after $&points
      stop when time > $&finish
      resume
    end
  end
end

* END OF RUN
if resettled gt 0
  let finish = resettled + margin_c
end
if finish gt pause_end + tail_c
  let finish = pause_end + tail_c
end
let now = time[length(time) - 1]
if now lt finish
  delete all
  stop when time > $&finish
  resume
end

wrdata pause.txt v(clk) v(hold) v(xdut.vctrl) v(xdut.ref) v(xdut.up) v(xdut.dn) v(xdut.xpfd.rst)
echo $&ton_c $&pause $&plen_c > timing.txt
echo $&settled $&resettled > settle.txt
let simulated = time[length(time) - 1]*1e6
echo "simulated_us = $&simulated"

* power over the 2 us before the pause, locked
let from = pause - 2u
meas tran idd avg i(vdd) from=$&from to=$&pause
meas tran iddh avg i(vddh) from=$&from to=$&pause
let power = -(idd*vdd_c + iddh*vddh_c)*1e6
echo "power_uw = $&power"
rusage time
.endc
.end
