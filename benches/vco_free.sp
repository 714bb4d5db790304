vco free-running frequency at CTRL 0

* SUPPLIES AND BIAS
Vdd VDD 0 PWL(0 0 0.2u {vdd})
Iib IB 0 PWL(0 0 0.2u 5u)
Vctrl CTRL 0 0
Vtrim2 TRIM2 0 {vdd}

* DEVICE UNDER TEST
Xdut CTRL TRIM2 0 0 OUT VDD 0 IB vco

* LOADS
Xclkbuf CLKO OUT VDD 0 sg13g2_buf_1
Cclk CLKO 0 20f
* the PFD's FB gates (0.53 um2) as three inv_1 (0.72 um2)
Xfbinv FBB OUT VDD 0 sg13g2_inv_1
Xfbinv2 FBB2 OUT VDD 0 sg13g2_inv_1
Xfbinv3 FBB3 OUT VDD 0 sg13g2_inv_1
Cfb OUT 0 5f

.csparam vh={vdd/2}

.control
set num_threads=1
save v(out)
* Three periods from 0.4 us, as the first step of the vco bench
tran 0.2n 1.2u
meas tran ta when v(out)=vh rise=1 td=0.4u
meas tran tb when v(out)=vh rise=4 td=0.4u
let f0_mhz = 3e-6/(tb - ta)
echo "f0_mhz = $&f0_mhz"
.endc
.end
