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

Results are filled in from the sign-off run below.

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

`make sim BENCH=pause CORNER=tt` runs one bench at one corner while designing, and `make plots` remakes the two PNG plots in doc/ from those tt runs.

The sign-off needs `signoff`, the project's sign-off command, installed on the machine; it runs the benches in ngspice and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), which CI prints. The lock copy signoff/gavel_hold.limits.toml is never edited here.
