gavel-hold pause: lock, 64 locked cycles, a 10 us pause, 10 us after
* The loop filter starts at 0.49 V, the middle of the locked VCTRL over the
* corners (0.37 V at ff_hot, 0.48 V at tt and 0.61 V at ss_cold in the pause
* runs of commit 6e897fd), so the loop locks in this same run without the
* slew from a discharged filter, which the lock bench judges. The 64
* reference cycles end at 10 us. The measurement fails the run when any
* 8-cycle window of them is off the carrier by more than 0.5%.
.param amp=0.6 ton=1u poff=10u plen=10u
.include benches/top.inc
.ic v(xdut.vctrl)=0.49 v(xdut.xloop_filter.n1)=0.49 v(xdut.xvco.ramp)=0
.save v(clk) v(hold) v(xdut.vctrl) v(xdut.ref) v(xdut.up) v(xdut.dn) v(xdut.xpfd.rst)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep_c 30u
wrdata pause.txt v(clk) v(hold) v(xdut.vctrl) v(xdut.ref) v(xdut.up) v(xdut.dn) v(xdut.xpfd.rst)
echo $&ton_c $&poff_c $&plen_c > timing.txt
.endc
.end
