* Whole circuit in its bench: supplies, bench bias, mid trim, the coil with
* its clamp, and the output loads. Needs amp, ton, poff, plen before it.

.param cin=0.5p
.include benches/coil.inc

Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}
Ibias vdd ibias 5u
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
