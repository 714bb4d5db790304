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

The charge pump, the VCO core, the slicer and the envelope detector are drawn (layout/cp.py, layout/vco.py, layout/slicer.py, layout/envelope.py). Wherever a bench below holds one of them, it simulates the Magic extraction of its layout, for the pump, slicer and envelope detector with parallel fingers written as one device with m and shorted dummies dropped (layout/reduce.py); the PFD, bias and loop filter are simulated from their schematics. The figures are from one `.ci/run` of commit 3693134 from a clean clone (CI=true, empty HOME). Its signoff/gavel_hold.toml ended SIGNOFF PASS, with all 50 rows of the whole circuit met and its three planted faults caught, and the pump, VCO, slicer and envelope detector each ended SIGNOFF PASS alone. Samples are fixed-seed mismatch runs. One whole-circuit run a corner and amplitude (benches/pause.sp) starts at carrier start with the loop filter discharged, locks, holds through the 10 us pause and relocks, and gives every lock, duty, power and pause figure below. It runs only as long as its figures need: the pause starts 5 us after the output has settled (24 consecutive 8-cycle windows within 0.1% of the carrier), and the run ends 0.5 us after 16 such windows follow the release of HOLD, so the six runs were 25.0 to 29.5 us long. The datasheet (doc/datasheet.md) is generated from the same run.

| Budget, 8 cores | Measured, clean-clone `.ci/run` of commit 3693134 | Aim |
|---|---|---|
| wall time of a clean-clone `.ci/run` | 15.9 min | at most 30 min |
| CPU of a clean-clone `.ci/run`, user plus system | 117.9 min (116.7 user, 1.2 system) | at most 150 min |
| one whole-circuit run, of one core | 6.3 to 7.3 min for the six pause runs, with eight runs on the machine; 3.0 min for each 9.5 us lock run and 4.4 to 4.6 min for each 14 us pause run inside the model bench | at most 10 min |

In that run the rows took 870 s and the three faults 65 s after them. Spread over 2 cores, the same CPU is about 59 minutes against CI's 120: an estimate from this run, not a run on such a machine. With the slicer and envelope drawn and Magic's extractions simulated as they come (commit fcd0c8a), a clean-clone `.ci/run` used 153.8 CPU-minutes and 20.3 minutes, and its pause runs 8.7 to 10.7 minutes: Magic wrote the envelope's 43 MOS devices as 111, one a finger and 16 shorted dummies among them. The reduced extractions of the pump, slicer and envelope detector hold 77 MOS devices against Magic's 177 (design failures, Whole circuit, tenth attempt). The cost had come down from 237.8 CPU-minutes and 31.9 minutes of wall time (clean-clone `.ci/run` of commit cac312c, whole-circuit runs of 16.8 to 18.8 minutes) in four steps recorded in the design failures (Whole circuit, ninth attempt): the envelope's parallel units merged into multi-finger devices, a PFD of pulsed registers with 52 MOS devices instead of 88, the pause run cut to the length its figures need, and the tune transient in trapezoidal integration over one period at each end.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| lock time from a discharged filter, 0.6 / 1.5 V peak | 5.34 / 4.50 us | 6.92 / 5.92 us | 4.42 / 3.50 us | at most 10 us |
| duty cycle, locked | 49.8% | 49.8% | 49.9% | 45 to 55% |
| power, locked | 112.9 uW | | | at most 400 uW |
| function through a 10 us pause, both amplitudes | 1 | 1 | 1 | 1 |
| hold through 10 us, worst amplitude | 0.129% | 0.181% | 0.132% | at most 1.0% (0.5% stretch) |
| gate lead, worst amplitude | 779 ns | 624 ns | 868 ns | at least 0 |
| enter pulse, worst amplitude | 0.80 ns | 0.87 ns | 0.71 ns | at most 5 ns |
| widest pulse in the 0.3 us before HOLD, worst amplitude | 0.79 ns | 0.87 ns | 0.71 ns | at most 1 ns |
| leave error, worst amplitude | 0.049 ns | 0.095 ns | 0.031 ns | at most 5 ns |
| relock after the pause, worst amplitude | 2.30 us | 2.39 us | 2.30 us | 3 us (stretch) |
| largest 8-cycle error in the relock, worst amplitude (no limit) | -1.70% | -2.12% | -1.37% | |
| pump current UP | 4.94 uA | 4.52 uA | 5.27 uA | 5 uA +-25% |
| pump UP/DN mismatch, pump alone over 40 samples a corner (signoff/cp.toml) | | 3.2% worst of all | | at most 5% |
| VCTRL leakage, pump, filter and VCO attached | | | 0.101 nA | at most 0.25 nA |
| VCO f(0.33 V) / f(0.75 V), -20 and 85 C | | 8.09 / 13.62 MHz (worst) | | at most 10.6 / at least 13.4 MHz |
| VCO gain over 0.30 to 0.78 V | 14.7 to 15.6 MHz/V | 13.3 to 14.0 MHz/V | 15.4 to 16.8 MHz/V | 12 to 20 MHz/V |
| tuning yield, 40 samples at -20 and at 85 C | | 40 of 40 at both | | at least 39 of 40 |
| VCO start from the operating point, tenth cycle; the ramp start is met at every corner | 0.72 us | 0.89 us | 0.68 us | within 2 us |
| envelope assert / release over 40 samples a corner | 0.224 to 0.257 / 0.435 to 0.464 V | 0.223 to 0.253 / 0.448 to 0.477 V | 0.232 to 0.261 / 0.431 to 0.460 V | 0.20 to 0.32 / 0.42 to 0.50 V |
| envelope assert delay | 0.249 us | 0.282 us | 0.229 us | at most 0.3 us |
| slicer delay shift, 1.5 V to 0.2 V / to 0.137 V peak, worst of 40 samples | 0.82 / 0.70 ns | 0.69 / 0.66 ns | 0.80 / 0.57 ns | at most 1 ns |
| slicer self-bias phase margin / start-up against the full-supply operating point | 62.9 deg / 0.36 us | 57.0 deg / 0.44 us | 71.1 deg / 0.25 us | at least 45 deg / at most 2 us |
| envelope release lag after a supply ramp, worst amplitude | 0.240 us | 0.266 us | 0.219 us | at most 0.3 us |
| coil amplitude / ring-down at the whole-circuit settings | 0.021% / 0.010% | | | at most 1% |
| envelope lv nodes above the corner's own VDD, 1.5 V peak | 0.012 mV | 0.043 mV | 0 mV | at most 0.1 mV |
| VCO supply pushing at the 12 MHz control voltage (no limit) | -0.70%/% | -0.51%/% (-20 C), -0.58%/% (85 C) | -0.74%/% | |
| loop phase margin from the corner's pump current, VCO gain, filter and pump delay (loop bench) | 53.6 deg | 55.3 deg | 50.9 deg | at least 45 deg |
| model lock time against the transistors, 1.5 V peak | 5.00 against 4.50 us (11.0%) | 6.33 against 5.92 us (7.0%) | 4.17 against 3.50 us (18.9%) | at most 25% |
| model hold through 250 us at 85 C | | | 0.25% | at most 2% |

The loop bench (model/loop.py) gives the stability row from block decks alone: the pump's UP and DN currents swept against VCTRL, the VCO's frequency on a slow control ramp (benches/vco_ramp.sp), whose periods near 12 MHz give the gain and the control voltage of lock, the filter's R1, C1 and C2, and the delay from a REF edge to the pump current (benches/pfd_pulse.sp). The planted C2 fault therefore reruns about a minute of block decks at each corner. The two model rows come from the model bench (model/bench.py). At each corner it simulates the pump with the filter and the VCO input (tune bench), the VCO transfer on the same control ramp, the envelope thresholds and delay, the slicer delay at three amplitudes, the PFD reset pulse and the filter, writes them as the model's parameters, and runs the real-number model (model/gavel_hold.sv) in Icarus. The lock comparison uses one transistor lock run at 1.5 V peak inside the bench. At ff_hot two transistor pause runs inside the bench give the signed frequency error of the first 8-cycle window after HOLD (+0.066% at 0.6 V peak, the worse amplitude), and the model's 250 us hold starts from it, with the tune bench's leakage bound (0.101 nA) applied in the same direction.

| Drawn block | Size | DRC (kit deck) | LVS | Own row, extracted, 3 corners |
|---|---|---|---|---|
| charge pump (doc/cp_layout.png) | 201.9 x 176.3 um, 35,595 um2 | clean | match | UP/DN mismatch, 40 samples a corner, worst 3.2% |
| VCO core (doc/vco_layout.png) | 119.7 x 114.6 um, 13,724 um2 | clean | match | free-running frequency at VCTRL 0, 5.12 to 5.91 MHz |
| slicer (doc/slicer_layout.png) | 93.9 x 70.3 um, 6,604 um2 | clean | match | REF delay at 0.2 V against 1.5 V peak, 0.34 to 0.52 ns |
| envelope detector (doc/envelope_layout.png) | 185.2 x 141.0 um, 26,122 um2 | clean | match | carrier peak at which HOLD asserts, 0.240 to 0.248 V |

`signoff` labels the whole-circuit rows "on the schematic" because three of the seven blocks are not drawn; its notes for the same run name the blocks simulated without layout, and every run folder's cells.spice holds the drawn blocks' extractions.

The corner crossings that the specification names run outside CI (doc/crossings.md, from `make crossings` on the sources of commit 3693134 after its clean-clone sign-off, with the pump, VCO, slicer and envelope detector extracted). The tuning row holds 40 of 40 samples at slow MOS with fast passives at -20 and at 85 C. The start from a 20 us supply ramp is met at every crossing, now that it runs apart from the start from the operating point. The slicer's nominal delay shift stays at or below 0.79 ns at every crossing. At each CI corner `make crossings` also reruns the pause run of the sign-off with the mismatch draw of CI's worst slicer_delay sample, the slicer being the first instance of gavel_hold so that it draws the same values in the whole circuit as in its own bench (every expanded slicer device equal, ngspice `listing e`). These runs hold to 0.136% at tt and 0.151% at ss_cold with every pause row met. At ff_hot, 1.5 V peak, the run with CI's sample 28 stops with a collapsed time step at 13.32 us, 1.6 us into the pause and before HOLD asserts, on the coil bench's clamp diode, so it gives no pause figure (the deck there is CI's with the loop ends of the landing's pause deck, which the stop had sent into an endless loop). These stay off and are on the pending list:

- The VCO's own budgets, which are set at ss and 1.08 V, miss at the crossings: f(0.33 V) is 11.74 MHz at ff, 1.08 V, 85 C and 10.66 MHz at slow MOS with fast passives and 85 C (at most 10.6), and with fast MOS and slow passives at 85 C f(0.75 V) is 12.71 MHz and the gain 11.66 MHz/V (at least 13.4 and 12). At ff, 1.08 V, 85 C the loop locks near 0.35 V and the 0.6 V pause run locks in 4.09 us and holds to 0.089%.
- The VCO start from its full-supply operating point gives no figure at ss, 85 C with either passive corner or at ff, 1.08 V, 85 C: the operating point does not converge.
- The envelope release reaches 0.502 V over 40 samples at ss, 1.08 V, 85 C against at most 0.50 V.
- The envelope's lv nodes reach 1.320014 V at ff, 1.32 V, -20 C against 1.32 V.
- With VDD falling by 1% through the pause the hold figure is 0.67% at tt and 0.72% at ff_hot, which meets the 1% row and misses the 0.5% stretch.

The pending list (signoff/pending), which CI prints, holds the misses at the corner crossings above and the tool limit of the slicer draw runs. The whole-circuit runs need reltol 1e-4 to complete. They run in trapezoidal integration, because gear at their 0.5 ns largest step had not converged on the hold figure. The design failures (doc/failures.md) give both, together with the settings that cut more time points but moved the hold figure or slipped a cycle.

The plots are made by doc/plots.py (`make plots`) from the tt 1.5 V and the ss_cold 1.5 V pause runs of a sign-off; the two below, and the datasheet and its plots, are from the clean-clone `.ci/run` of commit 3693134, with the four drawn blocks extracted.

![lock](doc/lock.png)
![pause](doc/pause.png)

## Files

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top `gavel_hold` that only wires them |
| benches/ | ngspice testbenches, the coil model and the whole-circuit harness |
| measure/ | Python (numpy) measurement of frequency, lock, hold, gate lead and PFD pulses |
| model/ | the real-number SystemVerilog model (Icarus), its runner, the model bench, and the loop bench with the sampled-loop phase margin |
| tests/ | pytest tests of the measurement on synthetic edge lists and of the model, and the planted faults (tests/faults) |
| layout/ | KLayout Python scripts that draw the charge pump, the VCO core, the slicer and the envelope detector from the kit's PCells, and the reduction of their Magic extractions for the whole circuit |
| signoff/ | the whole-circuit sign-off configuration, the locked limits, one configuration each for the drawn pump and VCO with their shared corners (signoff/blocks/corners.toml), and the pending list |
| doc/ | datasheet, design review, design failures, corner crossings, plots, layout pictures and their generators |

## Running

Two commands do all the set-up on a fresh machine with the kit and the tools:

```
make signoff    # main job: every bench at every corner, then the pending list
make test       # measurement and model tests (installs numpy and pytest; needs Icarus Verilog)
```

`make signoff` first draws the layouts (`make layout`) and extracts them (`make extract`), then signs off each drawn block alone (signoff/cp.toml, signoff/vco.toml, signoff/slicer.toml, signoff/envelope.toml) and the whole circuit (signoff/gavel_hold.toml). `make layout` runs the four layout scripts in KLayout's Python, `$PYTHON_EXE` (default /opt/eda/bin/python3), and writes build/gds/; GDS is never committed. `make extract` extracts the pump, slicer and envelope detector with Magic through `signoff extract` and writes build/extracted/CELL.reduced.spice with layout/reduce.py, which the whole circuit's configuration names as their extractions. Magic writes every finger of a multi-finger device as a device of its own and keeps the shorted dummies, which the simulator evaluates at every step; the reduced netlist writes fingers that share their nets, gate, length and width as one device with m, the number of fingers, which the simulator evaluates once and scales exactly, and drops dummies with all four terminals on one net. Reduced in the same way, the extracted VCO ran free at 5.26255 MHz at tt in the whole circuit's vco bench against 5.26262 MHz on Magic's netlist, but its full-supply operating point then did not converge at tt, so the whole circuit simulates Magic's VCO netlist as it comes. Merging the fingers into one wider device with ng fingers instead read the VCO 1.1% fast, because the kit's models give a multi-finger device less gate fringe than separate fingers (design failures, Whole circuit, tenth attempt). and `signoff` matches the reduced netlist against the schematic. Each block's own sign-off runs the kit's DRC and LVS through `signoff`, extracts it with Magic, and judges one row on the block alone. The pictures doc/cp_layout.png, doc/vco_layout.png, doc/slicer_layout.png and doc/envelope_layout.png are made by the same scripts (`$PYTHON_EXE layout/cp.py --png doc/cp_layout.png`, and likewise for the others).

Four planted faults are patches that the sign-off applies to a copy of the project, each saying in its first lines that it is a deliberate test bug:

- tests/faults/pfd_release_unretimed.patch bypasses the PFD's HOLD retiming; the pfd bench's leave-error row must catch it.
- tests/faults/slicer_bias_resistor_long.patch draws the second resistor of the slicer's self-bias network ten times too long, in the layout and the schematic alike, so LVS passes; the slicer bench's start-up row must catch it on the extraction.
- tests/faults/loop_filter_c2_large.patch draws the loop filter's C2 with its side doubled; the loop bench's stability row must catch it.
- tests/faults/cp_source_unit_miswired.patch draws one of the pump's four UP source units on the wrong drain net; LVS must catch it.

`make sim BENCH=pause CORNER=tt` runs one bench at one corner while designing, `make model` runs the model bench alone at the three corners, `make datasheet` writes doc/datasheet.md and its plots from a sign-off run, and `make plots` remakes the two PNG plots below from a sign-off run. `make crossings` runs the crossings of signoff/crossings/gavel_hold.toml outside CI and writes doc/crossings.md, failures included. Its last run, with JOBS=6 on a machine that a CI run shared, took about 56 minutes.

The sign-off needs `signoff`, the project's sign-off command, installed on the machine; it runs the benches in ngspice and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), which CI prints. The lock copy signoff/gavel_hold.limits.toml is never edited here.
