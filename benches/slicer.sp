slicer bench

* The delay shifts are tenths of a nanosecond on slow small-amplitude edges.
* At the block benches' reltol 1e-3 they moved by up to 0.4 ns with the
* maximum step; at 1e-4 they agree with 1e-5 to 0.02 ns (tt and ss, 85 C).
.option reltol=1e-4

* The carrier starts 7 us in: 1 us of supply ramp, then 6 us idle, three
* times the 2 us start-up limit.
.param tcar=7u tseg=2.5u period={1/12e6}
.csparam tcar={tcar}
.csparam tseg={tseg}
.csparam period={period}
.csparam vhalf={vddh/2}
.csparam vmid={vdd/2}

* SUPPLIES
* The dc values set the operating point of the ac runs, and the transient
* starts from the ramps at zero.
Vvddh VDDH 0 dc {vddh} pwl(0 0 1u {vddh})
Vvdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
Vmeash VDDH VDDHS 0
Vmeas VDD VDDS 0

* BIAS SINK
* An ideal 2 uA sink that fades out near 0 V, as the bias mirror output
* does while the supplies ramp.
Bib IB 0 I=2u*tanh(v(IB)/0.1)

* CARRIER
* Sine centred at VDDH/2 behind the tank resistance, absent during the
* start-up, then 30 cycles each at 1.5, 0.6, 0.2, 0.137 and 0.1 V peak.
Venv ENV 0 pwl(0 0 {tcar} 0 {tcar+1n} 1.5 {tcar+tseg} 1.5 {tcar+tseg+1n} 0.6
+ {tcar+2*tseg} 0.6 {tcar+2*tseg+1n} 0.2 {tcar+3*tseg} 0.2 {tcar+3*tseg+1n} 0.137 {tcar+4*tseg} 0.137 {tcar+4*tseg+1n} 0.1)
Bcar SRC 0 V=v(VDDH)/2 + v(ENV)*sin(2*pi*12e6*(time-{tcar}))
Vac SRCA SRC dc 0 ac 0
Rtank SRCA IN 2.3k

* DEVICE UNDER TEST
Xdut IN REF VDDHS VDDS 0 IB slicer
* three inv_1 gates (0.72 um2) stand for the PFD's 0.62 um2 on REF
Xload1 LOAD1 REF VDD 0 sg13g2_inv_1
Xload2 LOAD2 REF VDD 0 sg13g2_inv_1
Xload3 LOAD3 REF VDD 0 sg13g2_inv_1
Cwref REF 0 5f

* LOOP GAIN FIXTURE
* For the loop gain runs, 1 F capacitors force the bias node X and the
* replica output FB inside the block, which leaves the operating point
* alone. The forced currents give the admittance matrix of the two nodes,
* and from it the return ratio of the replica transconductance. The
* capacitors are shrunk to nothing for the other runs.
Cfx xdut.x FX 1
Vfx FX 0 dc 0 ac 1
Cffb xdut.fb FFB 1
Vffb FFB 0 dc 0 ac 0

.control
set num_threads=1

* FULL-SUPPLY OPERATING POINT
* The start-up figure judges the transient against it.
op
let x_op = v(xdut.x)
let rail_op = v(xdut.rail)
echo "x_op_v = $&x_op"
echo "rail_op_v = $&rail_op"

* LOOP GAIN
ac dec 20 1k 1g
let y11 = -i(vfx)
let y21 = -i(vffb)
alter vfx acmag=0
alter vffb acmag=1
ac dec 20 1k 1g
let y12 = -i(vfx)
let y22 = -i(vffb)
let gm = ac1.y21 - y12
let loopgain = -gm*y12/(ac1.y11*y22 - y12*y12)
let lgdb = db(loopgain)
let lgph = 180/pi*cph(loopgain)
meas ac f_unity when lgdb=0 fall=1
meas ac ph_unity find lgph at=f_unity
meas ac lg_dc find lgdb at=1e3
let phase_margin = 180 + ph_unity
let f_unity_mhz = f_unity/1e6
echo "phase_margin_deg = $&phase_margin"
echo "loop_unity_mhz = $&f_unity_mhz"
echo "loop_gain_dc_db = $&lg_dc"

* INPUT ADMITTANCE
* Small-signal, at 12 MHz and without carrier, where the first stage is in
* its high-gain region.
alter cfx 1e-18
alter cffb 1e-18
alter vffb acmag=0
alter vac acmag=1
ac lin 1 12meg 12meg
let yin = -i(vac)/v(in)
let cin_ff = imag(yin)/(2*pi*12e6)*1e15
let gin_us = real(yin)*1e6
echo "cin_ff = $&cin_ff"
echo "gin_us = $&gin_us"

* TRANSIENT
tran 0.5n 19.5u

* START-UP, CARRIER ABSENT
* X and RAIL are judged against the full-supply operating point, within
* 10 mV, over the 6 us idle window. The figure is the last time either is
* outside it, less the 1 us ramp; a node still unsettled when the carrier
* starts gives 6 us, above the limit.
let xerr = abs(v(xdut.x) - op1.x_op)
let railerr = abs(v(xdut.rail) - op1.rail_op)
let settle = (xerr gt 0.01) or (railerr gt 0.01)
let lastout = vecmax(settle*(time lt tcar)*time)
let startup = (lastout - 1e-6)*1e6
meas tran x_idle find v(xdut.x) at=6.9u
meas tran rail_idle find v(xdut.rail) at=6.9u

* REF edge delay at the end of each amplitude segment
let tw = tcar + tseg - 2*period
meas tran tin1 when v(in)=vhalf rise=1 from=$&tw
let tw = tin1 - period/4
meas tran tref1 when v(ref)=vmid rise=1 from=$&tw
let tw = tcar + 2*tseg - 2*period
meas tran tin2 when v(in)=vhalf rise=1 from=$&tw
let tw = tin2 - period/4
meas tran tref2 when v(ref)=vmid rise=1 from=$&tw
meas tran tfall2 when v(ref)=vmid fall=1 from=$&tref2
let tw = tcar + 3*tseg - 2*period
meas tran tin3 when v(in)=vhalf rise=1 from=$&tw
let tw = tin3 - period/4
meas tran tref3 when v(ref)=vmid rise=1 from=$&tw
let tw = tcar + 4*tseg - 2*period
meas tran tin4 when v(in)=vhalf rise=1 from=$&tw
let tw = tin4 - period/4
meas tran tref4 when v(ref)=vmid rise=1 from=$&tw
let tw = tcar + 5*tseg - 2*period
meas tran tin5 when v(in)=vhalf rise=1 from=$&tw
let tw = tin5 - period/4
meas tran tref5 when v(ref)=vmid rise=1 from=$&tw
let tend = tcar + 5*tseg
meas tran refmax max v(ref) from=$&tw to=$&tend
meas tran refmin min v(ref) from=$&tw to=$&tend

let delay_high = (tref1 - tin1)*1e9
let delay_mid = (tref2 - tin2)*1e9
let delay_low = (tref3 - tin3)*1e9
let delay_lowest = (tref4 - tin4)*1e9
let delay_weakest = (tref5 - tin5)*1e9
let swing_weakest = (refmax - refmin)/vmid*50
let delay_shift = abs(delay_high - delay_low)
let delay_shift_low = abs(delay_high - delay_lowest)
let duty = (tfall2 - tref2)/period*100

* supply currents without carrier, and over the last 12 cycles at 0.6 V peak
meas tran ivddh_idle avg i(vmeash) from=6u to=7u
meas tran ivdd_idle avg i(vmeas) from=6u to=7u
let ivddh_idle_ua = ivddh_idle*1e6
let ivdd_idle_ua = ivdd_idle*1e6
let tw = tcar + 2*tseg - 12*period
let tend = tcar + 2*tseg
meas tran ivddh avg i(vmeash) from=$&tw to=$&tend
meas tran ivdd avg i(vmeas) from=$&tw to=$&tend
let ivddh_ua = ivddh*1e6
let ivdd_ua = ivdd*1e6

echo "startup_us = $&startup"
echo "x_idle_v = $&x_idle"
echo "rail_idle_v = $&rail_idle"
echo "delay_1v5_ns = $&delay_high"
echo "delay_0v6_ns = $&delay_mid"
echo "delay_0v2_ns = $&delay_low"
echo "delay_0v137_ns = $&delay_lowest"
echo "delay_0v1_ns = $&delay_weakest"
echo "ref_swing_0v1_pct = $&swing_weakest"
echo "delay_shift_ns = $&delay_shift"
echo "delay_shift_low_ns = $&delay_shift_low"
echo "ref_duty_pct = $&duty"
echo "ivddh_ua = $&ivddh_ua"
echo "ivdd_ua = $&ivdd_ua"
echo "ivddh_idle_ua = $&ivddh_idle_ua"
echo "ivdd_idle_ua = $&ivdd_idle_ua"
.endc
.end
