charge pump UP and DN current against VCTRL
* The pump as in the IP, fed by the bias block, into an ideal VCTRL source.
.param ibias=5u
Vdd vdd 0 {vdd}
Iref vdd ibias {ibias}
Xbias ibias ib_slicer ib_envelope ib_cp ib_vco vdd 0 bias
Vsl ib_slicer 0 {vddh}
Ven ib_envelope 0 {vddh}
Viv ib_vco 0 {vdd/2}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xcp up upb dn dnb vctrl vdd 0 ib_cp cp
Vctl vctrl 0 0
.csparam vdd_val={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vup dc = $&vdd_val
alter vupb dc = 0
dc vctl 0.2 $&vdd_val 0.01
let iup = i(vctl)
alter vup dc = 0
alter vupb dc = $&vdd_val
alter vdn dc = $&vdd_val
alter vdnb dc = 0
dc vctl 0.2 $&vdd_val 0.01
let idn = -i(vctl)
let vctrl = dc1.v(vctrl)
let iup = dc1.iup
wrdata pump.txt vctrl iup idn
.endc
.end
