gavel-hold pause: lock from a discharged filter, 64 locked cycles, a 10 us pause, relock
* One run gives the lock, duty and power figures and the pause figures. The
* reference of the hold figure is the 64 cycles before the pause, and the
* measurement fails the run when any 8-cycle window of them is off the
* carrier by more than 0.5%. A lock later than poff - ton - 56 cycles
* (10.0 us after carrier start) therefore fails the run.
* The 5.5 us after the pause print a relock of up to 4.25 us, since the
* relock figure needs 15 more locked cycles after it.
.param amp=0.6 ton=1u poff=15.7u plen=10u tail=5.5u
.include benches/top.inc
.ic v(xdut.vctrl)=0 v(xdut.xloop_filter.n1)=0 v(xdut.xvco.ramp)=0
.save v(clk) v(hold) v(xdut.vctrl) v(xdut.ref) v(xdut.up) v(xdut.dn) v(xdut.xpfd.rst) i(vdd) i(vddh)
.csparam stop_c={poff+plen+tail}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep_c $&stop_c 0 $&tmax_c
wrdata pause.txt v(clk) v(hold) v(xdut.vctrl) v(xdut.ref) v(xdut.up) v(xdut.dn) v(xdut.xpfd.rst)
echo $&ton_c $&poff_c $&plen_c > timing.txt

* power over the 2 us before the pause, locked
let from = poff_c - 2u
meas tran idd avg i(vdd) from=$&from to=$&poff_c
meas tran iddh avg i(vddh) from=$&from to=$&poff_c
let power = -(idd*vdd_c + iddh*vddh_c)*1e6
echo "power_uw = $&power"
.endc
.end
