gavel-hold pause: lock, 64 locked cycles, a 10 us pause, 10 us after
* The loop locks from a discharged filter in this same run, so the pause
* starts from an exact locked state. A lock within 8 us of carrier start
* leaves the 64 reference cycles locked by 14.5 us. The measurement fails
* the run when any 8-cycle window of them is off the carrier by more than
* 0.5%.
.param amp=0.6 ton=1u poff=14.5u plen=10u
.include benches/top.inc
.ic v(xdut.vctrl)=0 v(xdut.xloop_filter.n1)=0 v(xdut.xvco.ramp)=0
.save v(clk) v(hold) v(xdut.vctrl) v(xdut.ref) v(xdut.up) v(xdut.dn) v(xdut.xpfd.rst)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep_c 34.5u
wrdata pause.txt v(clk) v(hold) v(xdut.vctrl) v(xdut.ref) v(xdut.up) v(xdut.dn) v(xdut.xpfd.rst)
echo $&ton_c $&poff_c $&plen_c > timing.txt
.endc
.end
