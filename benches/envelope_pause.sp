envelope detector assert delay after a pause, and its lv node voltages

* numparam has no built-in pi, and the coil model needs one
.param pi=3.141592653589793

* reltol as in the whole-circuit runs, which the HOLD output latch must
* survive over mismatch
.option reltol=1e-4
.param amp=0.6 ton=50n poff=4.5u plen=10u cin=1p
.include benches/coil.inc

* route 1 feeds IN from the ramp source, route 0 from the coil
.param route=1
.param rsource={route*2.3k + (1-route)*1e12}
.param rlink={route*1e12 + (1-route)*0.01}

* SUPPLIES AND BIAS
Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Iib ib 0 1u

* RAMP SOURCE
* Up to 0.6 V peak, steady, then down at 0.1 V/us as in the threshold
* bench, which gives the assert level that the pause delays are timed from
Venv envelope 0 PWL(0 0 0.5u 0 1.5u 0.6 3.5u 0.6 7.5u 0.2 8u 0.2)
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
save v(vdd) v(vddh) v(in) v(hold) i(vvddh)
save v(xenv.lsa) v(xenv.lsb) v(xenv.holdb) v(xenv.mida) v(xenv.midb)
let period = 1/12e6

* ASSERT LEVEL
tran 1n 8u 0 2n
meas tran vdd_level find v(vdd) at=10n
meas tran vddh_level find v(vddh) at=10n
let half = vdd_level/2
let middle = vddh_level/2
meas tran t_assert when v(hold)=$&half rise=1 from=3.5u to=8u
let a0 = t_assert - period
meas tran as_hi max v(in) from=$&a0 to=$&t_assert
meas tran as_lo min v(in) from=$&a0 to=$&t_assert
let assert_v = (as_hi - as_lo)/2
echo "assert_v = $&assert_v"
set assert_level = $&assert_v
set half_level = $&half
set vdd_s = "$&vdd_level"
set middle_level = $&middle

* PAUSE FROM 0.6 V
* carrier timing as in the .param line above
alterparam route=0
reset
tran 0.5n 7u 0 1n
let period = 1/12e6
let start = 50n
let pause = 4.5u
let k1 = floor((pause + 0.1u - start)/period)
let k2 = floor((pause + 0.9u - start)/period)
let t1 = start + (k1 + 0.25)*period
let t2 = start + (k2 + 0.25)*period
let w1a = t1 - period/2
let w1b = t1 + period/2
let w2a = t2 - period/2
let w2b = t2 + period/2
let w0 = pause - period
meas tran steady_hi max v(in) from=$&w0 to=$&pause
meas tran peak1 max v(in) from=$&w1a to=$&w1b
meas tran peak2 max v(in) from=$&w2a to=$&w2b
let a0 = steady_hi - $middle_level
let a1 = peak1 - $middle_level
let a2 = peak2 - $middle_level
let tau = (t2 - t1)/ln(a1/a2)
let t_cross = t1 + tau*ln(a1/$assert_level)
meas tran t_hold when v(hold)=$half_level rise=1 from=$&pause to=7u
let assert_delay_us = 1e6*(t_hold - t_cross)
let pause_hold_v = a1*exp(-(t_hold - t1)/tau)
let pause_start_v = a0
echo "assert_delay_us = $&assert_delay_us"
echo "pause_start_v = $&pause_start_v"
echo "pause_hold_v = $&pause_hold_v"
let tau_us = 1e6*tau
echo "ring_down_us = $&tau_us"

* The model bench runs this deck only as far as the next line, which it
* finds by its text (BLOCK_UNTIL in model/bench.py).
* PAUSE FROM 1.5 V
* The lv figure judges microvolts at VDD. At reltol 1e-4 gear overshoots the
* HOLD edge by 0.5 mV; 1e-5 and 1e-6 give the same figure with none.
alterparam amp=1.5
reset
option reltol=1e-5
tran 0.5n 7.5u 0 1n
let period = 1/12e6
let start = 50n
let pause = 4.5u
let k1 = floor((pause + 0.1u - start)/period)
let k2 = floor((pause + 0.9u - start)/period)
let t1 = start + (k1 + 0.25)*period
let t2 = start + (k2 + 0.25)*period
let w1a = t1 - period/2
let w1b = t1 + period/2
let w2a = t2 - period/2
let w2b = t2 + period/2
let w0 = pause - period
meas tran steady_hi max v(in) from=$&w0 to=$&pause
meas tran peak1 max v(in) from=$&w1a to=$&w1b
meas tran peak2 max v(in) from=$&w2a to=$&w2b
let a0 = steady_hi - $middle_level
let a1 = peak1 - $middle_level
let a2 = peak2 - $middle_level
let tau = (t2 - t1)/ln(a1/a2)
let t_cross = t1 + tau*ln(a1/$assert_level)
meas tran t_hold when v(hold)=$half_level rise=1 from=$&pause to=7.5u
let assert_delay15_us = 1e6*(t_hold - t_cross)
let pause15_hold_v = a1*exp(-(t_hold - t1)/tau)
let pause15_start_v = a0
echo "assert_delay15_us = $&assert_delay15_us"
echo "pause15_start_v = $&pause15_start_v"
echo "pause15_hold_v = $&pause15_hold_v"
* every lv gate and drain node of the shifter and the output latch
meas tran lsa_max max v(xenv.lsa)
meas tran lsb_max max v(xenv.lsb)
meas tran hold_max max v(hold)
meas tran holdb_max max v(xenv.holdb)
meas tran mida_max max v(xenv.mida)
meas tran midb_max max v(xenv.midb)
let lv_max_v = max(max(max(lsa_max, lsb_max), max(hold_max, holdb_max)), max(mida_max, midb_max))
print lv_max_v
* the same against the corner's own VDD, none below it counted
let lv_above_vdd_mv = 1000*max(lv_max_v - $vdd_s, 0)
echo "lv_above_vdd_mv = $&lv_above_vdd_mv"
.endc

.end
