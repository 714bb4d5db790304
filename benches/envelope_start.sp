envelope detector release after a supply ramp from zero

* numparam has no built-in pi, and the coil model needs one
.param pi=3.141592653589793
.param amp=0.6 ton=1u poff=1 plen=1u cin=0.08p
.include benches/coil.inc
.csparam ton_c={ton}
.csparam amp_c={amp}
.csparam tau_c={2*qcoil/wc}

* powered 1 holds the supplies and IB at their levels from the start, for
* the release level; powered 0 ramps them from zero as in the whole circuit
.param powered=1 tramp=0.2u
.csparam tramp_c={tramp}

* route 1 feeds IN from the ramp source, route 0 from the coil
.param route=1
.param rsource={route*2.3k + (1-route)*1e12}
.param rlink={route*1e12 + (1-route)*0.01}

* SUPPLIES AND BIAS
Vvddh vddh 0 PWL(0 {powered*vddh} {tramp} {vddh})
Vvdd vdd 0 PWL(0 {powered*vdd} {tramp} {vdd})
Iib ib 0 PWL(0 {powered*1u} {tramp} 1u)

* RAMP SOURCE
* 0.1 V/us from 1 us, as in the envelope bench
Venv envelope 0 PWL(0 0 1u 0 7u 0.6)
Bsource source 0 V = {vddh/2} + v(envelope)*sin(2*pi*{fc}*time)
Rsource source in {rsource}

* COIL
Xcoil tank vddh 0 coil
Rlink tank in {rlink}

* DEVICE AND LOAD
Xenv in hold vddh vdd 0 ib envelope
Xloadinv loadinv hold vdd 0 sg13g2_inv_1
Xloadbuf loadbuf hold vdd 0 sg13g2_buf_1
Cload hold 0 20f

.control
set num_threads=1
save v(vdd) v(in) v(hold) v(xenv.vb) v(xenv.a) v(xenv.n1) v(xenv.hn) v(xenv.rtap)
let period = 1/12e6

* RELEASE LEVEL
tran 1n 7u 0 2n
meas tran vdd_level find v(vdd) at=10n
let half = vdd_level/2
meas tran t_release when v(hold)=$&half fall=1 from=1u to=7u
let r0 = t_release - period
meas tran rel_hi max v(in) from=$&r0 to=$&t_release
meas tran rel_lo min v(in) from=$&r0 to=$&t_release
let release_v = (rel_hi - rel_lo)/2
echo "release_v = $&release_v"
set release_level = $&release_v
set half_level = $&half

* POWER-UP
* carrier timing as in the .param line above
alterparam powered=0
alterparam route=0
reset
tran 0.5n 8u 0 1n
meas tran hold_before_v find v(hold) at=0.95u

* HOLD below half VDD from the end of the ramp to the carrier start
let low = v(hold) lt $half_level
meas tran hold_low_s integ low from=$&tramp_c to=$&ton_c
meas tran hold_before_min_v min v(hold) from=$&tramp_c to=$&ton_c
let hold_low_ns = 1e9*hold_low_s
meas tran t_start_release when v(hold)=$half_level fall=1 from=$&ton_c to=8u
let release_after_start_us = 1e6*(t_start_release - ton_c)
let ideal_us = 1e6*tau_c*ln(amp_c/(amp_c - $release_level))
let lag_us = release_after_start_us - ideal_us
echo "hold_before_v = $&hold_before_v"
echo "hold_before_min_v = $&hold_before_min_v"
echo "hold_low_ns = $&hold_low_ns"
echo "release_after_start_us = $&release_after_start_us"
echo "ideal_release_us = $&ideal_us"
echo "lag_us = $&lag_us"
.endc

.end
