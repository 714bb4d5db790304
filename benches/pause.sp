gavel-hold pause: lock, 64 locked cycles, a 10 us pause, 10 us after
* The pause starts from the end state of this lock run, which keeps node
* voltages, coil current and register states exact; the lock bench's own
* run is the same deck up to the pause.
.param amp=0.6 ton=1u poff=17u plen=10u
.include benches/top.inc
.ic v(xdut.vctrl)=0 v(xdut.xloop_filter.n1)=0 v(xdut.xvco.ramp)=0
.save v(clk) v(hold) v(xdut.vctrl) v(xdut.ref) v(xdut.up) v(xdut.dn) v(xdut.xpfd.rst)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 37u
wrdata pause.txt v(clk) v(hold) v(xdut.vctrl) v(xdut.ref) v(xdut.up) v(xdut.dn) v(xdut.xpfd.rst)
echo $&ton_c $&poff_c $&plen_c > timing.txt
.endc
.end
