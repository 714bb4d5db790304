* Integration of the whole-circuit runs. The coil bench runs the same lines,
* so the tank's amplitude and ring-down are held to the analytic figures at
* exactly these settings. The tighter reltol shortens the steps into the
* fast logic edges, where Newton on the kit's MOS model, which has no
* voltage limiting, diverged at the block benches' 1e-3 (4 of 6 pause runs
* stopped) and at 3e-4 (2 of 12 lock and pause runs stopped).
* Trapezoidal integration, because gear at the 0.5 ns largest step has not
* converged on the hold figure. In the tt 0.6 V pause run it read 0.068%,
* against 0.103% with gear at 0.2 ns and 0.100 to 0.108% with trap at
* either step, and trap takes a fifth fewer iterations.
.option reltol=1e-4 method=trap
.param tstep=0.5n tmax=0.5n
.csparam tstep_c={tstep}
.csparam tmax_c={tmax}
