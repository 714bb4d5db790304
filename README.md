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

Every figure below is from the schematic (no block is drawn yet), from one `signoff run` of signoff/gavel_hold.toml on this commit's benches. Figures of the whole circuit exist only where the ngspice transient completed, see the pending list.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| lock time, 1.5 V peak | 7.66 us | 10.41 us (missed) | no run | at most 10 us |
| duty cycle, 1.5 V peak | 49.9% | 49.9% | no run | 45 to 55% |
| power, 1.5 V peak | 97.9 uW | | | at most 400 uW |
| hold through 10 us, 1.5 V peak | no run | 0.156% | no run | at most 1.0% |
| gate lead / enter pulse / leave error, 1.5 V | no run | 2527 ns / 0.92 ns / 0.12 ns | no run | at least 0 / at most 5 / at most 5 ns |
| relock after the pause, 1.5 V | no run | 1.59 us | no run | 3 us (stretch) |
| tuning, 40 samples at -20 and 85 C | | 78 of 78 in range, 2 void | | 39 of 40 |
| slicer self-bias phase margin | | 96.0 deg (worst) | | at least 45 deg |
| slicer start-up | | 0.57 us (worst) | | at most 2 us |
| envelope assert, 120 samples | 0.249 to 0.285 V over all corners | | | 0.20 to 0.32 V |
| envelope release, 120 samples | 0.435 to 0.494 V over all corners | | | 0.42 to 0.50 V |
| pump current / leakage | 5.11 uA | 4.63 uA | 5.45 uA / 0.087 nA | 5 uA +-25% / 0.2 nA |
| VCO f(0.33 V) / f(0.75 V), -20 and 85 C | | 8.18 / 13.56 MHz (worst) | | at most 10.6 / at least 13.4 MHz |

The sign-off ends SIGNOFF OPEN while the pending list holds rows. The main gap is numerical: most whole-circuit transients stop with a collapsed time step in ngspice, so the main function at tt has no figure yet.

The plots are made by doc/plots.py (`make plots`) from the tt 1.5 V lock run and the ss_cold 1.5 V pause run above.

![lock](doc/lock.png)
![pause](doc/pause.png)

## Files

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top `gavel_hold` that only wires them |
| benches/ | ngspice testbenches, the coil model and the whole-circuit harness |
| measure/ | Python (numpy) measurement of frequency, lock, hold, gate lead and PFD pulses |
| tests/ | pytest tests of the measurement on synthetic edge lists |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, datasheet plots and their generator |

## Running

Two commands do all the set-up on a fresh machine with the kit and the tools:

```
make signoff    # main job: every bench at every corner, then the pending list
make test       # measurement tests (installs numpy and pytest)
```

`make sim BENCH=pause CORNER=tt` runs one bench at one corner while designing, and `make plots` remakes the two PNG plots in doc/ from a sign-off run.

The sign-off needs `signoff`, the project's sign-off command, installed on the machine; it runs the benches in ngspice and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), which CI prints. The lock copy signoff/gavel_hold.limits.toml is never edited here.
