# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix now in the design. Figures are from the schematic.

## Charge pump

- **Tristate leakage 18 times its budget.** With thin-oxide switches (L 0.3 um) the pump leaked 3.6 nA into VCTRL at ff_hot against 0.2 nA. The off switch passes subthreshold current through its stacked source device. The switches are now thick-oxide devices, which brought the leakage to 0.09 nA at ff_hot (tune bench).

- **Switch nodes floating in tristate.** With the switches at the supply end, np1 and nn1 were held only by leakage once a pulse ended, so charge trickled into VCTRL for microseconds (0.49 nA 1 us after a 1 ns pulse, 0.14 nA at 5 us). Parking those nodes either kept the source device conducting, added up to 4 fC a pulse or leaked 2.6 to 6.4 nA at ff_hot. The thick-oxide cascodes are now the switches, their gates moved between the cascode bias and the rail, so np2 and nn2 sit at the rails in tristate and the leakage settles within 30 ns.
- **Pulse charge lost to the bias kick.** Moving the cascode gates kicked the IB and VCN bias nets, and a 1 ns pulse lost about a quarter of its charge at ss_cold. Each net now carries 1.35 pF.
- **Random UP/DN mismatch, sigma 12%.** The source devices ran in triode at 30 to 60 mV of drain voltage, so their current followed the threshold spread of the thick-oxide cascodes above them, and UP against DN spread with sigma about 12% (worst 34%) over 40 samples of the tune bench at ss_cold and -20 C. A separate cascode-gate bias with longer source devices brought sigma to 3 to 4.5% but raised the 1 ns pulse charge at ff_hot to 10.4 fC UP against 7.6 fC DN, and was not kept. The sources and sinks are now large weak-inversion units (four 6/6 um PMOS and four 7/14 um NMOS each) held in saturation at 0.1 to 0.2 V of drain voltage by rppd level-shift resistors, whose flat temperature coefficient holds that from ss_cold to ff_hot. Over 40 samples of the tune bench at ss_cold and -20 C, with the pump extracted, the spread is 0.08 to 1.75% (sigma 0.35%); the pump alone (cp bench, extracted, 40 samples) gives 0.6 to 3.6% at ss_cold with IB an ideal 5 uA sink, against the 4.5 uA that the bias block sinks there.

- **Standing DN pulse in lock, 1.86 ns before HOLD.** With the pump drawn and extracted, the widest pulse in the 0.3 us before HOLD was 1.86 ns at ss_cold and 1.5 V peak against 1 ns (pause bench), and in lock every UP pulse was 0.66 ns and every DN pulse 1.97 ns. The DN cascode gate GN rose to VCN through a 1 um switch with only 0.25 to 0.8 V of drive, while GP fell to IB through a strong NMOS, and the drawn tracks coupled GP to OUT (6.8 fF), GN to GP (5.5 fF) and UP to GN (5.5 fF). A pump-alone deck with 12 MHz pulse trains at ss_cold, not kept in the project, balanced UP against DN only with DN leading by 1.42 ns on the extraction and 0.72 ns on the schematic. Dump cascodes that hold np2 and nn2 at their on-state voltage were tried first: they cut the 1 ns pulse charge error but the loop still ran DN 1.28 ns longer (widest pulse 1.80 ns), so they were not kept. GN's switch is now 4 um and GP's 0.5 um, and the switched gate tracks sit between quiet nets at a 1.4 um pitch, under 1 fF from OUT. Over the six pause runs (tt, ss_cold, ff_hot at 0.6 and 1.5 V, pump and VCO extracted) the widest pulse before HOLD is now 0.61 to 0.85 ns.

## Slicer

- **Slow first stage.** The 5 MOhm bias resistor hung on the first inverter output put about 80 fF on it. A half-size copy of the first inverter now drives the resistor.
- **Delay shift 2.3 ns from 1.5 V to 0.2 V peak.** At small amplitude the first stage starts every edge from its rail. The first-stage load was cut to the minimum and the bias loop time constant (Rbias times Cin) set to 0.8 us, so that the loop advances small-amplitude edges by about what the gain stages delay them.
- **Local rail collapse.** Low-gain stages with shorted-inverter loads drew heavy current at large swing and pulled the internal rail from 1.3 to 0.76 V. Plain inverters were restored.
- **Wider temperature spread.** Removing the rail clamp and raising the mirror to 5 uA gave 1.33 ns shift at ff and -20 C. Both changes were reverted.

- **Newton lost on the level-shifter flip.** At ff, -20 C and VDDH 3.0 V the slicer bench stopped with a collapsed time step at 8.42 us, and a 0.6 V pause run at tt and reltol 3e-4 stopped at 11.38 us in the ring-down, where the slicer sees about 0.1 V peak (that run was not taken apart; the whole-circuit runs are at 1e-4). In the slicer bench's last step before the stop the first stage fell slowly over 4 ns, the second stage then rose 0.86 V in one 0.5 ns step and set off the cross-coupled level shifter, whose nodes hold only a few femtofarads and flip in tens of picoseconds; Newton diverged on that flip and never recovered, however short the step. A 14 fF capacitor on each latch node (SHA, SHB) spreads the flip over several steps. Over the slicer bench at tt, ss_cold, ff_hot and the crossing ff, -20 C, VDDH 3.0 V, each at a 0.5, 0.7 and 1 ns maximum step and reltol 1e-3, 2 of the 12 runs stopped before and none after; the delay shifts stay at 0.12 to 0.69 ns. In the whole circuit at reltol 3e-4 the latch flip still stopped one lock run (tt, 0.6 V, at 2.46 us, with a VCO event starting in the same step).

- **Delay shift 1.12 ns at ss, 1.08 V, 85 C.** With the bias resistor at 50 um the REF delay at 0.137 V peak trailed that at 1.5 V by 1.14 ns at the crossing ss, 85 C (limit 1 ns) and by 0.64 ns at ff, -20 C, because the gain stages slow with temperature and the slow process while the bias loop's advance at small amplitude does not. The slicer bench first judged it at reltol 1e-3, where the figure moved by up to 0.4 ns with the maximum step (1.106 ns at ss, 85 C in the crossings, 1.162 ns after the level-shifter capacitors); at 1e-4 and 1e-5 it settled at 1.12 to 1.14 ns, so the miss was the circuit's. Shortening the resistor advances small-amplitude edges at every corner: 35 um gave 0.61 ns at ss, 85 C but 1.37 ns at ff, -20 C, and 25 um overshot further. At 43 um the two crossings balance at 0.93 and 0.94 ns and the CI corners read 0.03 ns or less; the bench now runs at reltol 1e-4.

- **Delay shift over mismatch.** The half-size bias replica and the first stage are separate small hv devices, and their trip-point offset moves the small-amplitude edges by about 1 ns per 10 mV. On a short delay deck started from the operating point (tt, seeds 1 to 10) the shift to 0.137 V peak reached 2.0 ns, four of ten over 1 ns, with a sigma of 0.85 ns for the 0.137 V delay. The repairs below were tried on that deck, now the slicer_delay bench, on the schematic. The first two come from before the kept repair.
  - Replica and first stage at four times the area (W and L doubled, and W quadrupled with L doubled): the sigma fell to 0.32 to 0.34 ns, but the larger first stage delayed the small-amplitude edges, and the nominal shift to 0.137 V peak rose to 1.6 to 2.3 ns.
  - The first stage self-biased through Rbias, with no replica: the sigma of the signed shift fell from 0.80 to 0.08 to 0.10 ns, but the balance between the stage delay and the bias loop's advance then rests steeply on the resistor. At tt the mean shift to 0.137 V peak was +1.09 ns at 43 um, +0.24 at 34 um, -0.25 at 30 um and -2.01 at 20 um. At 34 um it was +0.70 ns at ss_cold and -0.66 ns at ff_hot, and the loop-gain measurement of the slicer bench found no unity crossing at ff_hot. A wider first stage narrows the spread over the corners, and a shorter resistor lowers the shift: with the first stage at 6/0.45 and 12/0.4 um and the resistor at 30 um, the nominal shift to 0.137 V peak was +0.09 ns at tt, +0.40 ns at ss_cold and +0.09 ns at ff_hot. At the crossings it was +1.13 ns at ss, 1.08 V, 85 C and -1.03 ns at ff, 1.32 V, -20 C, against 0.93 and 0.94 ns for the landed slicer, so the balance then follows temperature and the repair is not kept.
  - A replica identical to the first stage, both at four times the length (1/1.8 and 2/1.6 um), with the resistor alone: the long devices drew 0.71 uA each against 2.18 uA in the landed first stage, the delay at 1.5 V peak rose from 0.85 to 2.3 ns and the shift to 0.137 V peak to +2.62 ns at tt, and X had not settled within the start-up window.
  - A replica identical to the landed first stage (1/0.45 and 2/0.4 um), with the resistor alone: the nominal shift to 0.137 V peak ran from -0.59 ns at ss, 1.08 V, -20 C with fast passives to +1.43 ns at ff, 1.32 V, 85 C with slow passives. The landed half-size replica had held X about 5 mV above the first-stage trip point, an offset that came from its narrower devices, and that offset had been part of the timing balance.
  - The replica output fed to X through a T network (two 43 um resistors with 150 fF between them), and a replica with two PMOS units against one in the first stage at the landed unit sizes: over the five corners tried the nominal shift to 0.137 V peak stayed within -0.59 to -0.09 ns, against a 2.2 ns spread with the resistor alone. With the resistor alone the replica's square wave rippled X, and the advance that the ripple gave followed the passive corners. The sigma over seeds 1 to 9 at tt was still 0.49 ns.
  - NMOS units of 2/1 um and PMOS units of 2/0.8 um, three PMOS units in the replica against two in the first stage: too little advance, +0.96 ns at tt and +1.35 ns at ff_hot.
  - NMOS units of 2/2 um and PMOS units of 4/0.8 um, two PMOS units against one, and 55 fF in the T network: over 40 samples the largest shift to 0.137 V peak was 0.845 ns at ss_cold, too close to the 1 ns row to keep.
  The kept repair has NMOS units of 3/2 um and PMOS units of 4/0.8 um, two PMOS units in the replica against one, and 55 fF in the T network. Over 40 samples the largest shift is 0.48, 0.54 and 0.66 ns to 0.2 V peak and 0.54, 0.80 and 0.56 ns to 0.137 V peak at tt, ss_cold and ff_hot, with a sigma of 0.24 ns at 0.137 V. The nominal crossings read -0.16 to +0.29 ns at 0.137 V and +0.07 to +0.35 ns at 0.2 V. The REF delay at 1.5 V peak is now about 2.0 ns instead of 0.85 ns, and start-up at ff with slow passives takes 1.41 to 1.63 us against 0.83 to 0.93 us before (slicer bench, schematic).

- **UP pulses before HOLD past 1 ns with the matched replica.** With both T-network resistors at 0.65 MOhm the bias loop's time constant was about 1.3 us, twice that of the slicer before, and X lagged the falling carrier in a pause. On a deck that lets a 1.5 V carrier ring down with the tank's 0.8 us time constant, REF came 1.40 ns early at 0.25 V peak at ss_cold against 1.11 ns for the old slicer, and in the ss_cold 1.5 V pause run the widest pulse in the 0.3 us before HOLD was 1.011 ns against the 1 ns budget, with hold at 0.31% (pause bench, VCO extracted). The resistors are now 0.33 and 0.46 MOhm with 110 fF between them, which gives 0.98 ns early at 0.25 V, a widest pulse of 0.91 ns and hold at 0.18% in the same run. Equal resistors of 0.33 MOhm gave 0.85 ns early but a nominal shift to 0.137 V peak of 0.54 ns at ff_hot, and a 0.11 MOhm resistor into a 320 fF capacitor left 42 deg of loop margin at ss_cold. Over 40 samples the kept network's largest shift is 0.54, 0.43 and 0.43 ns to 0.2 V peak and 0.55, 0.58 and 0.84 ns to 0.137 V peak at tt, ss_cold and ff_hot (slicer_delay bench, schematic).

- **Delay shift 2.07 ns on the first extraction.** With the slicer drawn at its schematic sizes, the REF delay shift to 0.2 V peak was 1.93 to 2.07 ns over the three corners on the extraction, against 0.09 ns on the schematic (slicer bench, nominal). The wiring and the device strips on Y1, the first-stage output, held 6 to 10 fF against the 1 fF estimate, and the first stage is weak at small amplitude; with Y1's extracted capacitance alone taken out of the netlist the shift fell back to 0.10 ns. Spacing X, Y1, Y2 and Y3 away from other tracks and turning the PMOS row over to share one routing channel with its NMOS brought Y1 to 6.2 fF and the shift to 1.23 to 1.42 ns. The two replica PMOS units are now 6 um wide instead of 4 um, three times the first stage's PMOS width instead of twice, so X sits further above the trip point and the small-amplitude edges are advanced by as much as the heavier Y1 delays them; units added to the extracted netlist gave 0.30 to 0.46 ns at three times the width and up to 1.18 ns at 0.137 V peak at four times. Over 40 samples of the slicer_delay bench on the extraction the largest shift is 0.785, 0.673 and 0.725 ns to 0.2 V peak and 0.648, 0.643 and 0.543 ns to 0.137 V peak at tt, ss_cold and ff_hot. The REF delay at 1.5 V peak is now about 2.8 ns at tt, against about 1.7 ns on the schematic.

## Envelope detector

- **HOLD too late from 1.5 V.** The peak node fell at 0.44 V/us instead of 1.1 V/us because the filter capacitor shared the bleed, so HOLD came at 0.1 V peak. The filter capacitor is now small, behind a 700 kOhm rhigh, and the bleed is six units.
- **Assert at 0.38 V at ff_hot.** The hysteresis switch was an hv PMOS with its well on VDDH, and body effect held it off. It is now an hv NMOS driven from the inverted comparator output.
- **Threshold sigma 13 mV.** A one-unit PMOS mirror feeding the offset string set the offset. The mirror units were lengthened to 2/8 and the sinks to 2/4, and the comparator mirror doubled, which gave about 9 mV.
- **Assert delay 0.19 us at ss_cold, slow comparator.** The tail current was doubled to 0.5 uA, which gives 0.23 us.
- **Release at 0.501 V at ss, 1.08 V, 85 C and 0.419 V at ff, 1.32 V, -20 C.** The threshold offset is I times R and follows the rppd corner, while the follower term follows temperature, so the two cancel only when slow goes with cold. A smaller peak capacitor makes the bleed droop between carrier peaks part of the threshold, and that droop falls as I times R rises over the corners. A second RC section holds the larger sawtooth under the ripple budget. The crossings now give 0.494 and 0.426 V (envelope bench, schematic).
- **HOLD late after power-up.** With supplies ramped from zero in 0.2 us and the carrier at 1 us, HOLD released 2.4 us (tt) to 5.7 us (ss_cold) after carrier start, and before the carrier at ff_hot, so the PLL missed its 10 us lock at ss_cold (12.25 us at 0.6 V). The 0.25 uA stack feed alone charged XCVB, XCC and the heavily loaded N1 node, and the coil's rise to VDDH/2 pushed A above VB. A start signal coupled from the supply ramp and ended by N1 now boosts VB against a 32-unit stack sink, ties A to VB and holds DET high, and draws nothing in steady state. The release now lags the ring-up by 0.19 to 0.25 us (envelope_start bench). A supply ramp much slower than 0.2 us gets no boost and settles at the old rate during the ramp.
- **lv nodes above VDD at ff_hot (1.3212 V).** The hv gate edges coupled onto the level-shifter lv drains, and the output inverter lifted HOLD as its input rose. The pull-downs now have hv cascodes gated by VDD. Longer pull-ups and 24 fF on LSA stop gear ringing LSA 12 mV above VDD at the 1 ns bench step.
- **HOLD kicked by the PFD input.** With the shifter's latch node, on L 2 um pull-ups, as the HOLD pin, the PFD's reset input kicked HOLD by about 20 mV while it was high (1.343 V at ff_hot in the pause runs). HOLD and HOLDB are now a latch of their own with strong pull-ups and cascoded pull-downs driven by the shifter's two nodes, so no gate rises on either node while it is high. Against a PFD clocked at 12 MHz the kick at ff_hot fell from +18.6/-19.0 mV to +3.5/-3.4 mV. The bare latch flipped in 0.2 ns and ngspice collapsed its time step on that edge in 3 of 40 mismatch runs at tt; 24 fF on each node slows the edge, those runs complete, and the kick is +2.8/-2.6 mV (envelope bench, schematic).
- **Overshoot that is the integration alone.** At reltol 1e-3 gear overshot the sub-ns HOLD edge by up to 20 mV, and at 1e-4 by 0.5 mV above VDD; reltol 1e-6 shows no overshoot. The envelope ramps run at reltol 1e-4 and the 1.5 V pause run that gives the lv figure at 1e-5, in benches of their own (envelope and envelope_pause) so that the 40 mismatch samples run the ramps alone.
- **HOLD dropping at power-up with no carrier.** After a 0.2 us supply ramp the start-up boost ended before GREF, fed by 0.25 uA alone, and the comparator mirror had caught up with the boosted VB, so HOLD fell for 62 ns at tt and 190 ns at ff_hot before any carrier: a false carrier on the HOLD pin, though the PLL saw no REF edge. A timer node of 24 fF, charged by one stack unit after the boost, now holds the detector output high for about 0.3 us more. Row envelope_start_hold holds the time HOLD spends low before the carrier to zero, and the release lag stays at 0.20 to 0.26 us (envelope_start bench, schematic).
- **Merged units: a stop in the whole circuit and a model lock 0.5 us later.** With each group of the envelope's parallel units merged into one multi-finger device of the same total width (for run time, under Whole circuit), the 120 mismatch samples of the envelope bench drew new values, and 2 runs stopped with a collapsed step where the HOLD latch flipped in 0.2 to 0.3 ns (ss_cold sample 19 at 13.43 us, ff_hot sample 40 at 13.29 us). With HOLDB's side of the latch made weak (pull-down 0.15/1 um under a 0.3 um cascode, pull-up 0.15/4 um), so that HOLDB set the pace of every flip, every envelope bench run completed over 40 samples at each corner and a second seed at ss_cold. In the clean-clone `.ci/run` of commit 3493dec the ff_hot 1.5 V pause run then stopped with a collapsed step at 17.13 us, at a falling REF edge while HOLD was asserting. The last points show trapezoidal ringing on UP and DN at the 10 uV level and HOLD at -12 mV. While HOLD asserts, LSA falls within a few ns and HOLDB over about 5 ns, so HOLD was held by neither side for several ns and HOLDB's fall pulled it below ground through XMOPA's gate. XMOSH, a 0.5 um NMOS gated by HOLDB under HOLD's cascode, now holds HOLD low until HOLDB has fallen, so HOLD is always driven. The same ff_hot 1.5 V run then completed (hold 0.080%, widest pulse before HOLD 0.651 ns, leave error 0.043 ns, against 0.081%, 0.660 ns and 0.042 ns with separate units), and the envelope bench met every row over 40 samples at tt, ss_cold and ff_hot (pause and envelope benches, schematic, pump and VCO extracted). In the same CI run the model bench's lock at ff_hot had come 0.5 us later (4.67 against 4.17 us, 33.3% from the transistors' 3.50 us against at most 25%): the model timed HOLD's release with the assert delay, its release moved 23 ns earlier across a falling REF edge, and its acquisition left the 0.5% window once more. The model now releases HOLD with the lag of the envelope_start bench at 1.5 V peak (0.20 us at ff_hot), which gives 4.165 us and 18.9% at ff_hot (model bench).
- **Assert delay 0.324 us and the assert level 33 mV low on the first extraction.** The extracted wiring put about 11.5 fF on CMP and 14 fF on DET, nodes driven by 0.25 to 0.5 uA, and 14 fF more on HN, so the assert delay at ss_cold was 0.324 us against 0.3 us (envelope_pause bench). The comparator core now sits under the middle of the mirror, with the tall resistors out of its row, and the hold filter capacitors are smaller to pay for the wiring: XC3 19 fF instead of 38 fF, and XC2 6 fF instead of 14 fF, since the HN wiring alone carries 11 to 14 fF. The delay is 0.283 us at ss_cold (envelope_pause bench, extracted).
- **Ripple 48.7 mV at ss_cold on the extraction.** HN's track ran beside A's in the bottom channel (1.7 fF) and carried the carrier around the hold filter. HN's link now rises at its filter resistor and runs only in the pair's channel, which gives 8.7 mV at ss_cold and 26.9 mV at ff_hot against 40 mV (envelope bench, extracted).
- **lv nodes above VDD on the extraction.** In the first draw LSB sat 4 to 5.5 mV above VDD, coupled to hv nets that shared its channels (CMP about 1.1 fF, DETB) and to HOLDB (0.86 fF). The shifter with its cascodes and the latch now sit in rows of their own, 9 um above the hv channels and 9 um from each other, beyond the extraction's 8 um coupling reach. The figure then moved between 0.12 and 0.36 mV with routing changes elsewhere: MIDB's track overlapped HOLDB's (1.3 fF), each cascode's source track coupled about 0.3 fF into LSA and LSB, and link columns were spaced against links in other channels, so routing elsewhere moved the latch's links. XMOCB is now placed first in the latch, the cascode source links rise at the cascodes on the lowest free tracks, links are spaced only against those in their own channel, and XCLSA and XCLSB are 38 fF instead of 24 fF. The figure is 0.012, 0.043 and 0 mV at tt, ss_cold and ff_hot against 0.1 mV (envelope_pause bench, extracted). XMCA and XMCB at L 1 um gave 0.127 mV, and 45 fF on LSA and LSB before the latch was reordered moved the overshoot to HOLDB (0.28 mV); neither was kept. Any change to the latch routing needs this row rerun.

## PFD

- **Reset delay from a poly resistor, a collapsed step.** With the reset delay set by an rppd resistor of about 17 kOhm between the reset gate and RST, the pfd bench at tt stopped with a collapsed time step at 385 ns, on the falling REF edge at which three of its instances leave HOLD together; with the resistor 2.5% shorter or longer the same run completed. The delay is now the slow rise of the reset gate's two series pull-ups (1/0.33 um), with no resistor in the switching path, and the reset pulse spans 0.38 to 0.59 ns over the three corners (pfd bench).

## VCO

- **Frozen transients.** Junction areas were entered as `as=0.34u`, which is 0.34 mm² in square metres, so every drain was a huge junction. They are now given with `p` (square micrometres).
- **One-shot parked at its DC balance point.** A NAND one-shot settled there and never fired. It is now a NOR latch, and every bench starts the ramp from 0 V with an `.ic`.
- **Output at twice the frequency.** The reset pulse was too short and fired twice. The delay devices are now L 1.5 um, the reset switch 4 um wide and the latch stronger.
- **Output buffer fighting the latch.** One node name was used twice. The latch node is now SETB.
- **Kvco 10.5 MHz/V.** Body effect on the input device inflated the replica offset. R1 is now 84 um, R2 is 1.4 times R1 and the floor current 1.25 uA.
- **Operating point NaN.** A Schmitt stage added to destabilise the start-up balance point made the operating point fail. It was removed.

- **5% of frequency lost to the drawn wiring.** The first VCO layout, with its ramp capacitor at 16.6 um square, ran about 5% slower extracted than on the schematic with wire estimates, and f(0.75 V) at ss_cold fell to 13.10 MHz against at least 13.4 MHz. The wiring on the ramp and comparator nodes adds capacitance that the estimates did not hold. The ramp capacitor is now 16 um square in both the schematic and the layout, which gives 13.84 MHz at -20 C and 14.07 MHz at 85 C extracted (vco bench at ss_cold).

- **Reset pulse 0.9 ns longer with the flop on the reset drive.** Clocking the toggle flop from RST and RSTB, without its local clock pair, put four more gates on RSTB, whose driver was sized for the RST inverter and CH alone. The time from the ramp crossing to the fall of RST grew from 4.9 to 5.8 ns at tt, the reset share of the ramp period from 11.4% to 14.2%, and f(0.75 V) at ss_cold and -20 C fell from 13.84 to 13.44 MHz against at least 13.4 MHz (vco bench, extracted). The RSTB driver is now twice as wide (1 and 0.6 um), which alone gave 13.5% and 13.62 MHz, and the timer capacitor CT is 2.1 um square instead of 2.5 um, which brings the reset share to 11.9% at tt and f(0.75 V) to 13.81 MHz (vco bench, extracted).

- **No full-supply operating point, not repaired at ss, 85 C.** At the crossings of commit 21d7ccc the vco_start bench's instance without an initial condition found no operating point at ss, 1.08 V, 85 C with either passive corner, so the run gave no figure. On commit 7d749a1, before the toggle flop was clocked from RST and RSTB, the same crossing started in 0.83 us. With the VCO redrawn for the tuning window the operating point failed at tt too (clean-clone CI run of commit 909aa67), in gmin stepping, source stepping and the transient operating point alike, while the schematic VCO converged. More iterations and gmin steps did not help. A shunt of 10 GOhm on every node in the vco_start bench, against the 1 TOhm of the other benches, brings the extracted VCO to its operating point at tt, ss_cold and ff_hot (start 0.71, 0.85 and 0.68 us), and draws 0.1 nA per volt against microamperes in every VCO branch. At ss, 85 C it still fails with 10 GOhm, 1 GOhm and 0.3 GOhm.
- **Tuning window off at the passive crossings.** The frequency goes as 1/(R1 C), and the fast passives are about 0.82 of the slow ones, so the window moves with the passive corner against the transistors. At ss MOS with fast passives and 85 C, 24 of 40 tune samples tuned below 10.8 MHz (worst 11.04 MHz); at ff, 1.08 V, 85 C with fast passives f(0.33 V) was 12.57 MHz; at ff MOS with slow passives f(0.75 V) was 13.31 MHz. The low end also rose 6% from -20 to 85 C, against 1.5% for the high end, because M1 is near weak inversion at 0.30 V. The budgets that bind are f(0.30 V) at ss with fast passives and 85 C (tune bench, over samples), f(0.75 V) at ss_cold at either temperature (at least 13.4 MHz) and Kvco at ff, 1.08 V, 85 C (at most 20 MHz/V). The attempts below ran on a short transfer deck with the extracted VCO and an ideal 5 uA IB, not kept in the project:
  - The floor current alone cut by 0.37 uA moves both ends together, so the margin that the low end gains the high end at ss_cold loses.
  - R2 at 0.8 times its length with the floor at 1.8 um: the larger replica current falls with temperature and took the low end at ss with fast passives and 85 C from 10.61 to 10.27 MHz, but the high end at ss_cold and 85 C then fell to 13.70 MHz and the tune figure at the crossing still had no margin for the sample spread.
  - R2 at 22 um segments, the floor at 1.4 um and R1 at 27.5 um segments (1.8% shorter, for more gain): the crossing's worst tune sample came to 10.50 MHz, but Kvco at ff, 1.08 V, 85 C rose from 19.14 to 19.88 MHz/V (vco bench), too close to 20.
  - Kept: R2 at 22 um segments (1.06 R1), R1 at 27.75 um segments and the floor device at 1.5 um (0.75 uA). Over 40 tune samples the worst low end at ss with fast passives is 10.49 MHz at 85 C and 10.41 MHz at -20 C, and the worst high end at ss_cold 13.87 MHz at -20 C and 13.81 MHz at 85 C, all 40 in the window at each. The vco bench gives f(0.75 V) 13.62 MHz at ss_cold and 85 C and Kvco 19.67 MHz/V at ff, 1.08 V, 85 C (extracted VCO, redrawn, DRC and LVS clean).

## Whole circuit

- **Timestep too small within the first microsecond.** With a 0.5 ns print step every whole-circuit run stopped with a collapsed time step, named at a bias node (ibias, ib_cp, ib_vco). The VCO bench failed the same way. `itl4=100` and `rshunt=1e12` were added. The shunt adds 1 pA/V on every node, which is 0.5 pA on VCTRL against the 250 pA budget.
- **Time-step collapse in 9 of 12 runs.** The named node is only the first node in ngspice's order that fails the convergence test, so it says nothing about the cause. The failures sat at fast edges taken in one 0.2 to 0.5 ns step: the VCO comparator and its reset latch, the divider, and the slicer's first stage. The kit's MOS model has no voltage limiting, and once Newton diverges at such an edge ngspice retries from the diverged iterate, so cutting the step never recovers. The VCO pulse loop is now a timer capacitor with a sized reset switch, the divider is static with long channels, the pump's switch nodes no longer float and its bias nets carry 1.35 pF. With those fixes alone, runs at reltol 1e-3 still stopped at ff_hot (0.2 ns step) and at every corner (0.5 ns step), each time at another edge. The whole-circuit decks ran at reltol 1e-4 with a 0.5 ns maximum step, which shortens the steps into fast edges, and all twelve runs completed. A trial at reltol 3e-4 is recorded in the run-time entry below; they stay at 1e-4. The coil bench holds the tank at these settings to 0.14% in amplitude and 0.005% in ring-down.
- **Run time over budget.** A pause run costs about 18 minutes of one core at tt against the 10 minutes that a whole-circuit run may take, and a lock run about 7.5. Three ways to shorten them were tried, the first two on the tt 1.5 V lock deck, and none is adopted:
  - A 1 ns maximum step completed the 14 us run in 7.2 minutes, no faster, because at reltol 1e-4 the truncation error sets the step (55,795 accepted and 21,954 rejected points, 0.25 ns on average). A 2 ns step stopped at 1.50 us.
  - trtol 25 and 60 cut the first 5 us from 154 s to 110 and 88 s, but trtol 60 stopped the whole run at 7.96 us. The truncation-error limit is what keeps the steps into the fast edges short.
  - The VCO alone, at the block benches' reltol 1e-3, stopped at 2.63 us at ff_hot once its bench step went from 0.2 to 0.5 ns (the same held for its start-up bench at 0.68 us). The VCO's edges still cannot be taken in a 0.5 ns step, and that is where the remaining cost sits.
  With the pump and the VCO drawn, the ff_hot 0.6 V pause deck took 22.1 minutes of one core in ngspice alone (157,305 accepted and 49,091 rejected points), with seven other runs on the machine, over the bench's 20-minute time-out. The extracted netlists are not the cause: the first 4 us of the same deck took 133 s with the extracted pump and VCO and 141 s with their schematics, side by side. The pause bench's time-out is now 30 minutes; the 10-minute budget stays open.
  A fourth attempt, with the slicer latch fix (Slicer, above), is adopted in part: the shorter runs, not the looser tolerance. Points a microsecond were counted in a pause run at 1e-4 (commit 6e897fd, tt, 0.6 V): 4,050 in the pause and 4,800 locked, of which 2,000 are the 0.5 ns maximum step and most of the rest the VCO's events, each taking about 130 points at 0.02 to 0.1 ns over some 6 ns of comparator, reset pulse and divider activity, 24 million times a second. At reltol 1e-3, 4 of the 6 pause runs still stopped (tt 0.6 V at 11.42 us on the slicer's first stage and inverters flipping inside one 0.5 ns step, tt 1.5 V at 25.08 us, ss_cold 0.6 V at 30.58 us, ff_hot 1.5 V at 14.00 us). At 3e-4 all six pause and all six lock runs of that commit completed, in about three quarters of the time, with every pulse width within 0.05 ns and every hold figure within 0.05% of those at 1e-4. With the slicer latch fix and the shorter runs below they were run again at 3e-4: the tt 0.6 V lock run stopped at 2.46 us, on the slicer's level shifter flipping while a VCO event began, and the ff_hot 0.6 V pause run at 23.38 us, so the whole-circuit runs stay at 1e-4. The pause run now starts with the filter at 0.49 V, so it locks without the slew from zero that the lock bench judges, and is 30 us long instead of 34.5; the lock run is 12.5 us instead of 14, still long enough to print a lock up to 10.25 us. The tune bench, vco_start and pfd changes under Benches and the drawn blocks signed off beside the whole circuit brought one `.ci/run` from a clean clone (commit 0007472) to 29.2 minutes on 8 cores, against 44.6 before; its pause runs took 16.4 to 16.8 minutes of one core and its lock runs about 7. The 10-minute budget for one run is still not met.
  A fifth attempt counted where the points go before changing anything, on a 5 us deck cut from the tt 0.6 V pause run (commit 7b3800d, pump and VCO extracted, reltol 1e-4): 5,060 accepted points a microsecond once locked, 1,530 of them at the 0.5 ns maximum step and covering 77% of the time, and 2,870 inside VCO events, 117 points to each of 24.5 events a microsecond. Inside an event the step fell to 10 to 20 ps on each edge in turn, and each edge took some ten to twenty points whatever its speed, so the count follows the number of edges that happen one after another. The edges of an event were the comparator, T, RSTB, RST, the flop's local clock pair CKB and CK, the slave, Q, QB and CLK_OUT with its bench buffer, then the same chain back at the end of the pulse; REF edges and the PFD's reset added the rest. The changes tried, each on the same deck:
  - The toggle flop clocked from RST and RSTB, which removes two sequential edges from each end of the pulse: 8% fewer Newton iterations (105,195 against 114,385, both with the VCO schematic in the deck) and 7% fewer points. Adopted, with the RSTB driver resized (VCO, above). In the merged tt runs the points fell from 142,129 to 131,887 (0.6 V).
  - chgtol 3e-14, which loosens the truncation limit on nodes holding less than 30 fC: 22% fewer iterations, but in a whole tt run the hold figure moved from 0.071% to 0.096% (0.6 V) and from 0.054% to 0.077% (1.5 V), and the 8-cycle scatter of the locked reference from 0.0016% to 0.0069%. The integration then adds jitter of its own to the VCO, so it was not kept. At 1e-13 the VCO hysteresis kick, about 3 fC on CH, was no longer resolved and the loop went astray.
  - trtol 14: 17% fewer iterations. A 1 ns maximum step: 7.5% fewer iterations, more rejected points. Both together: the PFD registered one REF edge twice 2.8 us into the run and the loop slipped a cycle, so neither was kept.
  - reltol 1e-3 with trtol 0.7, which keeps the truncation limit and loosens only the Newton test: the same points and 6% fewer iterations, too little to set aside the runs that stopped at 1e-3.
  - `.option bypass=1`: no change, since the kit's OSDI models are evaluated at every iteration.
  The lock runs are gone. The pause run now starts at carrier start with the filter discharged, so one run per corner and amplitude gives the lock, duty, power and pause figures; it is 31.2 us long (15.7 us to the pause, 10 us of pause, 5.5 us after). In the tt runs of this change it took about 16 minutes of one core with seven other runs on the machine. Against the same bench on the old VCO the hold figures moved by 0.003% or less, the pulse figures by 0.004 ns or less, lock and relock not at all, the duty from 49.64% to 49.83% and the power from 113.8 to 112.5 uW. In the clean-clone `.ci/run` of commit 3a09860 the six runs took 18.8 to 20.0 minutes each with eight runs on the machine, and the whole `.ci/run` 209.6 CPU-minutes and 27.8 minutes of wall time. The 10-minute budget for one run and the 150 CPU-minutes of CI are still not met.
  A sixth attempt was aimed at the CPU of CI, on the largest costs that remained. Each change was tried on a 5 us deck cut from the tt 0.6 V pause run (pump and VCO extracted) and then on whole runs:
  - The tune transient was shortened (Benches, below), from 30 to 21 s a run. Adopted.
  - Parallel unit devices merged into one multi-finger device each, of the same total width, so that the kit's mismatch goes with the total area. Every Newton iteration evaluates every MOS device, and the envelope and bias blocks held 50 of the 325 as separate units. On the 5 us deck the same points and iterations took 155 s instead of 173 s, and an envelope bench run 8.3 s instead of 14.8 s. The envelope's 120 mismatch samples then drew new values, and 2 of them stopped with a collapsed step at a flip of the HOLD latch (ss_cold sample 19 at 13.43 us, ff_hot sample 40 at 13.29 us); with trapezoidal integration two others stopped at the release. The ss_cold sample completed with trapezoidal integration and with a 1 ns largest step, so the stop comes from the latch edge meeting the step sequence. The envelope keeps its separate units. The bias block's units (13 devices at DC) are merged.
  - Trapezoidal integration in the whole-circuit runs: 20% fewer iterations and 19% fewer points on the 5 us deck (127 s against 155 s). All six whole runs completed, in 12.0 to 12.6 minutes each with eight runs on the machine. In the tt 0.6 V run the hold figure read 0.1044%, against 0.0683% with gear. Two tighter runs of each method showed that gear had not converged at the 0.5 ns largest step:

    | tt 0.6 V pause run | hold | widest pulse before HOLD | relock |
    |---|---|---|---|
    | gear, reltol 1e-4, 0.5 ns | 0.0683% | 0.715 ns | 2.30 us |
    | gear, reltol 3e-5, 0.5 ns | 0.0709% | 0.713 ns | 2.30 us |
    | gear, reltol 1e-4, 0.2 ns | 0.1030% | 0.726 ns | 2.38 us |
    | trap, reltol 1e-4, 0.5 ns | 0.1044% | 0.729 ns | 2.38 us |
    | trap, reltol 3e-5, 0.5 ns | 0.0996% | 0.721 ns | 2.30 us |
    | trap, reltol 1e-4, 0.2 ns | 0.1081% | 0.728 ns | 2.38 us |

    The relock figure moves in whole carrier cycles. The coil bench at these settings gives 0.021% in amplitude and 0.010% in ring-down. Adopted.
  In the clean-clone `.ci/run` of commit 69aa9da, with all three adopted, the six whole runs took 14.1 to 14.9 minutes each with eight runs on the machine, and the whole `.ci/run` 165.4 CPU-minutes and 22.4 minutes of wall time. A second clean-clone run, of commit 0e76847 with the same figures, took 13.0 to 13.6 minutes a run and 151.6 CPU-minutes. The 10-minute budget for one run and the 150 CPU-minutes of CI are still not met. What remains in each run is the VCO's events and the evaluation of 312 MOS devices at every iteration.
  A seventh attempt took the model bench out of the fault phase and cut the block decks. The loop filter fault now reruns a loop bench of block decks (about a minute a corner) instead of the model bench, the model bench reads a 5 us VCO control ramp and a 345 ns pfd deck in place of the vco (70 s a run at tt) and pfd (76 s a run at tt) benches, the pfd bench stops at 460 ns, and the VCO's own sign-off runs a 1.2 us free-running deck. The sign-off of the whole circuit alone (commit 8dc8900, -j 6 on a machine shared with three other runs) then used 203.2 CPU-minutes, with 113 s of faults. Three more cuts were measured and not kept:
  - The tune transient with the low end timed from 0.4 us and the high end 0.13 us after the step (1.43 us in all): frequencies agree with the landed bench to 0.02% over eight ss_cold samples at -20 C, but the VCTRL leakage figure at ff_hot fell from 0.187 to 0.122 nA, because the VCO input current is then averaged nearer the step.
  - Shorter slicer_delay segments: at ss_cold the REF delay still drifts by about 15 ps a cycle at the end of the 2 us segment at 1.5 V peak, so a shorter segment would read a different shift.
  - Looser Newton tolerances on a 3 us whole-circuit deck (xmu 0.4, abstol 1e-11, vntol 1e-5): within 3% of the 34,421 iterations and 8,322 points of the landed settings, since the truncation error sets the steps.
  An eighth attempt cut the number of devices and tried two looser truncation limits. Each setting ran both tt pause runs, with the other trial's two runs on the machine beside them (four in all):
  - The envelope's parallel units merged into multi-finger devices, its HOLD latch made weak on one side (Envelope detector, above): 42 MOS devices instead of 79, 276 in the whole circuit. The two runs took 13.3 minutes each; against the CI run of commit 8dc8900 the hold figure moved by at most 0.005%, the widest pulse before HOLD by 3 ps and the gate lead by 18 ns, and lock and relock not at all. An envelope bench run took 9.0 s at tt alone, against about 11. The clean-clone `.ci/run` of commit 3493dec, which held it, used 198.1 CPU-minutes (196.4 user, 1.8 system) and 27.6 minutes of wall time, with its six pause runs at 13.8 to 14.8 minutes each, but one of them stopped and the model's lock at ff_hot moved out of its row (Envelope detector, above). With the units separate, the clean-clone `.ci/run` of commit cac312c used 237.8 CPU-minutes and 31.9 minutes, its pause runs 16.8 to 18.8 minutes each, and a second run of the same sources (commit 0a20be1) 259.8 CPU-minutes and 34.8 minutes. Not kept.
  - trtol 14 with the merged units: 11.4 minutes a run, 14% less. All six corner runs completed, but the integration adds its own jitter again: the 8-cycle scatter of the locked reference grew from at most 0.004% to 0.005 to 0.015%, the leave error from 0.04 to 0.06 ns to 0.06 to 0.08 ns, and the widest pulse before HOLD at ss_cold and 0.6 V from 0.925 to 0.941 ns, on the row with the least margin (at most 1 ns). The hold figure moved by up to 0.013%. Not kept.
  - trtol 20: the tt 1.5 V run stopped with a collapsed step at 3.38 us.
  - Trapezoidal integration damped towards backward Euler (xmu 0.49) against the ringing of the ff_hot stop: the coil bench then reads 2.2% in amplitude and in ring-down, against at most 1%. Not kept.
  The model bench now stops the envelope_pause deck before its 1.5 V pause at reltol 1e-5, which only the lv rows read; its block decks take 90 s at tt. Three cuts in block benches were measured at tt and not kept: the tune transient at a 0.4 ns largest step (Benches, below), slicer_delay at a 1 ns largest step (10 s a run became 11 s, and the two shifts moved by 0.05 and 0.03 ns) or in trapezoidal integration (7.2 s against 9.1 s, but both shifts moved 0.014 ns further from the reltol 1e-5 figures than gear at 1e-4), and the envelope ramps at a 4 ns largest step (7.9 s against 8.3 s, the assert level moved by 2 mV).
  A ninth attempt cut the device count again and the length of each run, and then met all three budgets. Each part was run alone first, at one corner or three, on the schematic with the pump and VCO extracted:
  - The envelope's units merged again, with XMOSH holding HOLD low until HOLDB has fallen (Envelope detector, above): 43 MOS devices instead of 79. The ff_hot 1.5 V pause run that had stopped now completes, and the model's lock at ff_hot is back in its row with the release lag.
  - A PFD of pulsed registers (PFD, below): each register is a latch set in a short window after each rising clock edge (an AOI21 and a NOR2, with a NOR2 that closes the window once Q is set), so a clock edge reaches Q through two gates and the reset gate follows. The PFD holds 52 MOS devices instead of 88. The pfd bench's leave error fell from 0.026, 0.048 and 0.018 ns to 0.005, 0.024 and 0.005 ns at tt, ss_cold and ff_hot, the reset pulse moved from 0.49, 0.80 and 0.35 ns to 0.46, 0.59 and 0.38 ns, and the loop bench's phase margin stayed at 53.6, 55.3 and 50.9 deg. The tt 1.5 V pause run took 12.6 minutes against about 16 with the other branches' runs on the machine; its widest pulse before HOLD moved from 0.762 to 0.776 ns. The block benches' REF and FB loads are now three inv_1 inputs, which stand for the register inputs that those nets drive.
  - The pause run ends when its figures are read. It settles once 24 consecutive 8-cycle windows lie within 0.1% of the carrier, the pause starts 5 us later on the carrier's grid (at 15.7 us at the latest, so a lock later than 10 us after carrier start still fails the run), and the run ends 0.5 us after 16 more such windows follow the release of HOLD, or 5.5 us after the pause. The deck stops on a count of 1000 time points to check the windows, since a stop on time sets a breakpoint and moves every later step: with a check every 0.25 us, the ss_cold 1.5 V run failed on a too small time step at node ibias after a stop 67 ns before HOLD dropped. A failed `meas` fails the run in `signoff`, so the deck asks only for edges before the last one that meas finds. The six runs are 24.9 to 29.5 us long instead of 31.2 us, and lock and relock agree with the fixed-length runs to 0.1 ns.
  - The tune transient in trapezoidal integration over one period at each end (Benches, below): 15.6 to 19.2 s a run instead of 17.6 to 21.5 s.

  The clean-clone `.ci/run` of commit 696914f, which holds all four, used 117.9 CPU-minutes (116.7 user, 1.1 system) and 15.9 minutes of wall time on 8 cores, with every row met and the three faults caught. Its six pause runs took 6.4 to 8.1 minutes each with eight runs on the machine, at 84,000 to 96,000 time points, against 138,324 points in the 30 us tt 1.5 V run of commit 7b3800d; the model bench's lock runs took 3.1 to 3.2 minutes and its ff_hot pause runs 4.6 to 4.7. Against the run of commit cac312c the hold figure moved by at most 0.014%, the widest pulse before HOLD by at most 0.08 ns (0.93 to 0.85 ns at ss_cold, 0.76 to 0.79 ns at tt), the relock not beyond one carrier cycle except at ss_cold 0.6 V (2.39 to 2.30 us), and the leave error fell from 0.04 to 0.06 ns to 0.01 to 0.03 ns. The budgets of one run (10 minutes), of the CPU of CI (150 minutes) and of its wall time (30 minutes) are met.
  A tenth attempt followed the drawing of the slicer and the envelope detector. The clean-clone `.ci/run` of commit fcd0c8a, with their Magic extractions simulated as they come, was green but used 153.8 CPU-minutes (152.5 user, 1.2 system) and 20.3 minutes, and its pause runs took 8.7 to 10.7 minutes each: the ss_cold 0.6 V run missed the 10 minutes of one run and CI missed its 150 CPU-minutes. Magic writes every finger of a multi-finger device as a device of its own and keeps the shorted dummies, so the envelope's 43 MOS devices came out as 111 (16 of them dummies) and the drawn blocks held 252 MOS devices instead of 133, each evaluated at every Newton iteration. The envelope bench took 1499 s of runs against 631 s on the schematic. `make extract` now writes a reduced netlist of each extraction (layout/reduce.py), which the whole circuit simulates: fingers that share their nets, gate, length and width become one device with m, the number of fingers, and the mean of their junctions, and dummies with all four terminals on one net are left out. The simulator evaluates a device with m once and scales its currents and charges, so the result is that of the separate fingers; the kit draws one mismatch value for it, with the spread of the fingers' mean. The first reduction merged the fingers into one device of the summed width with ng fingers. Its clean-clone `.ci/run` (commit 6ed1807) used 104.6 CPU-minutes and 14.1 minutes, but the VCO ran 1.1% fast (free-running 5.321 against 5.263 MHz at tt, f(0.75 V) at ss_cold and 85 C 13.76 against 13.62 MHz), because the kit's models give a multi-finger device less gate fringe than separate ones: two 1/0.13 um NMOS at 0.6 V load their gate with 2.44 fF, one 2/0.13 um device with ng=2 with 2.04 fF, and one 1/0.13 um device with m=2 with 2.44 fF (AC analysis at 1 MHz, tt). With m, the VCO ran free at 5.26255 MHz against 5.26262 MHz on Magic's netlist (tt), but in the clean-clone `.ci/run` of commit 8485031 its full-supply operating point did not converge at tt (vco_start_op bench, transient operating point failed), where Magic's netlist converges; the VCO is therefore simulated from Magic's netlist as it comes, and the pump, slicer and envelope detector from their reduced netlists (44 to 16, 22 to 18 and 111 to 43 MOS devices). The clean-clone `.ci/run` of commit 3693134 used 117.9 CPU-minutes (116.7 user, 1.2 system) and 15.9 minutes of wall time, with its pause runs at 6.3 to 7.3 minutes each, and met every row with the three faults caught.

- **Deck and measurement one window apart at the band's edge.** In the crossing pause run at ff_hot and 0.6 V peak with VDD falling 1% through the pause (sources of commit 3693134), the deck ended the run on settling at 27.0040 us while the measurement's record settled at 26.9206 us, one carrier period earlier, and the run gave no figures. Both found the same 312 output edges. meas keeps 7 digits of an edge time, about 10 ps late in a run, which moves an 8-cycle window's error by a few hundredths of the 0.1% band, so a window at the band's edge fell inside it for one and outside for the other. The measurement now also takes the record's settling time in a band 5% narrower and 5% wider, and accepts the deck's time where it equals any of the three; a miscounted edge well inside the band still fails the run (pytest case `test_check_settling_accepts_a_window_at_the_band_edge`).

- **Collapsed step in the ff_hot draw of CI's worst slicer sample, not repaired yet.** The crossing pause run at ff_hot and 1.5 V peak with the mismatch draw of CI's slicer_delay sample 28 (sources of commit 3693134) stopped at 13.32 us, 1.6 us into the pause and before HOLD asserted, with the time step collapsed at the coil bench's clamp diode (d.xcoil.dhi). The pause deck then resumed a transient that no longer advanced, without end, and the run was stopped after 20 minutes. Both loops of the deck now end when a resume does not advance the transient, so such a run ends and its measurement fails it; the same draw rerun with those loop ends gave no pause figure and a function of 0. The stop itself is not repaired.

- **Collapsed step in trapezoidal integration at a crossing, not repaired yet.** The 0.6 V pause run at ff, 1.32 V, -20 C and VDDH 3.0 V stopped at 29.54 us, 2 us after the relock, on a VCO output edge next to a REF edge; the last points showed the alternating sign of trapezoidal ringing on HOLD and UP. The same deck in gear completed (hold 0.094%, relock 2.22 us) in 16.9 minutes. The six CI runs complete in trapezoidal integration.
- **No operating point at ss_cold.** The full-supply operating point of the whole circuit, and of the VCO in the tune bench, did not converge. Supplies and the bench bias now ramp up from zero in 0.2 us, and the tune bench keeps the VCO unpowered through its DC sweeps.
- **Lock slew-limited at ss_cold (10.41 us at 1.5 V).** At a fixed crossover and zero the slew rate Icp/C is fixed too. The loop now sits at the highest crossover f_ref/20 allows at the high-gain corner (R1 40 kOhm, C1 18 pF, C2 0.7 pF), which slews 1.6 times faster at 51 to 55 deg by hand analysis. With the envelope start-up fix the lock takes 3.7 to 7.0 us over the corners and both amplitudes.

## Benches

- The pump bias in the PFD bench pushed 5 uA into the pump's IB pin. It now sinks it to VSS, as the bias block does.
- The tune bench turned UP on by driving UPB alone. It now drives UP and UPB together.
- The tune bench's VCO transient needed 7.33 MHz to give a figure, and two samples came out void. It then timed five periods from 0.7 us to 2.2 us, which fits any VCO above 4 MHz, in one transient for each end.
- The tune bench took about a minute a sample, 80 core-minutes of CI, because its two 2.2 us transients ran every point at the 0.2 ns maximum step with a second pump and bias block idle beside the VCO. It now holds one pump, one bias block, the filter and the VCO on VCTRL, and runs one 2.42 us transient in which VCTRL steps from the low end to the high end at 1.7 us; each end is timed over three periods (above 4 MHz at the low end, above 8 MHz at the high end), and a low end slower than its window fails the run. A sample takes about 27 s.
- The tune transient still took 30 s a run at ff_hot (2.42 us, every point at the 0.2 ns maximum step), and its 83 runs were about 40 CPU-minutes of CI. In the tt run the period at the low end had settled to within 0.02% from the third cycle after the supply ramp, 0.3 us in, and at the high end from the first cycle after the step. The low end is now timed over two periods from 0.5 us, VCTRL steps at 1.1 us, the high end is timed over two periods from 1.32 us, and the run stops at 1.7 us: 21 s a run at ff_hot alone. Over six fixed-seed samples at ss_cold and -20 C the frequencies agree with the 2.42 us bench to 0.015%. The VCO input current, integrated over fewer periods, moved by up to 20% a sample, and the ff_hot VCTRL leakage figure from 0.135 to 0.154 nA against 0.25 nA.
- The vco_start bench ran both VCOs for 24 us at a 0.2 ns maximum step, 5 to 6 minutes a corner, and its three runs trailed the rest of CI. The instance started from the operating point is now timed from 2 us and powered down at 3.6 us, and the step is 0.5 ns, which reads both instances' frequency about 0.5% high (against 0.2 ns in the vco bench) and leaves their 2% agreement and the 8 to 16 MHz window unchanged: 12.67 against 12.66 MHz at tt. A run takes 2.5 to 3.3 minutes.
- The pfd bench ran at a 50 ps maximum step. At 0.1 ns every pulse width moves by under 3 ps (tt) and the run takes half as long; the fault that reruns it ends CI. Frequencies and pump currents agree with the old bench to 0.01%; the VCO input current at the high end, measured after the step instead of after a fresh start, is larger (0.075 against 0.056 nA at ff_hot), and the total VCTRL leakage at ff_hot reads 0.155 nA against 0.136 nA.
- **The VCO input current of the tune bench was integration error.** With gear at the 0.2 ns largest step, the VCO input current averaged over two whole periods read 0.113 nA at the low end and 0.305 nA at the high end at tt, and fell toward zero with shorter steps (0.0016 and 0.0092 nA at 0.05 ns) while f(low) and f(high) fell by 0.05% and 0.1%; at a 0.4 ns step gear read f(high) 0.3% high. Gear's current for the gate charge does not integrate to zero over a period; the trapezoidal rule's does, since the measure sums it by the same rule. At reltol 1e-3, trapezoidal integration read the right current but its period scattered by 0.1% from cycle to cycle at the high end, and at reltol 1e-4 a 0.4 ns largest step read up to 0.06% high at ss_cold and a 0.3 ns one 0.024% high at ff_hot. The transient now runs in trapezoidal integration at reltol 1e-4 and a 0.2 ns largest step (an `option` line before the `tran`, so the DC sweeps keep gear at reltol 1e-3 and read the same to the last digit). That costs about 30% more Newton iterations a microsecond, and the run was cut to pay for it: each end is timed over one period, the low end from 0.45 us, VCTRL steps at 0.75 us, the high end is timed from 0.9 us and the run stops at 1.15 us. The windows fit any VCO above 6.7 MHz at the low end and 8 MHz at the high end, and the guards still fail a run whose low end is not done by the step or whose high end is not done by the stop. `meas integ` between two rising edges read 0.014 instead of 0.003 nA at the ss_cold high end, because meas keeps 7 digits of a time (1 ps) and the gate current spikes to 150 nA at an edge. The bench therefore reads the integrated current an eighth of a period before each edge. Nominal runs of the deck of commit 9f34725 through `signoff sim --samples 0` at each corner, against commit 922fbba (gear, 1.7 us) and the same deck at a 0.05 ns largest step, run alone with ngspice:

    | Figure, before / now / 0.05 ns | tt | ss_cold | ff_hot |
    |---|---|---|---|
    | f(low), MHz | 8.6282 / 8.6256 / 8.6240 | 7.6116 / 7.6049 / 7.6038 | 9.9632 / 9.9594 / 9.9583 |
    | f(high), MHz | 17.742 / 17.724 / 17.724 | 14.215 / 14.208 / 14.207 | 21.452 / 21.446 / 21.443 |
    | VCO input at the low end, nA | 0.113 / -0.0001 / -0.0001 | 0.046 / 0.0007 / 0.0007 | 0.025 / -0.021 / -0.021 |
    | VCO input at the high end, nA | 0.305 / 0.0053 / 0.0052 | 0.107 / 0.0029 / 0.0030 | 0.214 / 0.0154 / 0.0152 |
    | VCTRL leakage, nA | 0.313 / 0.0130 / 0.0130 | 0.114 / 0.0099 / 0.0099 | 0.187 / 0.101 / 0.101 |

  The frequencies agree with the 0.05 ns runs within 0.019%, and within 0.014% with runs at reltol 1e-5 and 0.2 ns. The pump and compliance figures did not change. A run takes 15.6 to 19.2 s of one core instead of 17.6 to 21.5 s (the two decks side by side, twice at each corner), with 9 to 16% fewer Newton iterations. Over 40 samples at ss_cold, at -20 and at 85 C (`signoff sim signoff/gavel_hold.toml tune --corner ss_cold --samples 40 --at temp=-20,85 -j 2`), the tuning row holds 40 of 40 at both ends, as before. The fastest low end moved from 7.848 to 7.843 MHz at -20 C and from 7.987 to 7.985 MHz at 85 C, the slowest high end from 13.870 to 13.862 MHz and from 13.806 to 13.803 MHz. Each sample's frequencies fell by 0.004 to 0.100%, the size of gear's error in the nominal runs (0.04 to 0.10% high). The 82 runs took 1376 CPU-seconds instead of 1589. The VCTRL leakage at ff_hot is now 0.101 nA, of which the pump and filter give 0.093 nA, and over the ss_cold samples it reads 0.009 to 0.011 nA instead of 0.036 to 0.143 nA. At ff, 1.08 V, 85 C, where the crossings of commit 5164046 gave 0.287 and 0.307 nA against 0.25 nA, the tune bench alone now gives 0.081 nA at VDDH 3.0 and 3.6 V; the rest of the crossings have not been rerun.

- `pi` is not defined in ngspice `.param` expressions and `**` is not an operator there. The coil model uses a numeric 2 pi.
- In the ngspice control language `<` and `>` are redirections. Comparisons use `lt` and `gt`.
- A transient starts a new plot, so vectors from the DC sweeps are gone after it. The tune bench carries them across as control variables.
- With a 2 ns time step the gear method damps the Q = 30 tank (0.55 V instead of 0.59 V and a 0.765 us ring-down). Every bench that includes the coil limits the step to 1 ns or less.
