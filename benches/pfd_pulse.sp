pfd and pump: delay from a REF edge to the pump current, and the reset pulse
* FB lags REF by 10 ns, and the pump drives an ideal source at VDD/2. The
* delay runs from the REF edge to the point after which the UP current
* stays above half its value. DN then pulses for the reset time alone.
.param per=83.333n lag=10n t0=10n
.csparam vdd_c={vdd}
Vdd vdd 0 {vdd}
Vref ref_src 0 PULSE(0 {vdd} {t0} 0.1n 0.1n {per/2-0.1n} {per})
Vfb fb_src 0 PULSE(0 {vdd} {t0+lag} 0.1n 0.1n {per/2-0.1n} {per})
Xbref ref ref_src vdd 0 sg13g2_buf_1
Xbfb fb fb_src vdd 0 sg13g2_buf_1
Vhold hold 0 0
Xpfd ref fb hold up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb cpout vdd 0 ib cp
Vcp cpout 0 {vdd/2}
Iib ib 0 5u  ; sinks, as the bias block's NMOS mirror does

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(dn) i(vcp)
tran 0.05n 345n
wrdata pfd.txt v(ref) v(fb) i(vcp)
let half = vdd_c/2
meas tran dn_on when v(dn)=$&half rise=3
meas tran dn_off when v(dn)=$&half fall=3
let reset_pulse_ns = (dn_off - dn_on)*1e9
echo "reset_pulse_ns = $&reset_pulse_ns"
.endc
.end
