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

Every figure below is from the schematic, since no block is drawn yet. The figures are from one `.ci/run` of this commit's benches from a clean clone (CI=true, empty HOME), whose `signoff run` met 45 of 48 rows; the three open rows are the model's. The same figures came out of the earlier `signoff sim` runs of each bench. Samples are fixed-seed mismatch runs. That `.ci/run` took 39.5 minutes of wall time on 8 cores, against the 30 minutes aimed at.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| lock time from a discharged filter, 0.6 / 1.5 V peak | 5.50 / 4.83 us | 7.00 / 6.33 us | 4.58 / 3.75 us | at most 10 us |
| duty cycle, locked | 49.9% | 49.8% | 49.9% | 45 to 55% |
| power, locked | 110.3 uW | | | at most 400 uW |
| function through a 10 us pause, both amplitudes | 1 | 1 | 1 | 1 |
| hold through 10 us, worst amplitude | 0.06% | 0.11% | 0.05% | at most 1.0% (0.5% stretch) |
| gate lead, worst amplitude | 2828 ns | 2467 ns | 3192 ns | at least 0 |
| enter pulse / pulse in the 0.3 us before HOLD | 0.87 ns / 0.65 ns at worst over all runs | | | at most 5 / at most 1 ns |
| leave error | 0.039 ns at worst over all runs | | | at most 5 ns |
| relock after the pause | 2.59 us at worst (ss_cold, 0.6 V) | | | 3 us (stretch) |
| pump current UP | 5.04 uA | 4.58 uA | 5.40 uA | 5 uA +-25% |
| VCTRL leakage, pump, filter and VCO attached | | | 0.149 nA | at most 0.25 nA |
| VCO f(0.33 V) / f(0.75 V), -20 and 85 C | | 8.52 / 13.85 MHz (worst) | | at most 10.6 / at least 13.4 MHz |
| VCO start from a 20 us supply ramp and from the operating point | starts | starts | starts | starts within 2 us |
| slicer self-bias phase margin / start-up | | 96.0 deg / 0.57 us (worst) | | at least 45 deg / at most 2 us |
| envelope release lag after a supply ramp | | 0.254 us (worst) | | at most 0.3 us |
| coil amplitude / ring-down at the whole-circuit settings | 0.14% / 0.005% | | | at most 1% |

The sign-off ends SIGNOFF OPEN while the pending list (signoff/pending) holds rows: the real-number model, the layouts of the charge pump and the VCO core, the model and layout faults, the corner crossings, the pump's mismatch spread and the run-time budget. The whole-circuit runs need reltol 1e-4 to complete, which the design failures (doc/failures.md) explain, so a pause run costs about 18 minutes of one core.

The plots are made by doc/plots.py (`make plots`) from the tt 1.5 V lock run and the ss_cold 1.5 V pause run of a sign-off.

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
| signoff/ | the whole-circuit sign-off configuration, the locked limits, one configuration each for the drawn pump and VCO, and the pending list |
| doc/ | design review, design failures, corner crossings, datasheet plots, layout pictures and their generators |

## Running

Two commands do all the set-up on a fresh machine with the kit and the tools:

```
make signoff    # main job: every bench at every corner, then the pending list
make test       # measurement tests (installs numpy and pytest)
```

`make signoff` first draws the layouts (`make layout`), then signs off the charge pump alone (signoff/cp.toml), the VCO alone (signoff/vco.toml) and the whole circuit (signoff/gavel_hold.toml). `make layout` runs layout/cp.py and layout/vco.py in KLayout's Python, `$PYTHON_EXE` (default /opt/eda/bin/python3), and writes build/gds/cp.gds and build/gds/vco.gds; GDS is never committed. Each block's own sign-off runs the kit's DRC and LVS through `signoff`, extracts it with Magic, and judges one row on the block alone. The pictures doc/cp_layout.png and doc/vco_layout.png are made by the same scripts (`$PYTHON_EXE layout/cp.py --png doc/cp_layout.png`, and likewise for the VCO). Every whole-circuit bench then simulates the extracted pump and VCO with the other blocks' schematics.

Two planted faults are patches that the sign-off applies to a copy of the project, each saying in its first lines that it is a deliberate test bug:

- tests/faults/pfd_release_unretimed.patch bypasses the PFD's HOLD retiming; the pfd bench's leave-error row must catch it.
- tests/faults/cp_source_unit_miswired.patch draws one of the pump's four UP source units on the wrong drain net; LVS must catch it.

`make sim BENCH=pause CORNER=tt` runs one bench at one corner while designing, and `make plots` remakes the two PNG plots in doc/ from a sign-off run. `make crossings` runs the block benches and one 0.6 V pause run at the corner crossings outside CI (ss, 1.08 V, 85 C and ff, 1.32 V, -20 C, each at VDDH 3.0 and 3.6 V) and writes doc/crossings.md, failures included; CI does not run it.

The sign-off needs `signoff`, the project's sign-off command, installed on the machine; it runs the benches in ngspice and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), which CI prints. The lock copy signoff/gavel_hold.limits.toml is never edited here.
