gavel-hold lock: carrier start with the loop filter discharged
.param amp=0.6 ton=1u poff=1 plen=1u
.include benches/top.inc
.ic v(xdut.vctrl)=0 v(xdut.xloop_filter.n1)=0 v(xdut.xvco.ramp)=0
.save v(clk) v(hold) v(xdut.vctrl) v(xdut.ref) i(vdd) i(vddh)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The lock figure needs 16 locked 8-cycle windows after it, so 12.5 us prints
* a lock up to 10.25 us after carrier start, beyond the 10 us row.
tran $&tstep_c 12.5u
wrdata lock.txt v(clk) v(hold) v(xdut.vctrl) v(xdut.ref)
echo $&ton_c $&poff_c $&plen_c > timing.txt

* power over the last 2 us, locked
meas tran idd avg i(vdd) from=10.5u to=12.5u
meas tran iddh avg i(vddh) from=10.5u to=12.5u
let power = -(idd*vdd_c + iddh*vddh_c)*1e6
echo "power_uw = $&power"
.endc
.end
