.. ----------------------------------------------------------------------------
.. design_review.rst: review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=============================
sitka-charge design review
=============================

1 Findings
==========

The plan was reviewed before design by reviewers who saw only the
specification and the plan, and a second reading of the plan followed. Each
finding below was worked as a concrete case and fixed in the plan or the
circuit. The table gives the failing case, its severity, the fix and the
sign-off row or run that covers it. Rows marked pending are on
``signoff/pending`` until their bench or part exists. The figures in the table
are the review's hand calculations, except rows 10 and 13, which come from
schematic simulations of 2026-12-22 (range bench at tt, and DC sweeps of
RESET and unit leakage runs at tt, ff_hot and ss_cold).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A bench junction set for 1 nA at 27 C carries about 1.8 µA at 85 C and
       2 fA at -40 C, so the hot corners rail and the cold corners run
       without leakage.
     - high
     - The junction's instance temperature is fixed at 27 C (``dleak`` in
       ``benches/common.inc``).
     - Row leakage at every corner.
   * - 2
     - A ratio defined as low-range over high-range gain reads 0.1 for a
       good channel and 10 with the range driver swapped.
     - medium
     - ``ratio`` is gain_high over gain_low.
     - Rows ratio and ratio_mismatch, and the range-driver fault of ``signoff/sitka.toml``, caught by gain_high.
   * - 3
     - A PMOS discharge element cannot be biased at ss_cold, because its
       gate would need to sit near 0 V.
     - high
     - NMOS element with its body on VSS, VREF at 1.35 V.
     - Rows hold and recovery at every corner.
   * - 4
     - With an equal bootstrap divider the body effect leaves 87.2 % held
       after 2 µs on one sign.
     - high
     - Divider fraction (1 + η)/2, about 0.6 (0.50 pF over 0.40 pF).
     - Row hold, 10 % and 100 % of full scale, both signs, both leakage
       signs, both ranges.
   * - 5
     - A fixed replica current lets the time constant spread 1.8 times over
       the corners, so ff_cold holds 88.7 %.
     - high
     - Constant-conductance replica referenced to an rppd resistor.
     - Rows hold and recovery at every corner.
   * - 6
     - Without a reset the high range needs about 1 ms to start, and a
       settling figure taken against the output's own late value reports a
       moving output as settled.
     - high
     - RESET shorts the array, sets the element gates and bypasses the bias
       filters. The startup figure compares every node with an independent
       reference.
     - Row startup.
   * - 7
     - The nine idle elements add 466 to 509 e in the high range when they
       stay on with both ends at IN.
     - medium
     - In the high range the idle elements are turned off and X is tied to
       IN.
     - Row enc_high.
   * - 8
     - The noise table was mis-summed and the folding sinks under-counted.
     - medium
     - Corrected budget of 540 e. The stretch target needs degenerated
       sinks.
     - Rows enc_high and enc_high_stretch.
   * - 9
     - Headroom was taken at ±0.75 V, while a full-scale charge at the bcs
       cap corner with the leakage offset swings ±0.87 V.
     - medium
     - Headroom at ±0.87 V, VREF 1.35 V, output cascodes at 0.15 V
       saturation voltage.
     - Rows inl_high and inl_low at every corner.
   * - 10
     - LOWRANGE changed without RESET leaves the nine gates off or at their
       old level, so the low range discharges 10 pF through one element and
       leaves about half of full scale after 200 µs.
     - high
     - RESET is required for at least 100 µs after every LOWRANGE change
       (pin table of the README). Without it the residual 200 µs after a
       full-scale charge was 43 % (to the low range) and 91 % (to the high
       range) at tt, and with a 2 µs RESET still 2.6 % to the low range.
     - Own row range_change (bench range, a full-scale charge after a change
       in each direction) and row function, which changes range both ways.
   * - 11
     - Gain and ENC are required on the extracted layout, but the benches
       use the hand-written CSA. 70 fF of extra IN-to-OUT capacitance at the
       wcs corner gives about 0.846 mV/fC while the schematic shows 0.90.
     - high
     - A configuration that runs the gain and noise benches on the channel
       with the extracted CSA at every corner, against the same limits.
     - Every row of ``signoff/sitka.toml`` runs with the CSA extracted, and ``signoff/csa.toml`` holds its gain row (enc_high and gain_high at every corner).
   * - 12
     - An INL fit through ±25 to ±100 % only absorbs a gain that differs
       between the polarities. With +2 % and -2 % the fit passes at
       0.75 % while small charges are off by 1.2 %.
     - medium
     - The fit includes the zero point and ±5 % charges, and the largest
       residual is searched over all eleven points.
     - ``tests/test_inl.py`` (unequal polarity gains) and rows inl_high and
       inl_low.
   * - 13
     - With RESET low the element gate has no DC path that can hold it. The
       back-to-back pseudo-resistor passes well under 1 pA, less than the
       leakage of the off switch (0.1 pA at tt, 19 pA at ff_hot), so at DC
       the gate falls to about 0.3 V, unit 0's element turns off and OUT
       rails. In operation the gate holds its RESET level on its capacitors
       for milliseconds, but not indefinitely.
     - high
     - Each gate has a subthreshold restorer towards TRACK, which follows
       the bootstrap target (failures section 10). The inductors are gone
       from every bench.
     - Rows gate_error_op and gate_error_reset at every corner, and the
       RESET-low operating points of the loop, noise, tau, hold and
       recovery benches.

2 Review of the first cut
=========================

The first cut was reviewed with its measured cases (R1 to R15) and the plan's revisions were reviewed again (R16 to R19, then R20 to R23 for the replica servo and the drawn bootstrap fraction). The table gives each case, the change made and the row or record that covers it. Figures are from the schematic or the extracted CSA as stated in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - R1
     - No DC path for the element gates with RESET low; loop and noise benches held the RESET state with 1 GH inductors.
     - Restorer of tens of pA from TRACK to every gate, unit 0's always-on off switch removed; the inductors are gone, and the RESET-low op starts its gates from the corner's VGATE.
     - Rows gate_error_op, pm_high, pm_low, enc_high, tau_high, tau_low and the RESET-low starts of hold and recovery, on the channel's own operating point at every corner (operating-point hints of ``benches/nodeset.inc``, failures section 10).
   * - R2
     - 8 mV of gate offset moves tau by 4 %; events of one sign drag a fixed-target restorer.
     - The restorer aims at TRACK, which follows half of FOUT, so events and leakage offsets leave the gate alone.
     - Row gate_error_op; ``make event-rate`` and the README's operating table.
   * - R3
     - The replica charged ten gates too slowly for a short RESET.
     - Ten copies of the replica diode and its source switched in by a delayed RESET.
     - Rows range_change, function, hold and recovery with 60 us of RESET, and row startup, which also judges VGATE, the bias lines and unit 0's gate (failures section 15).
   * - R4
     - Benches held RESET longer than the pin table asked.
     - Every transient bench uses 60 us of RESET after its start and after each range change.
     - Benches gain, ratio, inl, hold, recovery, function, range.
   * - R5
     - Small-signal tau spreads 1.65 times over the corners.
     - No change to the replica reference. The tau bench prints the small-signal time constant in each range.
     - Rows tau_high and tau_low at every corner, tau_high_mismatch and tau_low_mismatch with 20 samples at tt; the window it leaves for hold is failures section 17.
   * - R6
     - The element's gate-channel capacitance costs about 1 % of hold.
     - Not changed.
     - Row hold.
   * - R7
     - Folding sinks dominated the noise.
     - Sinks 400u/2u (ng 40) with the NSINK diode scaled.
     - Row enc_high; doc/noise_table.rst.
   * - R8
     - Idle gates clamped to VSS load IN with the upper legs.
     - xshn widened. Floating idle gates were tried three times and withdrawn, failures section 11; the third attempt (a biased subthreshold NMOS per idle gate), drawn and extracted, gave 552.5 e at ss_hot but missed ratio and gate_error_reset and lost the operating point of 7 of 20 mismatch samples.
     - Row enc_high; pending idle_gate_float and enc_high_schematic.
   * - R9
     - Drawing adds capacitance at IN.
     - Metal 2 to 4 kept out from under the MIM plates; IN, side and FOUT guarded.
     - signoff/csa.toml; every row of signoff/sitka.toml runs on the extracted CSA.
   * - R10
     - Cascode and sink out of saturation at VREF - 0.87 V at 3.0 V.
     - 100u cascodes, W/L 200 sinks, retuned NCAS and PCAS, wide-swing buffer cascode bias.
     - Rows headroom_low and headroom_high on the schematic at every corner (``make headroom-schematic``); on the extracted CSA the bench cannot probe the renumbered devices (signoff/pending).
   * - R11
     - Gain not centred for extraction.
     - Unit MIM enlarged by 20 fF once the array was extracted (failures section 16); the extracted tt gain is 0.994 mV/fC.
     - Row gain_high in both configurations.
   * - R12
     - Function bench expected the bare MIM ratio.
     - It expects 0.5 pF x dV x the nominal gain.
     - Row function.
   * - R13
     - Measurement arithmetic and worst-case picks in .control code.
     - sitka.pulse and sitka.transient read the waveforms the decks write.
     - tests/test_pulse.py, tests/test_transient.py.
   * - R14
     - Crossings not run.
     - ``make crossings`` (benches/crossings.toml, outside CI).
     - doc/crossings.rst.
   * - R15
     - README figures named no run; buffer_loop loaded bias lines with ideal capacitors.
     - buffer_loop runs inside the whole channel; the README names the run of its table.
     - Row pm_buffer.
   * - R16
     - A restorer aimed at VGATE fights the bootstrap.
     - Target VGATE + 0.525 (FOUT - VREF) from one shared circuit in sitka_bias (0.5 before the drawn fraction was set, R23).
     - Row gate_error_op.
   * - R17
     - Idle gates floating from the replica level dump charge into IN.
     - Idle gates are held at VSS in the high range, in and after RESET.
     - Row range_change.
   * - R18
     - Power-up RESET ends before the replica settles.
     - Replica boost and 60 us of RESET.
     - Rows gate_error_reset and startup.
   * - R19
     - The boost turning off with the ties adds injection.
     - The boost turns off about 3 us after RESET through a delayed edge, after the CSA opens the ties.
     - Row gate_error_reset.
   * - R20
     - TRACK, the boost and the VRES bias stay on the old replica if a servo drives VGATE.
     - The servo drives r_pg, the line that the VGATE diode xr_a, the boost, the TRACK diodes and the VRES sink copy; the rppd beta multiplier and its start-up branch are removed (failures section 23). The boost now turns off 2.6 µs or more after the gate ties (xbd_c 3.2 pF).
     - Rows gate_error_op (-0.92 mV worst) and gate_error_reset (0.33 mV worst), pm_servo_reset (76.1 deg worst) and pm_servo_op (70.0 deg worst), startup (114.1 µs worst), in the CI run of b7bba9a at every corner.
   * - R21
     - A replica with one end at VREF keeps a term of the element's beta, so tau would still spread.
     - The replica spans VREF - V_R to VREF with its gate diode's source at the middle tap, so its mid-channel overdrive equals the element's at VREF (failures section 23).
     - Rows tau_high and tau_low (27.4 to 32.8 µs high, a spread of 1.20), tau_high_mismatch and tau_low_mismatch, hold (90.47 % at ff_cold) and recovery (0.28 %FS worst), CI run of b7bba9a; doc/crossings.rst.
   * - R22
     - A longer tau uses up the baseline budget.
     - Nominal tau stays at 30.1 µs at tt (30.4 µs before).
     - Rows baseline (30.4 mV worst) and baseline_mismatch (35.9 mV worst over 20 samples at tt), CI run of b7bba9a.
   * - R23
     - The restorer conducts during events of both signs, and a train settles the gates off their target.
     - The divider is resized and the gate routes shielded, so the drawn fraction is 0.516 to 0.529; TRACK's slope is set to 0.525 and VRES follows 0.68 to 0.71 (failures section 24). The restorer still carries up to 6.1 nA on a falling edge and 51 pA after a rising one, 0.97 fC an event at most (failures section 26.1, pending restorer_event_current). The event run lasts 25 ms, over three restorer time constants, at ff_cold and ss_cold with both signs.
     - Row fraction (0.516 worst); ``make restorer`` and ``make event-rate`` (README section 2, failures section 26).
