vco start-up from the full-supply operating point

* The extracted VCO's full-supply operating point converges only with a
* shunt of 10 GOhm on every node instead of the usual 1 TOhm. It draws
* 0.1 nA per volt, against microamperes in every VCO branch.
.option rshunt=1e10

* INSTANCE
* Full supply and bias from the start and no initial condition, so the
* transient begins at whatever balance the operating point finds.
Vdd VDDB 0 {vdd}
Iib IBB 0 5u
Xop CTRL VDDB 0 0 OUTB VDDB 0 IBB vco
Xbuf CLKB OUTB VDDB 0 sg13g2_buf_1
Cclk CLKB 0 20f
Xfb FBB OUTB VDDB 0 sg13g2_inv_1
Xfb2 FBB2 OUTB VDDB 0 sg13g2_inv_1
Xfb3 FBB3 OUTB VDDB 0 sg13g2_inv_1
Cfb OUTB 0 5f

* CONTROL
Vctrl CTRL 0 0.54

.control
set num_threads=1
save v(outb) v(vddb)
* A 0.5 ns step reads the frequency about 0.5% fast against the 0.2 ns of
* the vco bench, well inside the window.
tran 0.5n 3.6u

let vh = 0.5 * v(vddb)[0]
let na = length(time)

* EDGE COUNTS
* Rising output edges are counted on the sampled waveform first, so that a
* VCO that never starts gives a zero figure rather than a failed measure.
let hib = v(outb) gt vh
let riseb = (hib[1,na-1] - hib[0,na-2]) gt 0.5
let tedge = time[1,na-1]
let early = tedge lt 2u
let edges_early = mean(riseb * early) * (na - 1)
let late = tedge gt 2u
let edges_late = mean(riseb * late) * (na - 1)

let f_op = 0
let t10_op = 24
if edges_late ge 11
  meas tran tb1 when v(outb)=$&vh rise=1 td=2u
  meas tran tb11 when v(outb)=$&vh rise=11 td=2u
  let f_op = 10e-6 / (tb11 - tb1)
end
if edges_early ge 10
  meas tran tb10 when v(outb)=$&vh rise=10
  let t10_op = tb10 * 1e6
end

* VERDICT
let startup_op_ok = 0
if (edges_early ge 10) and (f_op gt 8) and (f_op lt 16)
  let startup_op_ok = 1
end

echo "startup_op_ok = $&startup_op_ok"
echo "start_op_us = $&t10_op"
echo "f_op_mhz = $&f_op"
.endc

.end
