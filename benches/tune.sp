gavel-hold tune: charge pump compliance and VCO frequency at both ends
* Compliance is the VCTRL range over which |Iup| and |Idn| stay within 10%
* of their values at VDD/2. The VCO then runs at each end of that range,
* clipped to the 0.30 V to VDD-0.30 V that the pump must always cover.
* Over that span the bench also finds the net hold current on VCTRL with the
* pump off and the filter and running VCO attached.

* VCTRL AS IN THE IP
* The pump, the loop filter and the VCO share VCTRL, which an ideal source
* holds. The pump current is the source current plus the VCO input current,
* which Vsense measures; the filter carries no DC current.
.param ibias=5u
Vdd vdd 0 {vdd}
Iref vdd ibias {ibias}
Xbias ibias ib_slicer ib_envelope ib_cp ib_vco vdd 0 bias
Vsl ib_slicer 0 {vddh}
Ven ib_envelope 0 {vddh}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xcp up upb dn dnb vctrl vdd 0 ib_cp cp
Xlf vctrl 0 loop_filter
* The DC value serves the sweeps. In the transient the source holds the low
* end of the range, then steps to the high end (set by alter below).
Vctl vctrl 0 DC 0 PWL(0 0 1u 0)

* VCO, mid trim, loaded as in the IP
* Its supply is zero through the DC sweeps and ramps up in the transient,
* because the VCO has no full-supply operating point that converges.
Vddv vddv 0 PWL(0 0 0.2u {vdd})
Vsense vctrl ctrl 0  ; VCO input current
Xvco ctrl vddv 0 0 clk vddv 0 ib_vco vco
Xload clk_buf clk vddv 0 sg13g2_buf_1
* the PFD's FB gates (0.53 um2) as three inv_1 (0.72 um2)
Xfb fb_inv clk vddv 0 sg13g2_inv_1
Xfb2 fb_inv2 clk vddv 0 sg13g2_inv_1
Xfb3 fb_inv3 clk vddv 0 sg13g2_inv_1
Cload clk_buf 0 20f
Cfb clk 0 5f
.ic v(xvco.ramp)=0

.csparam vdd_val={vdd}

.control
set num_threads=1

* up current
alter vup dc = $&vdd_val
alter vupb dc = 0
dc vctl 0 $&vdd_val 0.01
let iup = i(vctl) + i(vsense)
let iup_mid = iup[floor(length(iup)/2)]
* down current
alter vup dc = 0
alter vupb dc = $&vdd_val
alter vdn dc = $&vdd_val
alter vdnb dc = 0
dc vctl 0 $&vdd_val 0.01
let idn = -i(vctl) - i(vsense)
let idn_mid = idn[floor(length(idn)/2)]
* leakage, both off: pump and filter on VCTRL, the unpowered VCO input taken out
alter vdn dc = 0
alter vdnb dc = $&vdd_val
dc vctl 0 $&vdd_val 0.01
let ileak = i(vctl) + i(vsense)

* compliance window
let vs = dc1.v(vctrl)
let ok = (abs(dc1.iup/dc1.iup_mid - 1) lt 0.1) and (abs(dc2.idn/dc2.idn_mid - 1) lt 0.1)
let mid = floor(length(vs)/2)
let k = mid
while k gt 0
  if ok[k-1] eq 0
    break
  end
  let k = k - 1
end
let vlo = vs[k]
let k = mid
while k lt length(vs) - 1
  if ok[k+1] eq 0
    break
  end
  let k = k + 1
end
let vhi = vs[k]
let leak_max = 0
let k = 0
while k lt length(vs)
  if (vs[k] ge vlo) and (vs[k] le vhi)
    if abs(dc3.ileak[k]) gt leak_max
      let leak_max = abs(dc3.ileak[k])
    end
  end
  let k = k + 1
end
let iup_ua = dc1.iup_mid*1e6
let idn_ua = dc2.idn_mid*1e6
let mismatch_pct = abs(iup_ua/idn_ua - 1)*100
let leak_na = leak_max*1e9
echo "icp_up_ua = $&iup_ua"
echo "icp_dn_ua = $&idn_ua"
echo "icp_mismatch_pct = $&mismatch_pct"
echo "comp_low_v = $&vlo"
echo "comp_high_v = $&vhi"
let comp_high_margin_v = vhi - (vdd_val - 0.3)
echo "comp_high_margin_v = $&comp_high_margin_v"
echo "leak_na = $&leak_na"

* VCO AT BOTH ENDS
let vtune_low = vlo
if vtune_low lt 0.3
  let vtune_low = 0.3
end
let vtune_high = vhi
if vtune_high gt vdd_val - 0.3
  let vtune_high = vdd_val - 0.3
end
let half = vdd_val/2
* The transients start new plots, so values cross over as variables.
set half_s = "$&half"
set low_s = "$&vtune_low"
set high_s = "$&vtune_high"
echo "tune_low_v = $&vtune_low"
echo "tune_high_v = $&vtune_high"

* One transient: the VCO starts at the low end, and VCTRL steps to the high
* end at 0.75 us. Each end is timed over one period, from 0.45 us at the low
* end, which fits any VCO above 6.7 MHz (the slowest of 40 samples at 0.30 V
* and -20 C runs at 7.3 MHz, and its period settles within 0.02% by
* 0.42 us), and from 0.15 us after the step at the high end, which fits any
* VCO above 8 MHz there. A low end that is not done by the step, or a high
* end not done by the stop, fails the run.
* The VCO input current is taken as its mean over a whole period, because
* an unpowered VCO draws up to 140 nA through its input gate.
* The transient runs in trapezoidal integration at reltol 1e-4. In gear the
* gate current did not integrate to zero over a period and read up to
* 0.3 nA, and at reltol 1e-3 the period scattered by 0.1% from cycle to
* cycle. At reltol 1e-4 every period is within about 0.02% of a run at a 0.05 ns
* step, so one will do.
alter @vctl[pwl] = [ 0 $low_s 0.75u $low_s 0.77u $high_s ]
option method=trap reltol=1e-4
tran 0.2n 1.15u
meas tran tlo1 when v(clk)=$half_s rise=1 td=0.45u
meas tran tlo2 when v(clk)=$half_s rise=2 td=0.45u
meas tran thi1 when v(clk)=$half_s rise=1 td=0.9u
meas tran thi2 when v(clk)=$half_s rise=2 td=0.9u
if tlo2 gt 0.75e-6
  echo "tune: the low end took longer than its window"
  quit 1
end
* The charge is read an eighth of a period before each rising edge, where
* the gate current is a few nA, and summed from a quarter period before the
* first, because meas keeps 7 digits of a time or a charge and the current
* spikes to 150 nA at an edge.
let lead = (tlo2 - tlo1)/8
let qvco = integ(i(vsense)*(time gt tlo1 - 2*lead))
let tq = tlo1 - lead
meas tran qlo1 find qvco at=$&tq
let tq = tlo2 - lead
meas tran qlo2 find qvco at=$&tq
let lead = (thi2 - thi1)/8
let qvco = integ(i(vsense)*(time gt thi1 - 2*lead))
let tq = thi1 - lead
meas tran qhi1 find qvco at=$&tq
let tq = thi2 - lead
meas tran qhi2 find qvco at=$&tq
let qlo = qlo2 - qlo1
let qhi = qhi2 - qhi1
let f_low_mhz = 1/(tlo2 - tlo1)/1e6
let f_high_mhz = 1/(thi2 - thi1)/1e6
let ivco_low = qlo/(tlo2 - tlo1)
let ivco_high = qhi/(thi2 - thi1)
let in_range = (f_low_mhz lt 10.8) and (f_high_mhz gt 13.2)
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "in_range = $&in_range"

* TOTAL VCTRL LEAKAGE
* Pump and filter at each point of the compliance range, less the VCO input
* current of whichever end gives the larger total. That bounds the total as
* long as the VCO input current rises with VCTRL.
let vs = dc3.v(vctrl)
let leak_total = 0
let k = 0
while k lt length(vs)
  if (vs[k] ge $low_s) and (vs[k] le $high_s)
    let at_low = abs(dc3.ileak[k] - ivco_low)
    let at_high = abs(dc3.ileak[k] - ivco_high)
    if at_low gt leak_total
      let leak_total = at_low
    end
    if at_high gt leak_total
      let leak_total = at_high
    end
  end
  let k = k + 1
end
let ivco_low_na = ivco_low*1e9
let ivco_high_na = ivco_high*1e9
let leak_total_na = leak_total*1e9
echo "vco_input_low_na = $&ivco_low_na"
echo "vco_input_high_na = $&ivco_high_na"
echo "leak_total_na = $&leak_total_na"
.endc
.end
