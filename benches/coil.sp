gavel-hold coil: tank amplitude and ring-down against the analytic tank
* Gear damps an undamped resonance, so this run holds the tank of the
* whole-circuit benches, at their integration settings and with the IP's
* input load as a plain capacitor, to its analytic amplitude and ring-down
* time constant 2Q/wc. At 0.6 V peak the clamp stays off.
.param pi=3.141592653589793
.param amp=0.6 ton=0.1u poff=7.1u plen=10u cin=0.08p
.include benches/coil.inc
.include benches/integration.inc

Vddh vddh 0 {vddh}
Xcoil tank vddh 0 coil
Cin tank 0 {cin}

.csparam amp_c={amp}
.csparam poff_c={poff}
.csparam tau_c={2*qcoil/wc}
.csparam mid_c={vddh/2}

.control
set num_threads=1
save v(tank)
tran $&tstep_c 10u 0 $&tmax_c

* STEADY AMPLITUDE, last 0.5 us before the pause
let t1 = poff_c - 0.5u
meas tran vmax max v(tank) from=$&t1 to=$&poff_c
meas tran vmin min v(tank) from=$&t1 to=$&poff_c
let amplitude = (vmax - vmin)/2

* RING-DOWN, peaks 2 us apart
let ta = poff_c + 0.3u
let tb = ta + 1/12e6
let tc = ta + 2u
let td = tc + 1/12e6
meas tran peak_a max v(tank) from=$&ta to=$&tb
meas tran peak_c max v(tank) from=$&tc to=$&td
let tau = 2u/ln((peak_a - mid_c)/(peak_c - mid_c))

let amp_err_pct = 100*abs(amplitude/amp_c - 1)
let tau_err_pct = 100*abs(tau/tau_c - 1)
let tau_us = tau*1e6
echo "amplitude_v = $&amplitude"
echo "tau_us = $&tau_us"
echo "amp_err_pct = $&amp_err_pct"
echo "tau_err_pct = $&tau_err_pct"
.endc
.end
