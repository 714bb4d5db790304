# gavel-hold datasheet

gavel-hold is a gated clock-recovery PLL with a high-voltage carrier interface, built as transistor-level IP on IHP SG13G2. It recovers a 12 MHz, 50% clock from an ON-OFF keyed inductive carrier and holds that clock within 1% of its locked frequency through a 10 us carrier pause.

While the carrier is present, a phase-frequency detector compares the sliced carrier (REF) with the VCO output and a charge pump steers the loop filter. When a pause starts, the tank rings down with a 0.8 us time constant. A fast envelope detector sees the amplitude fall through its threshold and asserts HOLD while the slicer still makes every edge. HOLD holds both PFD registers in reset, so the pump is in tristate, the filter holds VCTRL and the VCO runs on. When the carrier returns, HOLD is released on a falling REF edge, so the first pulses are the true phase error.

## Pins

| Port | Dir | Domain | Function |
|---|---|---|---|
| CARRIER | in | VDDH | coil node, DC at VDDH/2, 0.6 to 1.5 V peak |
| IBIAS | in | VDD | 5 uA sunk from a current source tied to VDD |
| TRIM2 TRIM1 TRIM0 | in | VDD | static VCO trim, binary, mid code 100 |
| CLK_OUT | out | VDD | recovered clock, also the feedback clock |
| HOLD | out | VDD | 1 while the carrier is absent |
| VDDH VDD VSS | supply | | one common ground |

## Operating conditions

The sign-off corners span these conditions, and we judge the carrier at its lowest and its highest amplitude.

| Condition | Min | Typ | Max | Unit | Notes |
|---|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V | core supply |
| VDDH | 3 | 3.3 | 3.6 | V | carrier interface supply |
| Temperature | -20 | 27 | 85 | C | |
| Carrier amplitude | 0.6 | – | 1.5 | V peak | from a Q 30 coil tuned to 12 MHz |
| IBIAS | – | 5 | – | uA | sunk from a current source tied to VDD |
| TRIM2 TRIM1 TRIM0 | – | 100 | – | | static, mid code |

## Electrical characteristics

We give each row's least and largest value over tt, ss_cold, ff_hot with their amplitudes, temperatures and mismatch samples, and the tt value as typical. Where a row is judged at two amplitudes, typ gives the tt value at each, the lower amplitude first. Over mismatch samples, typ is the mean of the tt samples. A row judged at one corner alone shows its value in the column of its limit. Met says whether every value meets the limit. The source is read from the cells.spice of each run folder. A bench is extracted when every IP cell in it is simulated from its Magic extraction, and schematic when none is. Noise is not quoted.

| Row | Description | Min | Typ | Max | Unit | Limit | Met | Source |
|---|---|---|---|---|---|---|---|---|
| **Specification** | | | | | | | | |
| `function_tt` | locks, gates through a 10 us pause within 1%, relocks; transistors at typical alone (tt only) | – | 1 / 1 | – |  | at least 1 | yes | schematic, with the slicer, envelope detector, pump and VCO extracted |
| `function` | locks, gates through a 10 us pause within 1%, relocks; transistors at every corner | 1 | 1 / 1 | 1 |  | at least 1 | yes | schematic, with the slicer, envelope detector, pump and VCO extracted |
| `lock_time` | carrier start to 8-cycle average within 0.5% of the carrier, filter discharged; extracted core | 3.503 | 5.337 / 4.503 | 6.920 | us | at most 10 | yes | schematic, with the slicer, envelope detector, pump and VCO extracted |
| `duty` | output duty cycle while locked | 49.79 | 49.84 / 49.84 | 49.90 | % | 45 to 55 | yes | schematic, with the slicer, envelope detector, pump and VCO extracted |
| `power` | both supplies and the bench bias, locked (tt only) | – | 112.9 / 112.9 | – | uW | at most 400 | yes | schematic, with the slicer, envelope detector, pump and VCO extracted |
| `gate_lead` | HOLD asserted before the first carrier cycle without a REF edge | 624.2 | 779.2 / 802.8 | 889.4 | ns | at least 0 | yes | schematic, with the slicer, envelope detector, pump and VCO extracted |
| `enter_pulse` | widest UP or DN pulse between pause start and HOLD | 0.6955 | 0.7787 / 0.7955 | 0.8666 | ns | at most 5 | yes | schematic, with the slicer, envelope detector, pump and VCO extracted |
| `leave_pulse_error` | each UP or DN pulse after HOLD release against the measured REF-to-FB phase error | 0.0298 | 0.0466 / 0.0486 | 0.0954 | ns | at most 5 | yes | schematic, with the slicer, envelope detector, pump and VCO extracted |
| `hold_10us` | output frequency against its locked value throughout a 10 us pause | 0.0867 | 0.1289 / 0.1244 | 0.1812 | % | at most 1 | yes | schematic, with the slicer, envelope detector, pump and VCO extracted |
| `hold_10us_tight` | hold within 0.5% over a 10 us pause | 0.0867 | 0.1289 / 0.1244 | 0.1812 | % | at most 0.5 (stretch) | yes | schematic, with the slicer, envelope detector, pump and VCO extracted |
| `relock` | 8-cycle 0.5% lock within 3 us after a 10 us pause | 1.387 | 2.304 / 1.387 | 2.388 | us | at most 3 (stretch) | yes | schematic, with the slicer, envelope detector, pump and VCO extracted |
| `tuning_yield` | share of charge pump and VCO mismatch samples tuning below 10.8 and above 13.2 MHz within compliance, mid trim (ss_cold at -20 and 85 C) | 1 | – | – |  | at least 0.975 | yes | schematic, with the pump and VCO extracted |
| `hold_250us` | model: output against its locked value through a 250 us pause at 85 C (ff_hot only) | – | – | 0.2523 | % | at most 2 | yes | model |
| `model_agreement` | model lock time against the transistors at the same corner | 7.00 | 11.03 | 18.93 | % | at most 25 | yes | model |
| `loop_stability` | PLL open-loop phase margin from the corner's charge pump current, VCO gain and loop filter | 50.88 | 53.60 | 55.35 | deg | at least 45 | yes | schematic, with the pump and VCO extracted |
| `slicer_stability` | phase margin of the slicer's self-bias loop | 57.00 | 62.92 | 71.10 | deg | at least 45 | yes | extracted |
| `slicer_startup` | slicer bias settled after the supplies ramp | 0.2532 | 0.3560 | 0.4353 | us | at most 2 | yes | extracted |
| **Project budgets, signoff/gavel_hold.toml** | | | | | | | | |
| `vco_start_ramp` | oscillates at the full-supply frequency within 2% after a 20 us supply and bias ramp | 1 | 1 | 1 |  | at least 1 | yes | extracted |
| `vco_start_op` | leaves the full-supply operating point without an initial condition and oscillates in 8 to 16 MHz at 0.54 V | 1 | 1 | 1 |  | at least 1 | yes | extracted |
| `vco_start_time` | time to the tenth output cycle from the full-supply operating point | 0.6760 | 0.7184 | 0.8899 | us | at most 2 | yes | extracted |
| `vco_low_end` | frequency at 0.33 V, mid trim (ss_cold at -20 and 85 C) | – | – | 8.092 | MHz | at most 10.6 | yes | extracted |
| `vco_high_end` | frequency at 0.75 V, mid trim (ss_cold at -20 and 85 C) | 13.62 | – | – | MHz | at least 13.4 | yes | extracted |
| `vco_kvco_min` | smallest gain over 0.30 to 0.78 V | 13.33 | 14.67 | 15.40 | MHz/V | at least 12 | yes | extracted |
| `vco_kvco_max` | largest gain over 0.30 to 0.78 V | 14.03 | 15.64 | 16.84 | MHz/V | at most 20 | yes | extracted |
| `vco_free_run` | frequency at CTRL 0 | 5.119 | 5.263 | 5.915 | MHz | 3 to 8 | yes | extracted |
| `vco_current` | VDD current near 12 MHz, IB included | 43.74 | 47.69 | 49.96 | uA | at most 60 | yes | extracted |
| `vco_duty` | output duty near 12 MHz | 49.79 | 49.83 | 49.89 | % | 45 to 55 | yes | extracted |
| `pfd_leave_error` | first UP-DN pair after HOLD release at -2 to +2 ns around both REF edges | 0.0091 | 0.0107 | 0.0232 | ns | at most 0.5 | yes | schematic, with the pump extracted |
| `pfd_reset_pulse` | reset overlap of UP and DN | 0.3779 | 0.4565 | 0.5939 | ns | 0.2 to 1 | yes | schematic, with the pump extracted |
| `pfd_hold_off` | HOLD to UP low | 0.2952 | 0.4125 | 0.6541 | ns | at most 2 | yes | schematic, with the pump extracted |
| `pre_hold_pulse` | widest UP or DN pulse in the 0.3 us before HOLD asserts | 0.6955 | 0.7787 / 0.7917 | 0.8666 | ns | at most 1 | yes | schematic, with the slicer, envelope detector, pump and VCO extracted |
| `coil_amplitude` | steady tank amplitude against the drive, at the whole-circuit integration settings | 0.0212 | 0.0212 | 0.0212 | % | at most 1 | yes | bench circuit only, no IP cell |
| `coil_ring_down` | tank ring-down time constant against 2Q/wc, at the whole-circuit integration settings | 0.0097 | 0.0097 | 0.0097 | % | at most 1 | yes | bench circuit only, no IP cell |
| `slicer_delay_shift` | REF delay at 0.2 V peak against 1.5 V peak, over mismatch | 0.0050 | 0.5328 | 0.8210 | ns | at most 1 | yes | extracted |
| `slicer_delay_shift_low` | REF delay at 0.137 V peak against 1.5 V peak, the least amplitude at which HOLD may still be open, over mismatch | 0.0010 | 0.3009 | 0.6950 | ns | at most 1 | yes | extracted |
| `slicer_vddh_current` | slicer current from VDDH, IB included | 6.001 | 6.012 | 6.020 | uA | at most 8 | yes | extracted |
| `envelope_assert` | carrier peak at which HOLD asserts on a falling ramp, over mismatch | 0.2235 | 0.2429 | 0.2611 | V | 0.2 to 0.32 | yes | extracted |
| `envelope_release` | carrier peak at which HOLD releases on a rising ramp, over mismatch | 0.4308 | 0.4543 | 0.4766 | V | 0.42 to 0.5 | yes | extracted |
| `envelope_ripple` | hold node ripple at a steady 0.6 V carrier | 8.76 | 14.28 | 26.89 | mV | at most 40 | yes | extracted |
| `envelope_delay` | HOLD after the decaying peak crosses the assert level | 0.2286 | 0.2492 | 0.2821 | us | at most 0.3 | yes | extracted |
| `envelope_transitions` | exactly one HOLD transition on each ramp, none at a steady 0.6 V | 1 | 1 | 1 |  | at least 1 | yes | extracted |
| `envelope_lv_max` | largest lv gate or drain voltage at 1.5 V peak | 1.080 | 1.200 | 1.320 | V | at most 1.32 | yes | extracted |
| `envelope_lv_above_vdd` | largest lv gate or drain voltage at 1.5 V peak above the corner's own VDD | 0.0000 | 0.0120 | 0.0430 | mV | at most 0.1 | yes | extracted |
| `envelope_current` | envelope current from VDDH, IB included | 2.887 | 2.889 | 2.893 | uA | at most 3 | yes | extracted |
| `envelope_start_lag` | HOLD release after a supply ramp from zero, beyond the ring-up crossing of the release level | 0.2170 | 0.2295 / 0.2400 | 0.2663 | us | at most 0.3 | yes | extracted |
| `envelope_start_hold` | HOLD below VDD/2 from the end of a supply ramp from zero to the carrier start | 0 | 0 / 0 | 0 | ns | at most 0 | yes | extracted |
| `pump_current` | UP current at VDD/2, 5 uA within 25% | 4.517 | 4.943 | 5.272 | uA | 3.75 to 6.25 | yes | schematic, with the pump and VCO extracted |
| `pump_mismatch` | UP against DN current at VDD/2 | 0.0597 | 0.2713 | 0.8538 | % | at most 5 | yes | schematic, with the pump and VCO extracted |
| `pump_compliance_low` | lower end of the compliance range | 0.1000 | 0.1200 | 0.1400 | V | at most 0.3 | yes | schematic, with the pump and VCO extracted |
| `pump_compliance_high` | upper end of the compliance range above VDD-0.30 V | 0.1400 | 0.1600 | 0.1700 | V | at least 0 | yes | schematic, with the pump and VCO extracted |
| `pump_leakage` | net tristate leakage over the compliance range (ff_hot only) | – | – | 0.0927 | nA | at most 0.2 | yes | schematic, with the pump and VCO extracted |
| `vctrl_leakage` | net VCTRL current in hold with the pump off and the loop filter and running VCO attached, 0.30 V to VDD-0.30 V within compliance (ff_hot only) | – | – | 0.1011 | nA | at most 0.25 | yes | schematic, with the pump and VCO extracted |
| **Drawn block alone, signoff/cp.toml** | | | | | | | | |
| `cp_mismatch` | UP against DN current at VDD/2, IB from an ideal 5 uA sink, over mismatch | 0.029 | 0.411 | 3.190 | % | at most 5 | yes | extracted |
| **Drawn block alone, signoff/vco.toml** | | | | | | | | |
| `vco_free_run` | frequency at CTRL 0, extracted VCO alone | 5.120 | 5.263 | 5.915 | MHz | 3 to 8 | yes | extracted |
| **Drawn block alone, signoff/slicer.toml** | | | | | | | | |
| `slicer_block_delay_shift` | REF delay at 0.2 V peak against 1.5 V peak, extracted slicer alone | 0.3440 | 0.5150 | 0.5150 | ns | at most 1 | yes | extracted |
| **Drawn block alone, signoff/envelope.toml** | | | | | | | | |
| `envelope_block_assert` | carrier peak at which HOLD asserts on a falling ramp, extracted detector alone | 0.2405 | 0.2405 | 0.2485 | V | 0.2 to 0.32 | yes | extracted |

## Relock after a pause

When the carrier returns, the loop pulls back the phase that the VCO gained or lost in the pause, and the output leaves the 1% band for a short time. We give the 8-cycle window furthest from the carrier after the pause ends, from the pause bench (schematic, with the slicer, envelope detector, pump and VCO extracted). A negative error is a slow output. The relock time is that of `relock`, to the 0.5% band.

| Corner | Carrier peak (V) | Largest 8-cycle error (%) | Relock (us) | Run |
|---|---|---|---|---|
| tt | 0.6 | -1.70 | 2.30 | build/signoff/gavel_hold/spec/pause/tt_amp_0.6 |
| tt | 1.5 | -1.18 | 1.39 | build/signoff/gavel_hold/spec/pause/tt_amp_1.5 |
| ss_cold | 0.6 | -2.12 | 2.39 | build/signoff/gavel_hold/spec/pause/ss_cold_amp_0.6 |
| ss_cold | 1.5 | -1.45 | 1.47 | build/signoff/gavel_hold/spec/pause/ss_cold_amp_1.5 |
| ff_hot | 0.6 | -1.37 | 2.30 | build/signoff/gavel_hold/spec/pause/ff_hot_amp_0.6 |
| ff_hot | 1.5 | -0.80 | 1.39 | build/signoff/gavel_hold/spec/pause/ff_hot_amp_1.5 |

## Plots

Each caption names the run folder under its work tree and whether the circuit is the model, the schematic or an extracted layout.

![datasheet_lock.png](datasheet_lock.png)

Lock from carrier start with the loop filter discharged, 8-cycle frequency error with the 0.5% band of `lock_time` and VCTRL, in the run of the slowest lock. From build/signoff/gavel_hold/spec/pause/ss_cold_amp_0.6 (schematic, with the slicer, envelope detector, pump and VCO extracted).

![datasheet_pause.png](datasheet_pause.png)

Hold through the 10 us pause (grey) and relock, in the run of the largest hold figure. From build/signoff/gavel_hold/spec/pause/ss_cold_amp_0.6 (schematic, with the slicer, envelope detector, pump and VCO extracted).

![datasheet_hold.png](datasheet_hold.png)

Model hold through the long pause, 8-cycle frequency error against the 64 cycles before the pause, with the 2% limit of `hold_250us`, whose figure is 0.252%. From build/signoff/gavel_hold/spec/model/ff_hot/model_hold (model).

![datasheet_vco.png](datasheet_vco.png)

VCO frequency against VCTRL at mid trim, rows 0 to 11 of the vco bench's table, with the tuning edges of `tuning_yield` at 10.8 and 13.2 MHz and the pump compliance window of the ss_cold tune run, 0.1 to 0.95 V. From build/signoff/gavel_hold/spec/vco/<corner> and build/signoff/gavel_hold/spec/tune/ss_cold (extracted, and the tune run schematic, with the pump and VCO extracted).

![datasheet_envelope.png](datasheet_envelope.png)

Carrier peak at which HOLD asserts (blue, falling ramp) and releases (orange, rising ramp) in 40 mismatch samples a corner, with the windows of `envelope_assert` and `envelope_release`. From build/signoff/gavel_hold/spec/envelope/<corner>_sample_<n> (extracted).

![cp_layout.png](cp_layout.png)

Charge pump layout, as drawn by layout/cp.py. Every bench that holds the pump simulates the Magic extraction of this layout.

![vco_layout.png](vco_layout.png)

VCO core layout, as drawn by layout/vco.py. Every bench that holds the VCO simulates the Magic extraction of this layout.

![slicer_layout.png](slicer_layout.png)

Slicer layout, as drawn by layout/slicer.py. Every bench that holds the slicer simulates the Magic extraction of this layout.

![envelope_layout.png](envelope_layout.png)

Envelope detector layout, as drawn by layout/envelope.py. Every bench that holds the envelope detector simulates the Magic extraction of this layout.

## Supply pushing

We read the VCO's supply pushing from the vco bench at each corner (extracted). It is the change of frequency in percent for one percent of VDD, at the control voltage that gives the carrier frequency. With VCTRL held, a VDD step during a pause moves the output by the pushing times the step, so the 1% of `hold_10us` allows a VDD change of about 1/|pushing| percent through a pause. The allowance leaves out the drift that the hold figure of the same corner already shows.

| Corner | Pushing (%/%) | VDD allowance in a pause (%) | Run |
|---|---|---|---|
| tt | -0.70 | 1.43 | build/signoff/gavel_hold/spec/vco/tt |
| ss_cold | -0.51 | 1.97 | build/signoff/gavel_hold/spec/vco/ss_cold |
| ss_cold 85 C | -0.58 | 1.71 | build/signoff/gavel_hold/spec/vco/ss_cold_temp_85 |
| ff_hot | -0.74 | 1.35 | build/signoff/gavel_hold/spec/vco/ff_hot |

## Source

This sheet is generated by doc/datasheet.py from the sign-off run in build/signoff at commit 3693134.

The sign-off verdicts of that run are gavel_hold PASS, cp PASS, vco PASS, slicer PASS, envelope PASS.
