envelope detector thresholds, ripple and supply current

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
* 0.1 V/us up to 0.6 V peak, steady, then 0.1 V/us down
Venv envelope 0 PWL(0 0 1u 0 7u 0.6 10u 0.6 16u 0 17u 0)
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
save v(vdd) v(vddh) v(in) v(hold) v(xenv.hn) v(xenv.peak) i(vvddh) i(vvdd)
let period = 1/12e6

* RAMPS
tran 1n 17u 0 2n
meas tran vdd_level find v(vdd) at=10n
meas tran vddh_level find v(vddh) at=10n
let half = vdd_level/2
let middle = vddh_level/2
let high = v(hold) gt half
meas tran hold_start find v(hold) at=0.9u

* HOLD edges on the up ramp, at steady 0.6 V and on the down ramp
let up = 0
let steady = 0
let down = 0
let n = length(time)
let i = 1
while i < n
  if high[i] ne high[i-1]
    if time[i] < 7u
      let up = up + 1
    else
      if time[i] < 10u
        let steady = steady + 1
      else
        let down = down + 1
      end
    end
  end
  let i = i + 1
end

meas tran t_release when v(hold)=$&half fall=1 from=1u to=8u
meas tran t_assert when v(hold)=$&half rise=1 from=10u to=17u
let r0 = t_release - period
let a0 = t_assert - period
meas tran rel_hi max v(in) from=$&r0 to=$&t_release
meas tran rel_lo min v(in) from=$&r0 to=$&t_release
meas tran as_hi max v(in) from=$&a0 to=$&t_assert
meas tran as_lo min v(in) from=$&a0 to=$&t_assert
let release_v = (rel_hi - rel_lo)/2
let assert_v = (as_hi - as_lo)/2
meas tran hn_hi max v(xenv.hn) from=8.5u to=10u
meas tran hn_lo min v(xenv.hn) from=8.5u to=10u
meas tran pk_hi max v(xenv.peak) from=8.5u to=10u
meas tran pk_lo min v(xenv.peak) from=8.5u to=10u
let ripple_mv = 1000*(hn_hi - hn_lo)
let peak_ripple_mv = 1000*(pk_hi - pk_lo)
meas tran idh_on avg i(vvddh) from=8.5u to=10u
meas tran idh_off avg i(vvddh) from=16.2u to=17u
meas tran id_on avg i(vvdd) from=8.5u to=10u
meas tran id_off avg i(vvdd) from=16.2u to=17u
let ivddh_ua = -1e6*min(idh_on, idh_off)
let ivdd_ua = -1e6*min(id_on, id_off)
let transitions_ok = (up eq 1) and (steady eq 0) and (down eq 1) and (hold_start gt half)
echo "assert_v = $&assert_v"
echo "release_v = $&release_v"
echo "ripple_mv = $&ripple_mv"
echo "peak_ripple_mv = $&peak_ripple_mv"
echo "ivddh_ua = $&ivddh_ua"
echo "ivdd_ua = $&ivdd_ua"
echo "hold_edges_up = $&up"
echo "hold_edges_steady = $&steady"
echo "hold_edges_down = $&down"
echo "transitions_ok = $&transitions_ok"
.endc

.end
