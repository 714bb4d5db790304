* Whole circuit in its bench: supplies, bench bias, mid trim, the coil with
* its clamp, and the output loads. Needs amp, ton, poff, plen before it.
* Supplies and bias ramp up from zero in 0.2 us. The operating point at zero
* supplies is trivial, which avoids the full-supply operating point that does
* not converge at ss_cold, and the circuit starts as it powers up.
* With droop above zero, VDD falls linearly by that share through the pause
* and stays there.
.param droop=0

.param cin=0.08p  ; slicer 27 fF and envelope 50 fF at 12 MHz, typical
.include benches/coil.inc
.include benches/integration.inc

.param tramp=0.2u
Vdd vdd 0 PWL(0 0 {tramp} {vdd} {poff} {vdd} {poff+plen} {vdd*(1-droop)})
Vddh vddh 0 PWL(0 0 {tramp} {vddh})
Ibias vdd ibias PWL(0 0 {tramp} 5u)
Xdut carrier ibias vdd 0 0 clk hold vddh vdd 0 gavel_hold
Xcoil carrier vddh 0 coil

* OUTPUT LOADS
Xclk_buf clk_load clk vdd 0 sg13g2_buf_1
Cclk clk_load 0 20f
Xhold_buf hold_load hold vdd 0 sg13g2_buf_1
Chold hold_load 0 20f

.include ip/gavel_hold.spice
.csparam ton_c={ton}
.csparam poff_c={poff}
.csparam plen_c={plen}
.csparam amp_c={amp}
.csparam vdd_c={vdd}
.csparam vddh_c={vddh}
