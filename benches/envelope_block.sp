envelope detector assert level on a falling ramp

.param pi=3.141592653589793 fc=12e6

* reltol as in the envelope benches, which the HOLD output latch must survive
.option reltol=1e-4

* SUPPLIES AND BIAS
Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Iib ib 0 1u

* CARRIER
* up to 0.6 V peak, steady, then down at 0.1 V/us as in the envelope bench
Venv envelope 0 PWL(0 0 0.5u 0 1.5u 0.6 3.5u 0.6 7.5u 0.2 8u 0.2)
Bsource source 0 V = {vddh/2} + v(envelope)*sin(2*pi*fc*time)
Rsource source in 2.3k

* DEVICE UNDER TEST AND LOAD
Xenv in hold vddh vdd 0 ib envelope
Xloadinv loadinv hold vdd 0 sg13g2_inv_1
Xloadbuf loadbuf hold vdd 0 sg13g2_buf_1
Cload hold 0 20f

.control
set num_threads=1
save v(vdd) v(in) v(hold)
let period = 1/12e6
tran 1n 8u 0 2n
meas tran vdd_level find v(vdd) at=10n
let half = vdd_level/2
meas tran t_assert when v(hold)=$&half rise=1 from=3.5u to=8u
let a0 = t_assert - period
meas tran as_hi max v(in) from=$&a0 to=$&t_assert
meas tran as_lo min v(in) from=$&a0 to=$&t_assert
let assert_v = (as_hi - as_lo)/2
echo "assert_v = $&assert_v"
.endc
.end
