# gavel-hold

gavel-hold is a gated clock-recovery PLL with a high-voltage carrier interface, built as transistor-level IP on IHP SG13G2. It recovers a 12 MHz, 50% clock from an ON-OFF keyed inductive carrier and holds that clock within 1% of its locked frequency through a 10 us carrier pause.

While the carrier is present, a phase-frequency detector compares the sliced carrier (REF) with the VCO output and a charge pump steers the loop filter. When a pause starts, the tank rings down with a 0.8 us time constant. A fast envelope detector sees the amplitude fall through its threshold and asserts HOLD while the slicer still makes every edge. HOLD holds both PFD registers in reset, so the pump is in tristate, the filter holds VCTRL and the VCO runs on. When the carrier returns, HOLD is released on a falling REF edge, so the first pulses are the true phase error.

```
            VDDH domain (3.0-3.6 V)            |  VDD domain (1.08-1.32 V)
CARRIER -+-> slicer: Cc, self-biased hv inv,   |-> REF --+
         |   hv inv, level shifter ------------|         v
         |                                     |   pfd (gated) --UP/DN--> cp --VCTRL--+--> vco --+--> CLK_OUT
         +-> envelope: Cc, hv follower,        |     ^   ^  HOLD resets regs          |          |
             RC hold, hv compare, shifter -----|-> HOLD  |                  loop_filter          |
                                               |         +------------- FB (= CLK_OUT) -----------+
IBIAS --> bias: mirrors to every block
```

## Ports

| Port | Dir | Domain | Function |
|---|---|---|---|
| CARRIER | in | VDDH | coil node, DC at VDDH/2, 0.6 to 1.5 V peak |
| IBIAS | in | VDD | 5 uA sunk from a current source tied to VDD |
| TRIM2 TRIM1 TRIM0 | in | VDD | static VCO trim, binary, mid code 100 |
| CLK_OUT | out | VDD | recovered clock, also the feedback clock |
| HOLD | out | VDD | 1 while the carrier is absent |
| VDDH VDD VSS | supply | | one common ground |

## Results

The charge pump and the VCO core are drawn (layout/cp.py, layout/vco.py). Wherever a bench below holds the pump or the VCO, it simulates their Magic extractions of those layouts; the slicer, envelope detector, PFD, bias and loop filter are simulated from their schematics. The figures are from one `.ci/run` of commit 0e76847 from a clean clone (CI=true, empty HOME), and every row's figure equals that of the run of commit 69aa9da before it. Its signoff/cp.toml and signoff/vco.toml ended SIGNOFF PASS, and its signoff/gavel_hold.toml met 47 of 50 rows; the three open rows are the model's. Both planted faults of the whole circuit were caught. Samples are fixed-seed mismatch runs. One whole-circuit run a corner and amplitude (benches/pause.sp) starts at carrier start with the loop filter discharged, locks, holds through the 10 us pause and relocks, and gives every lock, duty, power and pause figure below.

| Budget, clean-clone `.ci/run` of commit 0e76847 on 8 cores | Measured | Aim |
|---|---|---|
| wall time | 20.5 min (1228 s) | at most 30 min |
| CPU, user plus system | 151.6 min | at most 150 min (open, ci_cpu) |
| one whole-circuit run (31.2 us), of one core with eight runs on the machine | 13.0 to 13.6 min | at most 10 min (open, run_budget) |

The six whole-circuit runs take 79.7 of the 152 CPU-minutes, the 83 tune runs 24.9 and the 123 envelope runs 21.8, by their run folders. The clean-clone run of commit 69aa9da, with the same benches and figures, took 165.4 CPU-minutes and 22.4 minutes, and its whole-circuit runs 14.1 to 14.9 minutes each, so the CPU of one run varies by about 9%. On a 2-core machine 152 CPU-minutes make about 76 minutes of wall time, against the 120 that CI has.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| lock time from a discharged filter, 0.6 / 1.5 V peak | 5.33 / 4.00 us | 6.83 / 5.58 us | 4.33 / 3.25 us | at most 10 us |
| duty cycle, locked | 49.8% | 49.8% | 49.9% | 45 to 55% |
| power, locked | 112.6 uW | | | at most 400 uW |
| function through a 10 us pause, both amplitudes | 1 | 1 | 1 | 1 |
| hold through 10 us, worst amplitude | 0.104% | 0.137% | 0.072% | at most 1.0% (0.5% stretch) |
| gate lead, worst amplitude | 2779 ns | 2420 ns | 3211 ns | at least 0 |
| enter pulse, worst amplitude | 0.76 ns | 0.88 ns | 0.67 ns | at most 5 ns |
| widest pulse in the 0.3 us before HOLD, worst amplitude | 0.73 ns | 0.85 ns | 0.62 ns | at most 1 ns |
| leave error, worst amplitude | 0.039 ns | 0.058 ns | 0.044 ns | at most 5 ns |
| relock after the pause, worst amplitude | 2.38 us | 2.30 us | 2.30 us | 3 us (stretch) |
| pump current UP | 4.94 uA | 4.52 uA | 5.27 uA | 5 uA +-25% |
| pump UP/DN mismatch, pump alone over 40 samples (signoff/cp.toml) | 1.0% worst | 3.2% worst | 1.8% worst | at most 5% |
| VCTRL leakage, pump, filter and VCO attached | | | 0.154 nA | at most 0.25 nA |
| VCO f(0.33 V) / f(0.75 V), -20 and 85 C | | 8.62 / 13.81 MHz (worst) | | at most 10.6 / at least 13.4 MHz |
| VCO gain over 0.30 to 0.78 V | 14.4 to 15.3 MHz/V | 13.2 to 13.8 MHz/V | 15.0 to 16.4 MHz/V | 12 to 20 MHz/V |
| tuning yield, 40 samples at -20 and at 85 C | | 40 of 40 at both | | at least 39 of 40 |
| VCO start from a 20 us supply ramp and from the operating point | 0.69 us | 0.88 us | 0.61 us | starts within 2 us |
| envelope assert / release over 40 samples a corner | 0.236 to 0.273 / 0.435 to 0.473 V | 0.232 to 0.269 / 0.444 to 0.481 V | 0.249 to 0.284 / 0.427 to 0.468 V | 0.20 to 0.32 / 0.42 to 0.50 V |
| slicer delay shift, 1.5 V to 0.2 V / to 0.137 V peak, nominal | 0.011 / 0.031 ns | 0.028 / 0.028 ns | 0.040 / 0.000 ns | at most 1 ns |
| slicer self-bias phase margin / start-up against the full-supply operating point | 100.2 deg / 0.40 us | 97.3 deg / 0.48 us | 107.3 deg / 0.44 us | at least 45 deg / at most 2 us |
| envelope release lag after a supply ramp | 0.227 us | 0.262 us | 0.210 us | at most 0.3 us |
| coil amplitude / ring-down at the whole-circuit settings | 0.021% / 0.010% | | | at most 1% |
| envelope lv nodes above the corner's own VDD, 1.5 V peak | 0 mV | 0 mV | 0 mV | at most 0.1 mV |
| VCO supply pushing at the 12 MHz control voltage (no limit) | -0.66%/% | -0.48%/% (-20 C), -0.56%/% (85 C) | -0.74%/% | |

| Drawn block | Size | DRC (kit deck) | LVS | Own row, extracted, 3 corners |
|---|---|---|---|---|
| charge pump (doc/cp_layout.png) | 201.9 x 176.3 um, 35,595 um2 | clean | match | UP/DN mismatch, 40 samples a corner, worst 3.2% |
| VCO core (doc/vco_layout.png) | 119.7 x 116.4 um, 13,933 um2 | clean | match | free-running frequency at VCTRL 0, 5.82 to 6.09 MHz |

`signoff` labels the whole-circuit rows "on the schematic" because five of the seven blocks are not drawn; its notes for the same run name the blocks simulated without layout, and every pause run folder holds the pump's and the VCO's Magic extraction.

The corner crossings that the specification names run outside CI (doc/crossings.md, from `make crossings` on the sources of commit 21d7ccc). Several rows are not met there, which the design review's F10 to F13 predicted:

- At ff, 1.08 V, 85 C with fast passives the VCO runs at 12.57 MHz at 0.33 V, so the tuning row fails, and the VCTRL leakage is 0.307 nA against 0.25 nA. The 0.6 V pause run still locks (3.92 us) and holds (0.068%).
- With slow MOS and fast passives at 85 C, 24 of 40 tune samples tune below 10.8 MHz (0.6 against at least 0.975); at -20 C all 40 do. With fast MOS and slow passives f(0.75 V) is 13.31 MHz against 13.4 MHz, and the gain at 85 C falls to 11.3 MHz/V.
- The VCO start from its full-supply operating point fails at ss, 85 C with both passive corners: the operating point does not converge.
- The slicer's nominal delay shift to 0.137 V peak reaches 1.14 ns (slow MOS, fast passives, -20 C) and 1.10 ns (fast MOS, slow passives, 85 C).
- The envelope release reaches 0.506 V over 40 samples at ss, 1.08 V, 85 C against at most 0.50 V.
- The ff, 1.32 V, -20 C pause run at VDDH 3.0 V stopped with a collapsed time step at 29.54 us, after the relock. At VDDH 3.6 V it completed (hold 0.127%).
- With VDD falling by 1% through the pause the hold figure is 0.63% at tt and 0.68% at ff_hot, which meets the 1% row and misses the 0.5% stretch. The VCO's supply pushing is -0.48 to -0.74% per % of VDD at the CI corners (vco bench, extracted).

These items stand on the pending list.

The sign-off ends SIGNOFF OPEN while the pending list (signoff/pending) holds rows: the real-number model and its fault, the run-time budget of one whole-circuit run and the CPU budget of CI. The whole-circuit runs need reltol 1e-4 to complete. They run in trapezoidal integration, because gear at their 0.5 ns largest step had not converged on the hold figure. The design failures (doc/failures.md) give both, together with the settings that cut more time points but moved the hold figure or slipped a cycle. The slicer's delay shift is judged on the nominal slicer only. Over mismatch it exceeds 1 ns in four of ten samples at tt (design review F11), which is not repaired yet. Nor are the VCO window at the passive-corner crossings (F10) and the pause runs with a VDD droop (F12).

The plots are made by doc/plots.py (`make plots`) from the tt 1.5 V and the ss_cold 1.5 V pause runs of a sign-off; the two below are from the `.ci/run` of commit 69aa9da named above, with the pump and VCO extracted.

![lock](doc/lock.png)
![pause](doc/pause.png)

## Files

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top `gavel_hold` that only wires them |
| benches/ | ngspice testbenches, the coil model and the whole-circuit harness |
| measure/ | Python (numpy) measurement of frequency, lock, hold, gate lead and PFD pulses |
| tests/ | pytest tests of the measurement on synthetic edge lists, and the planted faults (tests/faults) |
| layout/ | KLayout Python scripts that draw the charge pump and the VCO core from the kit's PCells |
| signoff/ | the whole-circuit sign-off configuration, the locked limits, one configuration each for the drawn pump and VCO with their shared corners (signoff/blocks/corners.toml), and the pending list |
| doc/ | design review, design failures, corner crossings, datasheet plots, layout pictures and their generators |

## Running

Two commands do all the set-up on a fresh machine with the kit and the tools:

```
make signoff    # main job: every bench at every corner, then the pending list
make test       # measurement tests (installs numpy and pytest)
```

`make signoff` first draws the layouts (`make layout`), then signs off the charge pump alone (signoff/cp.toml), the VCO alone (signoff/vco.toml) and the whole circuit (signoff/gavel_hold.toml). `make layout` runs layout/cp.py and layout/vco.py in KLayout's Python, `$PYTHON_EXE` (default /opt/eda/bin/python3), and writes build/gds/cp.gds and build/gds/vco.gds; GDS is never committed. Each block's own sign-off runs the kit's DRC and LVS through `signoff`, extracts it with Magic, and judges one row on the block alone. The pictures doc/cp_layout.png and doc/vco_layout.png are made by the same scripts (`$PYTHON_EXE layout/cp.py --png doc/cp_layout.png`, and likewise for the VCO). Every whole-circuit bench then simulates the extracted pump and VCO with the other blocks' schematics.

Three planted faults are patches that the sign-off applies to a copy of the project, each saying in its first lines that it is a deliberate test bug:

- tests/faults/pfd_release_unretimed.patch bypasses the PFD's HOLD retiming; the pfd bench's leave-error row must catch it.
- tests/faults/slicer_bias_resistor_long.patch draws the slicer's bias resistor ten times too long; the slicer bench's start-up row must catch it.
- tests/faults/cp_source_unit_miswired.patch draws one of the pump's four UP source units on the wrong drain net; LVS must catch it.

`make sim BENCH=pause CORNER=tt` runs one bench at one corner while designing, and `make plots` remakes the two PNG plots in doc/ from a sign-off run. `make crossings` runs the crossings of signoff/crossings/gavel_hold.toml outside CI and writes doc/crossings.md, failures included. It takes about 31 minutes with JOBS=7.

The sign-off needs `signoff`, the project's sign-off command, installed on the machine; it runs the benches in ngspice and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), which CI prints. The lock copy signoff/gavel_hold.limits.toml is never edited here.
