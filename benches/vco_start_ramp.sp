vco start-up from a slow supply ramp

* RAMPED INSTANCE
* Supply and bias rise together over 20 us, so the VCO passes slowly
* through every supply at which its balance point could hold.
.param tramp=20u
Vdda VDDA 0 PWL(0 0 {tramp} {vdd})
Iiba IBA 0 PWL(0 0 {tramp} 5u)
Xramp CTRL VDDA 0 0 OUTA VDDA 0 IBA vco
Xbufa CLKA OUTA VDDA 0 sg13g2_buf_1
Cclka CLKA 0 20f
Xfba FBA OUTA VDDA 0 sg13g2_inv_1
Xfba2 FBA2 OUTA VDDA 0 sg13g2_inv_1
Xfba3 FBA3 OUTA VDDA 0 sg13g2_inv_1
Cfba OUTA 0 5f

* REFERENCE INSTANCE
* Full supply and bias switched on at zero with every node at 0 V (uic),
* so the reference needs no operating point. It is timed from 2 us and
* powered down at 3.6 us, so the rest of the run simulates the ramped
* instance alone.
Vddb VDDB 0 PWL(0 {vdd} 3.6u {vdd} 3.7u 0)
Iibb IBB 0 PWL(0 5u 3.6u 5u 3.7u 0)
Xref CTRL VDDB 0 0 OUTB VDDB 0 IBB vco
Xbufb CLKB OUTB VDDB 0 sg13g2_buf_1
Cclkb CLKB 0 20f
Xfbb FBB OUTB VDDB 0 sg13g2_inv_1
Xfbb2 FBB2 OUTB VDDB 0 sg13g2_inv_1
Xfbb3 FBB3 OUTB VDDB 0 sg13g2_inv_1
Cfbb OUTB 0 5f

* CONTROL
Vctrl CTRL 0 0.54

.control
set num_threads=1
save v(outa) v(outb) v(vdda) v(vddb)
* A 0.5 ns step reads both instances about 0.5% fast against the 0.2 ns of
* the vco bench; the verdict compares them with each other and with a wide
* window.
tran 0.5n 24u uic

let vh = 0.5 * v(vddb)[0]
let na = length(time)

* EDGE COUNTS
* Rising output edges are counted on the sampled waveform first, so that a
* VCO that never starts gives a zero figure rather than a failed measure.
let hia = v(outa) gt vh
let hib = v(outb) gt vh
let risea = (hia[1,na-1] - hia[0,na-2]) gt 0.5
let riseb = (hib[1,na-1] - hib[0,na-2]) gt 0.5
let tedge = time[1,na-1]
let late = tedge gt 21u
let edges_ramp = mean(risea * late) * (na - 1)
let mid = (tedge gt 2u) and (tedge lt 3.6u)
let edges_ref = mean(riseb * mid) * (na - 1)

let f_ref = 0
let f_ramp = 0
let vdd_first = 0
if edges_ref ge 11
  meas tran tb1 when v(outb)=$&vh rise=1 td=2u
  meas tran tb11 when v(outb)=$&vh rise=11 td=2u
  let f_ref = 10e-6 / (tb11 - tb1)
end
if edges_ramp ge 11
  meas tran ta1 when v(outa)=$&vh rise=1 td=21u
  meas tran ta11 when v(outa)=$&vh rise=11 td=21u
  let f_ramp = 10e-6 / (ta11 - ta1)
  meas tran tfirst when v(outa)=0.5 rise=1
  meas tran vfirst find v(vdda) at=tfirst
  let vdd_first = vfirst
end

* VERDICT
* Both instances must run at the same frequency within 2%, inside a window
* that the transfer at 0.54 V keeps at every corner.
let startup_ramp_ok = 0
if (f_ref gt 8) and (f_ref lt 16) and (f_ramp gt 8) and (f_ramp lt 16)
  if abs(f_ramp / f_ref - 1) lt 0.02
    let startup_ramp_ok = 1
  end
end

echo "startup_ramp_ok = $&startup_ramp_ok"
echo "start_vdd_v = $&vdd_first"
echo "f_ref_mhz = $&f_ref"
echo "f_ramp_mhz = $&f_ramp"
.endc

.end
