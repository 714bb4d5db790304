VCO frequency against a slow control ramp
* CTRL holds 0 V to 0.8 us, then ramps to 0.85 V at 0.2 V/us, far slower
* than the VCO's own response, so each output period reads one point of
* the transfer near the control voltage at its middle.
Vdd vdd 0 PWL(0 0 0.2u {vdd})
Iib ib 0 PWL(0 0 0.2u 5u)
Vctrl ctrls 0 PWL(0 0 0.8u 0 5.05u 0.85)
Rctrl ctrls ctrl 10k
Cctrl ctrl 0 1p
Vtrim2 trim2 0 {vdd}
Xdut ctrl trim2 0 0 out vdd 0 ib vco

* LOADS
Xclkbuf clko out vdd 0 sg13g2_buf_1
Cclk clko 0 20f
* the PFD's FB gates (0.53 um2) as three inv_1 (0.72 um2)
Xfbinv fbb out vdd 0 sg13g2_inv_1
Xfbinv2 fbb2 out vdd 0 sg13g2_inv_1
Xfbinv3 fbb3 out vdd 0 sg13g2_inv_1
Cfb out 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(ctrl)
tran 0.2n 5.05u
wrdata vco.txt v(out) v(ctrl)
.endc
.end
