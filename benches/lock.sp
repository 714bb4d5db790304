gavel-hold lock: carrier start with the loop filter discharged
.param amp=0.6 ton=1u poff=1 plen=1u
.include benches/top.inc
.ic v(xdut.vctrl)=0 v(xdut.xloop_filter.n1)=0 v(xdut.xvco.ramp)=0
.save v(clk) v(hold) v(xdut.vctrl) v(xdut.ref) i(vdd) i(vddh)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep_c 14u
wrdata lock.txt v(clk) v(hold) v(xdut.vctrl) v(xdut.ref)
echo $&ton_c $&poff_c $&plen_c > timing.txt

* power over the last 2 us, locked
meas tran idd avg i(vdd) from=12u to=14u
meas tran iddh avg i(vddh) from=12u to=14u
let power = -(idd*vdd_c + iddh*vddh_c)*1e6
echo "power_uw = $&power"
.endc
.end
