Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the
requirements and the plan. Each finding below was worked as a concrete case
and the plan was changed before design started. A second reading of the plan
added cases S1 and S2. The last column names the run or test that covers the
case in this project, and says where that run is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - The VCO window was budgeted at 12 MHz, not at the compliance ends. At
       ss and 1.08 V a steep or shallow tuning curve misses 13.2 MHz at
       0.78 V or 10.8 MHz at 0.30 V, and Vgs drifts about 105 mV over
       temperature.
     - serious
     - VCO budgeted at the ends (f(0.33 V) at most 10.6 MHz, f(0.75 V) at
       least 13.4 MHz, Kvco at least 12 MHz/V) with a replica-referenced
       V-to-I.
     - ``tune`` bench, row ``tuning_yield`` (40 samples at ss_cold, -20 and
       85 C); ``vco`` bench rows ``vco_low_end`` and ``vco_high_end``.
   * - R2
     - HOLD hysteresis smaller than the hold ripple. On leaving a pause at
       0.6 V HOLD asserts again for one or two cycles and cuts true
       phase-error pulses.
     - serious
     - Assert at 0.20 to 0.32 V, release at 0.42 to 0.50 V, ripple at most
       40 mV, exactly one HOLD transition on each ramp.
     - ``envelope`` bench rows ``envelope_assert``, ``envelope_release``,
       ``envelope_ripple`` and ``envelope_transitions``; ``pause`` bench row
       ``leave_pulse_error``.
   * - R3
     - The hold node of a follower rectifier reaches 1.5 to 1.85 V at 1.5 V
       peak, above the lv rating and above VDD.
     - serious
     - Threshold compare in the VDDH domain with hv devices against a
       replica follower, then an hv-input level shifter.
     - ``envelope`` bench row ``envelope_lv_max`` at 1.5 V peak.
   * - R4
     - HOLD release races REF. A REF edge 1 ns after a slow release is
       missed, which gives a 53 ns DN pulse against a true 30 ns UP.
     - serious
     - One reset net for both registers, and HOLD release retimed to a
       falling REF edge.
     - ``pfd`` bench row ``pfd_leave_error`` (release at -2 to +2 ns around
       both REF edges); ``pause`` bench row ``leave_pulse_error``.
   * - R5
     - The pause bench did not start locked, and 3 us of settling gave fewer
       cycles than the 64-cycle reference.
     - serious
     - The pause run locks in the same run from a discharged filter and
       measures against the 64 cycles before the pause, failing when fewer
       exist.
     - ``pause`` bench; tests ``test_hold_deviation_needs_64_cycles_before``
       and ``test_lock_time_rejects_truncated_record``.
   * - R6
     - At the high-gain corner the crossover reaches 1.4 MHz and the phase
       margin falls to about 37 deg with the PFD sampling delay.
     - serious
     - Crossover at most f_ref/20 at the high-gain corner, and a phase margin
       that includes the sampling delay.
     - Loop filter as landed (R1 40 kOhm, C1 18 pF, C2 0.7 pF, ip/loop_filter.spice),
       placed by hand analysis at 51 to 55 deg with the sampling delay and
       1 ns of pump delay over the corners. ``loop`` bench row
       ``loop_stability``, from the pump current and the VCO gain at the
       control voltage of 12 MHz, the filter and the delay from a REF edge
       to the pump current, measured at each corner; planted fault
       ``loop_filter_c2_large`` (C2 side doubled) must fail it.
   * - R7
     - The tail after a pause was too short for a slow relock, and an ideal
       PFD reference repeats a wrong-way first pulse.
     - serious
     - Run long enough after the pause for the relock figure, and compare
       each pulse with the measured phase error wrapped to half a period.
       The tail is 5.5 us, which prints a relock of up to 4.25 us; a later
       relock fails the run.
     - ``pause`` bench; test
       ``test_leave_error_wrong_way_pulse_after_release_between_edges``.
   * - R8
     - The hold budget does not close at ff_hot (1.21% against 1.0%) once the
       last partial pulse and the real leakage are counted.
     - serious
     - Widest pulse before HOLD at most 1 ns, slicer delay budget down to
       0.137 V peak, VCTRL leakage at most 0.25 nA at ff_hot.
     - ``pause`` bench rows ``enter_pulse`` and ``hold_10us``; ``tune``
       bench row ``pump_leakage``; ``slicer`` bench ``delay_shift_low_ns``.
   * - R9
     - The loop gain spread is 4.2x, not 2x.
     - minor
     - Kvco 12 to 20 MHz/V, and a sampled-loop phase margin in the model.
     - ``vco`` bench rows ``vco_kvco_min`` and ``vco_kvco_max``; ``loop``
       bench row ``loop_stability`` at every corner.
   * - R10
     - The CPU budget miscounted runs and lengths.
     - minor
     - Set minutes on the long benches and keep tails no longer than the
       measurements need.
     - ``minutes`` on the ``pause`` bench; CI wall time in the README.
   * - S1
     - The envelope threshold depends on matching between follower, replica
       and comparator, but no bench applied mismatch to it. With 70 mV of
       offset HOLD arrives at 0.089 V, after the slicer has lost edges, and
       a lone DN pulse moves VCTRL by 37 mV.
     - serious
     - The envelope bench runs 40 fixed-seed mismatch samples at each corner.
     - ``envelope`` bench rows ``envelope_assert`` and ``envelope_release``
       with ``samples = 40``.
   * - S2
     - The 250 us hold figure leaves out the frequency error made when the
       gate closes, which dominates the 10 us budget. At ff_hot a 0.8% step
       plus 1.35% of leakage droop misses 2% while the model shows 1.35%.
     - serious
     - The model starts its 250 us hold from the signed frequency error
       measured just after HOLD in the ff_hot pause runs, at the worse
       amplitude, and adds the leakage droop.
     - ``model`` bench row ``hold_250us`` at ff_hot: two transistor pause
       runs (0.6 and 1.5 V peak) inside the bench give the signed error of
       the first 8-cycle window after HOLD, and the model's 250 us hold
       starts from the worse one, with the measured leakage bound applied
       in the same direction.

Review of the first cut
-----------------------

The first transistor cut was read as netlists, benches and waveforms, and its
failing whole-circuit runs were repeated at tt. Findings F1 to F8 came out of
that reading. The last column names the run or test that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - F1
     - Whole-circuit transients stopped with a collapsed time step, 9 of 12
       runs, each at a fixed time and named at a bias node.
     - serious
     - The VCO pulse loop switched on 1 to 3 fF nodes inside one step and
       its 4 um switch emptied the ramp in 0.1 ns. It is now a timer
       capacitor run down at a bias current, with a 1.5 um switch and long
       channels. The pump's switch nodes no longer float in tristate and
       its bias nets carry 1.35 pF. The slicer's level-shifter latch
       nodes carry 14 fF each, so their flip spans several steps. The
       integration settings (reltol 1e-4, 0.5 ns) were chosen last, by
       complete runs, and the coil bench holds them to the analytic tank.
     - Every ``lock`` and ``pause`` run at every corner and both
       amplitudes; ``coil`` bench rows ``coil_amplitude`` and
       ``coil_ring_down``.
   * - F2
     - Lock was slew-limited and missed 10 us at ss_cold (10.41 us at
       1.5 V, 12.25 us at 0.6 V).
     - serious
     - Loop placed at the highest crossover f_ref/20 allows (R1 40 kOhm,
       C1 18 pF, C2 0.7 pF), which slews 1.6 times faster at the same
       phase margin. The envelope bias now settles within a supply ramp,
       so HOLD releases with the ring-up instead of up to 6 us later.
     - ``pause`` bench row ``lock_time`` at every corner and both
       amplitudes; ``envelope_start`` row ``envelope_start_lag``.
   * - F3
     - The pause reference need not be locked, and every pause run
       repeated the acquisition from another start.
     - serious
     - The pause run locks in the same run, from a discharged filter, and
       fails unless every 8-cycle window of the 64 reference cycles is
       within 0.5% of the carrier.
     - ``pause`` bench; tests ``test_reference_offset_rejects_unlocked_reference``,
       ``test_reference_offset_rejects_slow_acquisition`` and
       ``test_reference_offset_needs_64_cycles``.
   * - F4
     - The hold-budget items of R8 had no rows.
     - serious
     - Rows for the widest pulse before HOLD, the slicer delay shift down
       to 0.137 V peak, and the VCTRL leakage with the pump, filter and
       running VCO attached.
     - Rows ``pre_hold_pulse`` (``pause``), ``slicer_delay_shift_low``
       (``slicer``) and ``vctrl_leakage`` (``tune``, ff_hot).
   * - F5
     - The VCO had a stable stall point with the ramp at the threshold.
     - serious
     - Capacitive hysteresis from the reset drive onto VREF makes the
       balance point unstable while the operating point still converges.
     - ``vco_start`` bench rows ``vco_start_ramp`` (20 us supply ramp),
       ``vco_start_op`` (no .ic) and ``vco_start_time``.
   * - F6
     - The tune transient needed 7.33 MHz for a figure, and two samples
       were void.
     - minor
     - One transient, VCTRL stepping from the low end to the high end at
       1.1 us; two periods timed at each end, which fits any VCO above
       5 MHz at the low end and 8 MHz at the high end, and a low end
       slower than its window fails the run.
     - ``tune`` bench, row ``tuning_yield`` (40 samples at -20 and 85 C).
   * - F7
     - The PFD bench pushed current into the pump's IB, the divider output
       floated, the envelope release was off at a crossing and its
       shifter overshot VDD.
     - minor
     - Bench bias sinks to VSS, static master-slave divider, envelope
       threshold recentred on the bleed droop, hv cascodes on the shifter.
     - ``pfd`` bench rows; ``vco`` row ``vco_duty``; ``envelope_pause`` row
       ``envelope_lv_max``; ``make crossings`` runs the block benches and a
       0.6 V pause run at both crossings and both VDDH ends, and writes
       doc/crossings.md (outside CI; every row met on commit 7d749a1).
   * - F8
     - CI took 50 minutes against 30 (44.6 with the core extracted).
     - serious
     - Shorter pause run (one acquisition from the filter at 0.49 V, 30
       us), a 0.5 ns maximum step, a 12.5 us lock run, one
       short transient in the tune bench with one pump, a shorter
       vco_start run, the longest block runs ahead of the others, and
       the drawn blocks signed off beside the whole circuit (the lock and
       pause runs were later merged, F14). The attempts are recorded in
       the design failures.
     - CI wall time, 29.2 minutes for the ``.ci/run`` of commit 0007472,
       since replaced in the README by the figures of F14, where the
       10-minute budget of one whole-circuit run is also met.

Review of the corners and the drawn core
----------------------------------------

The landed design, with the pump and VCO drawn and extracted, was read as
netlists, benches, measurement code and sign-off configuration, and short
decks were run on its extracted VCO and on the slicer. The crossings of
F10 are run. The VCO window and the slicer are repaired, and the envelope
release at ss, 1.08 V, 85 C over mismatch is still off (F13).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - F9
     - The slicer start-up row could not fail. The bench took X's own
       mean just before the carrier as settled, so the figure stayed below
       the 2 us limit whatever X did.
     - serious
     - X and RAIL are judged within 10 mV of the full-supply operating
       point over a 6 us idle window, three times the limit. A node still
       unsettled when the carrier starts gives 6 us.
     - ``slicer`` bench row ``slicer_startup``; planted fault
       ``slicer_bias_resistor_long`` (bias resistor ten times longer) must
       fail it, and prints 5.49 us at tt.
   * - F10
     - The crossings run were not the ones the specification names, and the
       tuning row's worst case lies at one of them.
     - serious
     - ``make crossings`` runs fast and hot at low supply and each process
       against the other passive corner at both temperature ends, the tune
       bench with 40 samples at slow MOS with fast passives. The VCO's
       replica resistor R2 is now 1.06 times R1, so the replica current,
       which falls with temperature, offsets the rise of the input device's
       current near 0.30 V at 85 C. The floor is 0.75 uA and R1 0.9%
       shorter. The VCO is redrawn, DRC and LVS clean.
     - Tune bench, 40 samples, slow MOS with fast passives: 40 of 40 at -20
       and at 85 C, worst low end 10.41 and 10.49 MHz. CI tuning rows at
       ss_cold: worst high end 13.87 and 13.81 MHz. Kvco at ff, 1.08 V,
       85 C 19.67 MHz/V (vco bench), and the loop filter's hand analysis
       gives at least 49.9 deg at every corner and crossing.
       doc/crossings.md has every figure.
   * - F11
     - The slicer's delay-shift rows were judged without mismatch.
     - serious
     - The bias replica and the first stage are built from the same 3/2 um
       NMOS and 4/0.8 um PMOS units, with two PMOS units in the replica
       against one, and the replica reaches the input node through a T
       network (0.33 and 0.46 MOhm with 110 fF), so that the timing balance
       rests on a device ratio rather than on the passives, and the bias
       still follows a carrier falling into a pause.
     - ``slicer_delay`` bench rows ``slicer_delay_shift`` and
       ``slicer_delay_shift_low`` over 40 samples at tt, ss_cold and
       ff_hot in CI. doc/crossings.md gives the nominal shift at every
       crossing and one ff_hot pause draw that holds the worst of 40
       slicer samples.
   * - F12
     - Hold had no supply budget. The VCO threshold follows VDD, so a
       supply droop in a pause moves the held frequency.
     - serious
     - The ``vco`` bench prints the supply pushing at the 12 MHz control
       voltage at every corner (``pushing_pct_per_pct``).
     - ``vco`` bench figure ``pushing_pct_per_pct``, extracted VCO (-0.51
       to -0.74% per % in the clean-clone ``.ci/run`` of commit 696914f).
       Pause runs with VDD falling 1% through the pause in doc/crossings.md
       (sources of commit 3693134): hold 0.67% at tt and 0.72% at ff_hot.
   * - F13
     - Smaller faults: row R6 gave the first filter, the lv maximum was
       held to 1.32 V at every corner, and a pause with no missing
       reference edge gave a gate lead of many microseconds.
     - minor
     - R6 gives the landed filter. The lv maximum is also judged against
       the corner's own VDD. The gate-lead measurement raises when no
       reference edge goes missing inside the pause.
     - Row R6 above; ``envelope_pause`` row ``envelope_lv_above_vdd``;
       pytest case ``test_first_missing_edge_raises_when_none_is_missing``;
       envelope thresholds over 40 samples at ss, 1.08 V, 85 C in
       doc/crossings.md, where the release reaches 0.502 V with the drawn
       detector (open, ``crossing_envelope_release``).
   * - F14
     - CI did not fit a 2-core machine. A clean-clone ``.ci/run`` used 293
       CPU-minutes, two thirds of them in six 30 us pause runs and six
       12.5 us lock runs, and 35% of a pause run's time points sat at the
       0.5 ns maximum step.
     - serious
     - One whole-circuit run per corner and amplitude: the pause bench
       locks from a discharged filter and gives the lock, duty and power
       figures. The VCO's toggle flop is clocked from RST and RSTB, two
       fewer sequential edges in each VCO event. The whole-circuit runs use
       trapezoidal integration, and the tune transient is shorter.
       Integration settings that cut more points but moved the hold figure
       or slipped a cycle are recorded in the design failures and were not
       kept. The envelope's parallel units are merged into multi-finger
       devices, the PFD is built of pulsed registers (52 MOS devices
       instead of 88), the pause run ends once its figures are read, and
       the tune transient runs one period at each end in trapezoidal
       integration (design failures, Whole circuit, ninth attempt).
     - The clean-clone ``.ci/run`` of commit 696914f, with the figures in
       the README: 117.9 CPU-minutes and 15.9 minutes of wall time on 8
       cores, the six pause runs 6.4 to 8.1 minutes of one core each, and
       every row met with the three planted faults caught.

Review of the model, the datasheet and the repairs
--------------------------------------------------

The design with the model and datasheet built, and the slicer repaired
over mismatch, was read as netlists, benches, model, measurement code,
datasheet and pending list, and its clean-clone ``.ci/run`` was repeated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - F15
     - CI did not land on a 2-core machine. The loop filter fault reran the
       whole model bench, with its transistor runs, at three corners,
       although the stability row needs only block figures.
     - serious
     - A ``loop`` bench gives ``loop_stability`` from block decks alone:
       the pump current and VCO gain at the control voltage of 12 MHz (a
       slow control ramp), the filter, and the delay from a REF edge to
       the pump current. The model bench reads the same ramp and a short
       pfd deck in place of the vco and pfd benches.
     - ``loop`` bench at tt, ss_cold and ff_hot (53.6, 55.3 and 50.9 deg,
       run of commit 8dc8900, and 53.6, 55.3 and 50.9 deg in the
       clean-clone ``.ci/run`` of commit 696914f); the C2 fault gives 39.8
       to 42.7 deg. CI CPU and wall time in the README (F14).
   * - F16
     - The pause run said to hold the slicer's worst delay-shift sample
       held another draw. A sample's seed numbers differ between
       ``--seed`` runs and CI's samples, and the kit draws mismatch in the
       order of the expanded netlist, where the bias block came before the
       slicer.
     - serious
     - The slicer is the first instance of gavel_hold. At each CI corner
       ``make crossings`` takes CI's worst slicer_delay sample and runs
       the pause deck of CI's run at the worse amplitude with that
       sample's libraries and seed. signoff sim runs samples 1 to N and
       cannot run sample N alone, so these decks are spliced from CI's run
       folders and run by ngspice (``slicer_draw_pause`` on the pending
       list, a tool limit).
     - doc/crossings.md, section "Pause runs with CI's worst slicer draw":
       the three runs, with every slicer device's expanded parameters
       (``listing e``) equal in the whole circuit and in the slicer_delay
       bench. At tt and ss_cold they hold to 0.136% and 0.151% with every
       pause row met; at ff_hot the run stops on a collapsed step
       (``slicer_draw_ff_hot`` on the pending list). With the bias block
       first, 27 of the 37 expanded slicer devices drew other values
       (ss_cold, sample 29, the schematic slicer of commit 696914f).
   * - F17
     - VCO start-up from a slow ramp was not shown at slow MOS and 85 C,
       because the ramped instance shared its deck with the instance
       started from the operating point, which does not converge there.
     - minor
     - ``vco_start_ramp`` and ``vco_start_op`` are separate benches. The
       ramp deck's reference instance is switched on at full supply with
       every node at 0 V (``uic``), so it needs no operating point.
     - ``vco_start_ramp`` and ``vco_start_op`` rows at the CI corners, and
       both benches at every crossing in doc/crossings.md: the ramp start is
       met at every crossing, the operating-point start gives no figure at
       ss, 85 C and at ff, 1.08 V, 85 C (``crossing_vco_start``).
   * - F18
     - After a pause the output leaves the 1% band during relock, and no
       row or datasheet line said so (-0.86 to -2.22% in the review's run).
     - minor
     - The pause bench prints ``relock_error_pct``, the 8-cycle window
       furthest from the carrier after the pause, with its sign.
     - Datasheet section "Relock after a pause", from the pause runs of the
       sign-off; pytest cases ``test_largest_window_error_keeps_its_sign``
       and ``test_largest_window_error_needs_a_window``.
   * - F19
     - Stale and loose figures: the pending list, the README's lock at
       ff, 1.08 V, 85 C, row F12, the loop filter's hand analysis at the
       low-gain end with old pump currents, the model bench's hold
       reference taken without a lock check, the datasheet's hold plot
       referenced to the cycles before HOLD, and a crossing table that
       mixed nominal rows into a sampled column.
     - minor
     - Each corrected. The loop filter's comment gives the crossover at the
       high-gain end of each Kvco range with CI's pump currents (595 kHz at
       ff, 1.08 V, 85 C against 600 kHz). The model bench's hold reference
       fails when a window of the 64 cycles before the pause is off the
       carrier by more than 0.5%. The hold plot takes the 64 cycles before
       the pause, as the row does.
     - Row F12 above; ip/loop_filter.spice; pytest case
       ``test_hold_error_with_reference_off_the_carrier_fails``; datasheet
       hold plot; doc/crossings.md.
