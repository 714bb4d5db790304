gavel-hold pfd: reset pulse, HOLD gating and the first pulses after release
* FB lags REF by 20 ns. Five register pairs leave HOLD at times spread
* around a falling REF edge and a rising one; each first UP-DN pair must
* equal the 20 ns error. A sixth pair sees HOLD rise inside an UP pulse.
.param per=83.333n lag=20n t0=10n
.csparam vdd_c={vdd}
.csparam per_c={per}
.csparam lag_c={lag}
.csparam t0_c={t0}

Vdd vdd 0 {vdd}
Vref ref_src 0 PULSE(0 {vdd} {t0} 0.1n 0.1n {per/2-0.1n} {per})
Vfb fb_src 0 PULSE(0 {vdd} {t0+lag} 0.1n 0.1n {per/2-0.1n} {per})
Xbref ref ref_src vdd 0 sg13g2_buf_1
Xbfb fb fb_src vdd 0 sg13g2_buf_1

* HOLD falls at these times: around the falling REF edge of cycle 3, then
* around the rising edge of cycle 4
.param f1={t0+3*per+per/2-2n} f2={t0+3*per+per/2} f3={t0+3*per+per/2+2n}
.param f4={t0+4*per-2n} f5={t0+4*per+1n}
.csparam f1_c={f1}
.csparam f2_c={f2}
.csparam f3_c={f3}
.csparam f4_c={f4}
.csparam f5_c={f5}

.subckt pfd_case REF FB UP DN RST VDD VSS fall=1 rise=1
Vh hs VSS PWL(0 {vdd} {fall} {vdd} {fall+0.1n} 0 {rise} 0 {rise+0.1n} {vdd})
Xb h hs VDD VSS sg13g2_buf_1
Xp REF FB h UP UPB DN DNB VDD VSS pfd
Xcp UP UPB DN DNB cpout VDD VSS ib cp
Vcp cpout VSS {vdd/2}
Iib ib VSS 5u  ; sinks, as the bias block's NMOS mirror does
.ends pfd_case

X1 ref fb up1 dn1 rst1 vdd 0 pfd_case fall={f1} rise=1
X2 ref fb up2 dn2 rst2 vdd 0 pfd_case fall={f2} rise=1
X3 ref fb up3 dn3 rst3 vdd 0 pfd_case fall={f3} rise=1
X4 ref fb up4 dn4 rst4 vdd 0 pfd_case fall={f4} rise=1
X5 ref fb up5 dn5 rst5 vdd 0 pfd_case fall={f5} rise=1
X6 ref fb up6 dn6 rst6 vdd 0 pfd_case fall={t0+per} rise={t0+5*per+8n}

.control
set num_threads=1
* A 0.1 ns step moves every pulse width by under 3 ps against 50 ps (tt),
* and halves the run. The last pulse measured, the first UP of case 5,
* ends near 448 ns.
tran 0.1n 460n
let half = vdd_c/2

* FIRST PAIRS AFTER RELEASE
meas tran up1w trig v(up1) val=$&half rise=1 td=$&f1_c targ v(up1) val=$&half fall=1 td=$&f1_c
meas tran dn1w trig v(dn1) val=$&half rise=1 td=$&f1_c targ v(dn1) val=$&half fall=1 td=$&f1_c
meas tran up2w trig v(up2) val=$&half rise=1 td=$&f2_c targ v(up2) val=$&half fall=1 td=$&f2_c
meas tran dn2w trig v(dn2) val=$&half rise=1 td=$&f2_c targ v(dn2) val=$&half fall=1 td=$&f2_c
meas tran up3w trig v(up3) val=$&half rise=1 td=$&f3_c targ v(up3) val=$&half fall=1 td=$&f3_c
meas tran dn3w trig v(dn3) val=$&half rise=1 td=$&f3_c targ v(dn3) val=$&half fall=1 td=$&f3_c
meas tran up4w trig v(up4) val=$&half rise=1 td=$&f4_c targ v(up4) val=$&half fall=1 td=$&f4_c
meas tran dn4w trig v(dn4) val=$&half rise=1 td=$&f4_c targ v(dn4) val=$&half fall=1 td=$&f4_c
meas tran up5w trig v(up5) val=$&half rise=1 td=$&f5_c targ v(up5) val=$&half fall=1 td=$&f5_c
meas tran dn5w trig v(dn5) val=$&half rise=1 td=$&f5_c targ v(dn5) val=$&half fall=1 td=$&f5_c
let errors = vector(5)
let errors[0] = abs(up1w - dn1w - lag_c)
let errors[1] = abs(up2w - dn2w - lag_c)
let errors[2] = abs(up3w - dn3w - lag_c)
let errors[3] = abs(up4w - dn4w - lag_c)
let errors[4] = abs(up5w - dn5w - lag_c)
let leave_error_ns = vecmax(errors)*1e9
echo "leave_error_ns = $&leave_error_ns"

* LOCKED CYCLE: reset overlap and pulse error
let tlock = t0_c + 2*per_c
meas tran up6w trig v(up6) val=$&half rise=1 td=$&tlock targ v(up6) val=$&half fall=1 td=$&tlock
meas tran dn6w trig v(dn6) val=$&half rise=1 td=$&tlock targ v(dn6) val=$&half fall=1 td=$&tlock
let reset_pulse_ns = dn6w*1e9
let width_error_ns = abs(up6w - dn6w - lag_c)*1e9
echo "reset_pulse_ns = $&reset_pulse_ns"
echo "width_error_ns = $&width_error_ns"

* HOLD INSIDE AN UP PULSE
let thold = t0_c + 5*per_c
meas tran hold_off trig v(x6.h) val=$&half rise=1 td=$&thold targ v(up6) val=$&half fall=1 td=$&thold
let hold_off_ns = hold_off*1e9
echo "hold_off_ns = $&hold_off_ns"
.endc
.end
