Design review
=============

The plan was reviewed before any design work by working concrete cases through it
by hand. A second reading of the plan added four cases, each of which we ran as the
shortest simulation that shows it. Readings of the first whole circuit and of the
closed loop added findings 10 to 35, and the rows after them are our own. The table keeps every case that held against the
plan, its severity, what we changed and the run that now covers it. Where that run
is not built yet, the row says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The search kept the trial bit while the state still attenuated too little,
       so it returned the largest code below the threshold (pi16 0.53 dB low where
       the nearest code was 0.23 dB off).
     - serious
     - Each Pi arm has its own trim copy. In Test arm a takes the trial code and
       arm b one code less, so the judged state lies half a step low and the
       search rounds to the nearest code.
     - ``tests/logic/tb_prephase_cal.sv`` (codes just either side of a half step),
       the ``trim16`` row, and the model's sweep across a code boundary (model not
       built yet).
   * - The Ref sample sat on a floating 25 to 50 fF island, freezing about 0.4 mV
       of kT/C and 1 to 4 mV of switch charge with nothing to cancel it.
     - serious
     - The tap is held on a cap_cmim of at least 1 pF through a complementary
       switch with dummies. Det stays live, and both reach the preamplifier
       through input capacitors clamped during Null. Superseded by finding 11
       below: the hold is 1.9 pF returned to rep and there are no input
       capacitors.
     - ``comparator_resolution`` through the full sequence with mismatch samples,
       and ``comparator_noise`` counting every sampled capacitor.
   * - One Null clock left 9 to 19% of the previous envelope in the null sample,
       so the first 16 dB decision after the 8 dB search kept its MSB whatever
       the bit.
     - serious
     - Null and Ref last four clocks each and the latch fires 15 ns into Test.
       The plan's three and two clocks assumed a 2 ns time constant at the tap; the
       built detector and divider give about 8 ns into the 1.2 pF hold, which
       needs four clocks for 0.7%. Null ends half a clock before Ref, so the
       comparator's null sample is taken before the Ref state reaches RFOUT.
       Superseded by findings 12 and 24 below: followers drive the divider and
       the latch fires 25 ns into a three-clock Test. Ref lasts three clocks
       since the CPU row below, so the hold tracks the Ref level for 25 ns, as
       det has 25 ns in Test.
     - ``calibrate`` (mode 0 contains the 8 to 16 dB handover) and
       ``detector_settling`` with the comparator attached.
   * - Detector shot noise and the gate-bias resistor were in no budget. A bit
       half a step from the threshold was misjudged one time in five.
     - serious
     - Decision-noise budget of 1.5% of E at the 16 dB comparison, E aimed at
       21 mV, gate bias held after Wake, and seeded noise sized from ``.noise``
       injected at det and tap in the long transients.
     - ``.noise`` of det and tap in the ``detector`` bench, and the ``trim16`` and
       ``calibrate`` runs with injected noise.
   * - The detector could not give 12 mV at ss_hot within a 40 fF load on RFOUT.
     - serious
     - E aimed at 21 mV at typical and sized at ss_hot and 1.08 V with about 90%
       coupling, and up to 0.25 pF on RFOUT counted in the output match.
     - ``detector_envelope`` at every corner, and ``sparam`` with the real
       detector on RFOUT.
   * - At the 8 dB search the detector left square law (local exponent 1.11 to
       1.26), setting the 8 dB bit 0.05 to 0.09 dB low.
     - serious
     - The 8 dB search runs its own input device, coupled 5 dB down from RFOUT,
       so both searches run the detector at the same level (first a range shunt
       on the gate, replaced as in the calibration row below).
     - ``detector`` bench (law exponent at both search levels) and ``calibrate``.
   * - The phase budget of 3 degrees a cell allowed 6.8 degrees of RMS phase
       error when the cells err alike.
     - serious
     - Every cell stays within 1.2 degrees across the band at every corner,
       which holds 3.9 degrees.
     - ``phase_error`` at every corner, and the per-cell phase that ``sparam``
       prints.
   * - Four small bits at 0.05 dB each summed to 0.2 dB, twice the share that the
       16 dB trim budget assumed.
     - serious
     - Each small bit within 0.025 dB at every corner and insensitive to switch
       resistance to first order. The 16 dB budget is 0.15 dB rounding, 0.15 dB
       preset code, 0.1 dB small bits and 0.1 dB detector, divider, comparator
       and noise.
     - Per-bit values and the summed small-bit error printed by ``sparam`` at
       every corner, ``trim16`` and ``calibration``.
   * - Envelope current through the divider also moves rep, so the tap took 0.902
       of a change of det instead of 0.891.
     - moderate
     - ``divider_ratio`` is the share of a change of det at the tap with detector
       and replica attached, and the tap is chosen to make it 0.891.
     - ``divider_ratio`` and its ten mismatch samples.

Cases of the second reading
---------------------------

Each case was run as the shortest simulation that shows it, on a copy of the project
where the plan differs from what we built.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the tap held on a capacitor to VSS, det follows VDD through its load while
       the held tap does not, so a supply dip between Ref and the latch reads as
       envelope. A 3 mV dip 5 ns into Test moved the comparator's input difference
       by 1091 uV at typical (``supply`` bench, hold returned to VSS on a copy).
     - serious
     - The hold capacitor returns to VDD, which brings the shift to 617 to 823 uV
       over the corners. det follows the dip only in part through its cascode and
       load, so the case stays open against the project's 100 uV row. Superseded
       by finding 15 below.
     - ``supply_dip`` row (``supply`` bench at every corner); ``trim16`` and
       ``calibrate`` carry a 3 mV dip in every Test step.
   * - With AC-coupled ports, switching charge moves the RF line slowly, and the held
       detector gate passes what is left at the latch to det. With 2 pF at each
       port the line peaks at 42 to 61 mV after the Test switch and det falls by
       150 to 290 mV at the latch, against 0.41 mV for half a trim step.
     - serious
     - None yet. Two series capacitors with 1 kOhm from their midpoint made it
       worse (a 4.6 ns high-pass passes a 3 ns disturbance), and no passive
       coupling fast enough to block it keeps the RF load. The long transients run
       with DC-coupled ports until the line's DC returns or the switching charge
       are changed. Superseded by finding 14 below.
     - ``line_kick`` row (``linekick`` bench at every corner), open in
       ``signoff/pending``.
   * - Without a device that tracks switch resistance in the bridge, the bypass and
       shunt switches both shrink bt2 and bt4 at the slow corner. With the bridge
       resistors as fixed resistors the four small bits summed 0.415 dB of error at
       ss_hot, 0.187 dB at ss_cold and 0.195 dB at ff_cold (``sparam`` on a copy).
     - serious
     - An always-on nMOS in series with the bridge resistor of bt2 and bt4, sized so
       the attenuation state's loss rises with switch resistance as the reference
       loss does. The summed error is 0.001 to 0.028 dB over the four corners.
     - ``small_bits`` row (``sparam`` at every corner).
   * - A registered attenuation output holds the last word once the calibration
       clock stops, so ATT changed after calibration never reaches the cells.
     - serious
     - Handled from the first cut: CLK may stop once BUSY is low, and ATT then drives
       att_q combinationally in every mode.
     - ``tests/logic/tb_prephase_cal.sv`` changes ATT with CLK stopped in modes 0, 1
       and 2; the logic bench around the model will repeat it (not built yet).

Review of the first whole circuit
---------------------------------

The first whole circuit met the RF rows and did not calibrate. Its netlists and run
logs were read against the plan, the calibration path was amended, and one more
reading of the amended plan added findings 20 to 24. The numbers are those of the
review. The rows after finding 24 are our own, found while closing the loop at typical.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10. The hold's pedestal was left to a dummy set at typical and one level, and
       the 16 dB search kept every trial at tt (code 7, 1.00 dB off).
     - serious
     - The hold opens in Null before the clamps release, and the clamps stay on
       until the hold tracks again, so the pedestal is stored with the offset and
       cancels against the one at the end of Ref.
     - ``comparator_resolution`` and its five samples, ``trim16``, ``calibration``.
   * - 11. The 0.2 pF input capacitors stored 205 to 252 uV of kT/C against the
       100 uV row.
     - serious
     - No input capacitors. The held tap and det drive the preamplifier's gates,
       and the offset is stored at its output.
     - ``comparator_noise`` with every sampling event counted.
   * - 12. The tap settled in 45 to 51 ns through a 20 kOhm string into the hold.
     - serious
     - pMOS followers inside the detector drive det and rep, and the divider
       between them is a few kOhm.
     - ``detector_settling`` with divider, hold and comparator attached.
   * - 13. The detector gave 7.5 mV at ss_hot against 12 mV.
     - serious
     - A pMOS source beside each load carries part of the bias, so the load
       resistor and E grow within the headroom, and the loads see only follower
       gates.
     - ``detector_envelope`` at every corner.
   * - 14. With 2 pF at each port the switching charge held the line off 0 V at
       the latch and det fell 150 to 290 mV.
     - serious
     - A shunt ind_q10 of 1.7 nH to VSS at RFIN and at RFOUT.
     - ``line_kick`` at every corner, and ``trim16`` and ``calibrate`` with 2 pF
       at each port.
   * - 15. The hold returned to VDD did not follow a supply dip as det did
       (617 to 823 uV).
     - serious
     - The hold returns to rep. The replica is a scaled copy of the detector with
       its own pMOS source, and both cascodes take a bias that does not move with
       VDD, so det and rep move alike.
     - ``supply_dip`` at every corner, and the 3 mV dip in every Test step of
       ``trim16`` and ``calibrate``.
   * - 16. Clamp and dummy edges came from RC delays, and fixing one corner broke
       another.
     - moderate
     - Every edge of hold, clamps and latch comes from a clock edge through the
       logic. Since finding 26 the hold, the clamps and the latch each change on
       edges of their own, with no delay stages in the comparator.
     - ``comparator_resolution`` at every corner, and the edge-order checks of
       ``tests/logic/tb_prephase_cal.sv``.
   * - 17. The long transients ran at reltol 2e-3.
     - serious
     - One decision of the calibrate transient is rerun at reltol 1e-4 and half the
       step against CI's 2e-3 and 2.5 ps. The block benches that drive the detector
       from a behavioural source run at 1e-5 (see the last rows).
     - ``make accuracy``, recorded with the calibrate results in the README.
   * - 18. The comparator's bench drove it from ideal sources and passed while the
       top failed.
     - moderate
     - The bench drives the comparator from the real detector, followers and
       divider with the RF stepped through the null, Ref and Test levels.
     - ``comparator_resolution``.
   * - 19. Four samples of detector noise came to about 0.54 mV against 0.7 mV for
       half a step.
     - serious
     - See finding 20.
     - ``detector`` bench's decision noise, and the seeded noise of ``trim16`` and
       ``calibrate``.
   * - 20. At an inversion coefficient of 0.05 one decision carried 5 to 6.6% of E
       of noise against 1.5%.
     - serious
     - The detector runs near an inversion coefficient of 0.2 with a pMOS source
       beside the load, the replica's load has a cap_cmim to VDD, only the tap is
       held, and bands of about 4 to 6 ns sit on the held tap and the
       preamplifier.
     - ``detector`` bench's ``decision_noise_pct`` at every corner, ``trim16`` with
       seeded noise.
   * - 21. Four hold samples used up the comparator's noise row.
     - serious
     - det stays live and only the tap is held, two samples on 1.9 pF. The
       preamplifier's own noise is counted at the null release and at the latch.
     - ``comparator_noise``.
   * - 22. The share was set against det while the hold compared against rep.
     - moderate
     - The divider's share is the change of (tap - rep) over the change of
       (det - rep), the bare resistor ratio of 0.891.
     - ``divider_ratio`` and its ten samples.
   * - 23. The long transients needed two to four times the planned CPU.
     - moderate
     - Not met yet. The 2.5 ps cap is what the accuracy rerun allows, and a trim16
       run took 35 minutes of CPU at tt and calibrate 67 minutes on a loaded
       machine. The CPU budget stands in the pending list.
     - The CPU time of each bench, printed by CI.
   * - 24. A two-clock Test could not be sampled cleanly, and 50 uV on the line is
       0.8 mV at det.
     - moderate
     - Test lasts three clocks, the latch fires 25 ns into it, and the line must
       be within 5 uV of 0 V at the latch.
     - ``tests/logic/tb_prephase_cal.sv`` (edge spacing), ``line_kick`` and its
       ``line_offset_uv``.
   * - 25. The 8 dB search's held gate followed VDD about twelve times harder
       than the replica's gate: its Wake switch and dummy were half the main
       gate's while the gate is a twentieth of it. A 3 mV dip moved the
       comparator's input by 600 to 837 uV with range high.
     - serious
     - The switches on gate_b are scaled to that gate's capacitance as M11 is to
       rgate (M7B and the parking switches 0.15 um).
       The supply bench and the comparator bench run both searches.
     - ``supply_dip`` in both searches at every corner, ``comparator_resolution``
       in both searches, ``calibrate``.
   * - 26. The clamps' release and the hold's re-tracking shared one clock edge,
       ordered by nine inverters in the comparator.
     - moderate
     - The hold opens at the falling edge 1.5 clocks before Ref, ``nulling`` falls
       at the falling edge half a clock before Ref and the hold tracks again at
       the rising edge that starts Ref. The delay chain is gone.
     - ``tests/logic/tb_prephase_cal.sv`` (order and spacing of every hold,
       nulling and latch edge in modes 0 and 1, no two ordered controls on one
       edge), ``comparator_resolution``.
   * - 27. A preamplifier gain of about 24 left the StrongARM's offset at about
       140 uV sigma at the input, so one sample in five failing was expected.
     - serious
     - Stage 1 alone carries the null input and stores it at its output. Stages 2
       and 3 follow the first storage pair, and a second clamped pair at the
       StrongARM stores their offsets. The bench reads the StrongARM's offset
       from both ramp directions and adds it with its sign.
     - ``comparator_resolution_mismatch``, and the bench's ``preamp_gain``.
   * - 28. The decision-noise figure did not describe the circuit as built.
     - moderate
     - The detector bench counts (held - rep) and (rep - det) each as one node read
       twice, 40 and 60 ns apart, through its own band, and divides by E at each
       search's own Ref level at the corner, found from the chain's loss in the
       Ref state.
     - ``detector`` bench's ``decision_noise16_pct`` and ``decision_noise8_pct``.
   * - 29. The first decision after each Wake carried the front end's recovery
       (about 110 to 160 uV at the comparator's input).
     - moderate
     - The detector bench prints the first decision's offset against the later
       two. At four clocks it was 108 to 156 uV, at five 44 to 52 uV at ss_hot
       and ss_cold, so the first Null of each search lasts six clocks.
     - ``detector`` bench's ``first_offset16_uv`` and ``first_offset8_uv``,
       ``trim16``, ``calibrate``.
   * - 30. Devices without function set half of CI's time.
     - moderate
     - The SR latch and the hold's delay chain are gone and the divider has 18
       units. See finding 35 for what that bought.
     - The CPU report that CI prints, with the device count.
   * - 31. A gain of 50 ahead of the storage capacitors leaves its linear range.
     - serious
     - Storage after stage 1, whose gain is a few, and the rest of the gain after
       it. The gain is read as the slope at the stored operating point with the
       largest null input, systematic plus three sigma.
     - The comparator bench's ``preamp_gain`` at every corner,
       ``comparator_resolution``.
   * - 32. The SR latch's input inverters loaded the StrongARM's outputs alike,
       and a cmp driver on one output alone would not.
     - serious
     - One inverter on each StrongARM output, the unused one with the same load
       as cmp. The benches read cmp at the edge where the logic reads it, and
       supply_dip is read at the StrongARM's inputs.
     - ``comparator_resolution``, ``supply_dip``.
   * - 33. Decision noise stayed over its limit at ss_hot, because rep's noise
       was independent in all four samples.
     - moderate
     - Not fixed. A filtered drive for rep's follower, 200 kOhm into 1.5 pF to VDD
       bypassed in Wake, broke the supply row: det follows only 61 to 77% of a
       VDD step within 20 ns, while the filtered node followed it fully (a 3 mV
       dip moved rep by 2739 uV against det's 1893 uV at tt). The held tap's
       band stays under 3.7 ns. The budget stands in ``signoff/pending``.
     - ``detector`` bench's decision noise, ``divider`` bench's
       ``held_band_ns``.
   * - 34. With the switches scaled, M3B's own gate-drain overlap, a fifth of its
       gate, still coupled 222 to 268 uV of a 3 mV dip.
     - serious
     - gate_b is about doubled, to 0.4 pF, by an 82 fF cap to VSS and a 185 fF
       coupling cap, so the overlap is a tenth of it and its RF swing stays about
       5 dB under the main gate's. The held pMOS bias cap C5 grew to 0.65 pF and
       the cascode feeds M41 and M42 to 10/2 um, so casc no longer moves with
       VDD. A longer cascode left saturation, and a stacked one had no headroom.
     - ``supply_dip`` at range high at every corner, ``sparam`` for the port load.
   * - 35. The named CPU levers were worth a tenth of each step, not the half that
       is missing.
     - moderate
     - Third attempt at the CPU budget: the whole circuit went from 218 to
       189 transistors and from 154 to 118 rppd. What is left stands in
       ``signoff/pending`` as ``cpu-budget``.
     - The CPU report that CI prints, and ``make slice``.
   * - The comparator's bias branch ran at about 3 uA into about 1.2 pF of tail
       gates, so after cal_en rose its tails were still settling at the first
       latch and the held tap drifted about 2 mV between the hold's opening and
       the latch. Every trim16 run's first decision came out 0 and the full
       calibration ended two codes low in both searches (run L).
     - serious
     - The bias branch carries about 13 uA through a diode 4.5 times wider, so the
       tails settle within the first Wake. The comparator bench still holds cal_en
       high from its operating point and cannot show this case.
     - ``trim16`` and ``calibrate``, which raise cal_en at the start of Wake.
   * - The held detector gate carries milliamperes of 20 GHz displacement current,
       and the Newton residual that reltol allows can be pumped into it as charge.
       Driven from a behavioural source, the detector's envelope moved 19 mV in
       110 ns at reltol 2e-3, 336 uV at 1e-4 and 8 uV at 1e-5.
     - serious (simulation)
     - The detector, divider and comparator benches run at reltol 1e-5. In the whole
       circuit, where the chain drives the gate, 2e-3 and 1e-5 gave the same det and
       held tap within 3 uV on the circuit of run C, and on the circuit of runs F
       to H the first decision of calibrate read within 40 uV from 2e-3 to 1e-5 at
       a 2.5 ps cap, so the long transients keep 2e-3. On commit 411a653 (run I's
       circuit) ``make accuracy`` reads 34.6 uV between CI's settings and half the
       step at 1e-4.
     - ``make accuracy``, and the ceiling checks recorded in the detector and
       divider decks.
   * - The long transients miss their CPU budget (trim16 33 to 38 minutes a run and
       calibrate 61 in run E, 23 to 27 and 43 in run G, 24.5 to 30.9 and 59 in run H,
       24.0 to 26.3 and 49.1 in run I, against 20 and 45, and 285 to 360
       core-minutes in all against about 200), and a 5 ps cap, which takes about
       two thirds of the CPU, moved the first decision of calibrate by 501 uV at
       reltol 2e-3 and did not converge in reltol.
     - moderate (simulation)
     - Partly. The cap stays at 2.5 ps, where the same decision reads within
       40 uV from reltol 2e-3 to 1e-5. Device models take 85% of each step, so
       the transistor count was cut from 270 to 218: the logic drops ``nulling``
       at the edge where the hold closes, which removes the comparator's clamp
       latch and nulling delay, and each trim bit has one inverter from an
       active-low arm code. Ref lasts three clocks, reset 10 ns, and the
       transients stop half a clock after BUSY falls (360 ns a trim16 run
       against 415). KLU saved 3% of a slice and warned of a singular matrix,
       so the default solver stays. Run I took 307 core-minutes and 56 minutes
       of ``.ci/run``, run K on the same circuit 339.5 and about 62; the per-run figures still exceed the budget, and a trim16
       run took 16.2 to 25.9 minutes from one hour to another on this machine.
     - The CPU report that CI prints, ``make accuracy``, and the ``cpu-budget``
       row in ``signoff/pending``.
   * - With any XSPICE device present, ngspice drops trtol to 1, and at a tight
       reltol the whole circuit then took 0.3 ps steps with a third rejected.
     - moderate (simulation)
     - ``set xtrtol=1000`` in the configuration's ngspice init, so the 2.5 ps cap
       sets the step.
     - The CPU time of each bench, printed by CI, and ``make accuracy``.
   * - At 0 dBm the through states rectify and the chain builds a DC along its
       series path. Returned through both port inductors it put -0.54 mV on RFOUT
       in the Ref state of the 16 dB search and almost none in Test and Null, and
       the held detector gate passed it on as a fifth of the envelope, so Test read
       more envelope than Ref and the search kept its trials.
     - serious
     - A 5 pF cap_cmim in series between L7 and RFOUT opens the DC loop, and RFOUT
       stays within 28 uV of its null-state DC in every state of the search.
     - ``trim16`` and ``calibrate``, and ``sparam`` for the block's cost.
   * - The full calibration at tt set both bits two codes low in CI's run (0.52 dB
       off). The 8 dB search's first decision after Wake decided 0 where 1 is
       right, and the 16 dB search followed the 8 dB bit's error.
     - serious
     - The range shunt on the held gate took 56 mS and 0.54 pF from RFOUT, so the
       port voltage in the 8 dB search followed the chain's output impedance in
       each state and the 8 dB step read 0.81 dB where the port in use gives 0.53
       dB. The shunt is gone: the 8 dB search has its own input device, M3B,
       coupled 5 dB down through 108 fF; ``range`` steers the cascodes and parks
       the idle gate, and both couplings hang on RFOUT in every state. An AC run
       of the analog top reads the 8 dB step 0.002 dB and the 16 dB step 0.019 dB
       under the port in use. This departs from the plan's range switch, which
       cannot attenuate the gate 8 dB behind a 4.4 pF coupling cap without
       loading the port.
     - ``calibration`` and ``calibrate``'s decisions; ``detector`` (envelope and
       law exponent at the 8 dB level).
   * - Two 0.3 um nMOS Wake switches left gate_b 120 mV short at ss_cold, so
       the 8 dB search decided blind (0.888 dB).
     - serious
     - A pMOS beside each switch, M6B at 0.6 um.
     - ``calibration_ss_cold``, ``detector`` bench from power-down
       (``wake_bias8_mv``).
