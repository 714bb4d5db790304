vco transfer, trim step, duty and supply current

* SUPPLIES AND BIAS
* Supplies and bias ramp up from zero. Start-up from the full-supply
* operating point has its own bench.
Vdd VDD 0 PWL(0 0 0.2u {vdd})
Vload VLOAD 0 PWL(0 0 0.2u {vdd})
Iib IB 0 PWL(0 0 0.2u 5u)

* CONTROL STAIRCASE
* Step 0 (CTRL = 0) lasts 1.2 us, every later step 0.7 us. Steps 12 and 13
* repeat 0.54 V with the trim code one LSB below and above mid code.
.param t0=1.2u ts=0.7u tr=20n
Vctrl CTRLS 0 PWL(0 0
+ {t0} 0 {t0+tr} 0.30
+ {t0+1*ts} 0.30 {t0+1*ts+tr} 0.33
+ {t0+2*ts} 0.33 {t0+2*ts+tr} 0.36
+ {t0+3*ts} 0.36 {t0+3*ts+tr} 0.42
+ {t0+4*ts} 0.42 {t0+4*ts+tr} 0.48
+ {t0+5*ts} 0.48 {t0+5*ts+tr} 0.54
+ {t0+6*ts} 0.54 {t0+6*ts+tr} 0.60
+ {t0+7*ts} 0.60 {t0+7*ts+tr} 0.66
+ {t0+8*ts} 0.66 {t0+8*ts+tr} 0.72
+ {t0+9*ts} 0.72 {t0+9*ts+tr} 0.75
+ {t0+10*ts} 0.75 {t0+10*ts+tr} 0.78
+ {t0+11*ts} 0.78 {t0+11*ts+tr} 0.54)
Rctrl CTRLS CTRL 10k
Cctrl CTRL 0 1p

* TRIM CODE
* Mid code 100 until step 12, then 011, then 101.
Vtrim2 TRIM2 0 PWL(0 {vdd} {t0+11*ts} {vdd} {t0+11*ts+tr} 0 {t0+12*ts} 0 {t0+12*ts+tr} {vdd})
Vtrim1 TRIM1 0 PWL(0 0 {t0+11*ts} 0 {t0+11*ts+tr} {vdd} {t0+12*ts} {vdd} {t0+12*ts+tr} 0)
Vtrim0 TRIM0 0 PWL(0 0 {t0+11*ts} 0 {t0+11*ts+tr} {vdd})

* DEVICE UNDER TEST
Xdut CTRL TRIM2 TRIM1 TRIM0 OUT VDD 0 IB vco

* LOADS
* CLK_OUT buffer plus its wire, and the PFD's FB gates (0.53 um2) as three
* inv_1 (0.72 um2) plus their wire.
Xclkbuf CLKO OUT VLOAD 0 sg13g2_buf_1
Cclk CLKO 0 20f
Xfbinv FBB OUT VLOAD 0 sg13g2_inv_1
Xfbinv2 FBB2 OUT VLOAD 0 sg13g2_inv_1
Xfbinv3 FBB3 OUT VLOAD 0 sg13g2_inv_1
Cfb OUT 0 5f

.control
set num_threads=1
save v(out) v(ctrl) v(vdd) i(vdd) i(vctrl) v(xdut.ramp) v(xdut.vref) v(xdut.rst)
tran 0.2n 10.3u

let vh = 0.5 * v(vdd)[length(v(vdd)) - 1]
let t0 = 1.2u
let ts = 0.7u
let nstep = 14
let freq = vector(nstep)
let duty = vector(nstep)
let ivdd = vector(nstep)
let ctrlv = vector(nstep)
let ictrl = vector(nstep)
let ctrlv[0] = 0

* PERIOD AND DUTY PER STEP
* Three periods are averaged after 0.25 us of settling, so that a 7 MHz low
* end still fits inside one step.
let k = 0
while k < nstep
  if k eq 0
    let tstart = 0.4u
    let ncyc = 3
  else
    let tstart = t0 + (k - 1) * ts + 0.25u
    let ncyc = 3
  end
  let nlast = ncyc + 1
  meas tran ta when v(out)=$&vh rise=1 td=$&tstart
  meas tran tb when v(out)=$&vh rise=$&nlast td=$&tstart
  meas tran tf when v(out)=$&vh fall=1 td=$&ta
  meas tran ia avg i(vdd) from=$&ta to=$&tb
  meas tran ic avg i(vctrl) from=$&ta to=$&tb
  meas tran vc avg v(ctrl) from=$&ta to=$&tb
  let period = (tb - ta) / ncyc
  let freq[k] = 1e-6 / period
  let duty[k] = 100 * (tf - ta) / period
  let ivdd[k] = -1e6 * ia
  let ictrl[k] = -1e12 * ic
  let ctrlv[k] = vc
  let k = k + 1
end

* TRANSFER FIGURES
let f0_mhz = freq[0]
let f_low_mhz = freq[2]
let f_high_mhz = freq[10]
let kpoint = vector(9)
let kpoint[0] = 1
let kpoint[1] = 3
let kpoint[2] = 4
let kpoint[3] = 5
let kpoint[4] = 6
let kpoint[5] = 7
let kpoint[6] = 8
let kpoint[7] = 9
let kpoint[8] = 11
let kvco = vector(8)
let i = 0
while i < 8
  let lo = kpoint[i]
  let hi = kpoint[i+1]
  let kvco[i] = (freq[hi] - freq[lo]) / (ctrlv[hi] - ctrlv[lo])
  let i = i + 1
end
let kvco_min = minimum(kvco)
let kvco_max = maximum(kvco)

* 12 MHZ CROSSING
let ctrl_12m = 0
let near = 1
let i = 1
while i < 11
  if freq[i] <= 12
    if freq[i+1] > 12
      let ctrl_12m = ctrlv[i] + (12 - freq[i]) * (ctrlv[i+1] - ctrlv[i]) / (freq[i+1] - freq[i])
    end
  end
  if abs(freq[i] - 12) < abs(freq[near] - 12)
    let near = i
  end
  let i = i + 1
end

* RESET SHARE AT THE STEP NEAREST 12 MHZ
let tnear = t0 + (near - 1) * ts + 0.25u
meas tran tx when v(xdut.ramp)=v(xdut.vref) rise=1 td=$&tnear
meas tran tx2 when v(xdut.ramp)=v(xdut.vref) rise=2 td=$&tnear
let ttrig = tx + 1n
meas tran tend when v(xdut.rst)=$&vh fall=1 td=$&ttrig
let dead_pct = 100 * (tend - tx) / (tx2 - tx)

* TRIM STEP
let trim_lsb_pct = 100 * (freq[13] - freq[12]) / (2 * freq[6])

echo "f0_mhz = $&f0_mhz"
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "ctrl_12m_v = $&ctrl_12m"
echo "kvco_min_mhz_v = $&kvco_min"
echo "kvco_max_mhz_v = $&kvco_max"
let duty_near = duty[near]
let ivdd_near = ivdd[near]
let leak_top = ictrl[11]
echo "duty_pct = $&duty_near"
echo "ivdd_ua = $&ivdd_near"
echo "reset_share_pct = $&dead_pct"
echo "trim_lsb_pct = $&trim_lsb_pct"
echo "ctrl_leak_pa = $&leak_top"
* One line a step. A print of these vectors would run to the length of the
* transient's time scale, 53,000 rows.
let k = 0
while k < nstep
  let vk = ctrlv[k]
  let fk = freq[k]
  let dk = duty[k]
  let ik = ivdd[k]
  echo "step $&k $&vk $&fk $&dk $&ik"
  let k = k + 1
end

* SUPPLY PUSHING AT THE LOCKED CONTROL VOLTAGE
* A second transient holds CTRL at the 12 MHz crossing and steps VDD, with
* the loads' supply, 1% down at 1.0 us. Three periods are timed from
* 0.5 us at full VDD and from 1.25 us at 0.99 VDD. The figure is the
* frequency change in % per % of VDD change.
set vnom_s = "$&vh"
let vdd_top = 2*vh
let vdd_low = 0.99*vdd_top
set vtop_s = "$&vdd_top"
set vlow_s = "$&vdd_low"
set ctrl_s = "$&ctrl_12m"
alter @vdd[pwl] = [ 0 0 0.2u $vtop_s 1.0u $vtop_s 1.02u $vlow_s ]
alter @vload[pwl] = [ 0 0 0.2u $vtop_s 1.0u $vtop_s 1.02u $vlow_s ]
alter @vctrl[pwl] = [ 0 $ctrl_s 1u $ctrl_s ]
tran 0.2n 1.8u
meas tran pa when v(out)=$vnom_s rise=1 td=0.5u
meas tran pb when v(out)=$vnom_s rise=4 td=0.5u
let vlow_half = $vlow_s/2
meas tran pc when v(out)=$&vlow_half rise=1 td=1.25u
meas tran pd when v(out)=$&vlow_half rise=4 td=1.25u
if pb gt 1e-6
  echo "vco: the full-supply window ran past the supply step"
  quit 1
end
let f_top = 3/(pb - pa)/1e6
let f_droop = 3/(pd - pc)/1e6
let pushing = 100*(f_droop/f_top - 1)/(-1)
echo "push_f_mhz = $&f_top"
echo "push_f_droop_mhz = $&f_droop"
echo "pushing_pct_per_pct = $&pushing"
.endc

.end
