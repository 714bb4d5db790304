* Integration of the whole-circuit runs. The coil bench runs the same lines,
* so the tank's amplitude and ring-down are held to the analytic figures at
* exactly these settings. The tighter reltol shortens the steps into the
* fast logic edges, where Newton on the kit's MOS model, which has no
* voltage limiting, diverged at the block benches' 1e-3 (4 of 6 pause runs
* stopped) and at 3e-4 (2 of 12 lock and pause runs stopped).
.option reltol=1e-4
.param tstep=0.5n tmax=0.5n
.csparam tstep_c={tstep}
.csparam tmax_c={tmax}
