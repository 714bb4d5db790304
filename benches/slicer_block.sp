slicer alone, REF delay shift

* From the full-supply operating point, carrier on from the first step
.option reltol=1e-4

.param tseg=2u period={1/12e6}
.csparam tseg={tseg}
.csparam period={period}
.csparam vhalf={vddh/2}
.csparam vmid={vdd/2}

* SUPPLIES AND BIAS
Vvddh VDDH 0 {vddh}
Vvdd VDD 0 {vdd}
Iib IB 0 2u

* CARRIER
* 24 cycles each at 1.5 and 0.2 V peak, behind the tank resistance
Venv ENV 0 pwl(0 1.5 {tseg} 1.5 {tseg+1n} 0.2)
Bcar SRC 0 V=v(VDDH)/2 + v(ENV)*sin(2*pi*12e6*time)
Rtank SRC IN 2.3k

* DEVICE UNDER TEST
Xdut IN REF VDDH VDD 0 IB slicer
* three inv_1 gates (0.72 um2) stand for the PFD's 0.62 um2 on REF
Xload1 LOAD1 REF VDD 0 sg13g2_inv_1
Xload2 LOAD2 REF VDD 0 sg13g2_inv_1
Xload3 LOAD3 REF VDD 0 sg13g2_inv_1
Cwref REF 0 5f

.control
set num_threads=1
save v(in) v(ref)
tran 0.5n 4u

* REF delay over the last two cycles of each segment
let tw = tseg - 2*period
meas tran tin1 when v(in)=vhalf rise=1 from=$&tw
let tw = tin1 - period/4
meas tran tref1 when v(ref)=vmid rise=1 from=$&tw
let tw = 2*tseg - 2*period
meas tran tin2 when v(in)=vhalf rise=1 from=$&tw
let tw = tin2 - period/4
meas tran tref2 when v(ref)=vmid rise=1 from=$&tw

let delay_high = (tref1 - tin1)*1e9
let delay_low = (tref2 - tin2)*1e9
let delay_shift = abs(delay_high - delay_low)
echo "delay_1v5_ns = $&delay_high"
echo "delay_0v2_ns = $&delay_low"
echo "delay_shift_ns = $&delay_shift"
.endc
.end
