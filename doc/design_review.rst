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
     - Rows ratio and ratio_mismatch. The range-driver fault is pending.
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
     - Pending (``extracted_gain_enc``) until the CSA core is drawn.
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
     - Open. A current-limited pseudo-resistor biased from the NSINK line,
       with a guarded off switch, held the gate within 8 mV of VGATE in unit
       runs at every corner with a restoring time constant of 1.7 to 8.5 ms.
       It has not been run on the channel benches yet.
     - Pending (``element_gate_dc``). The transient benches start from a
       RESET pulse and run for under 0.7 ms. The loop and noise benches
       hold the RESET state at DC with 1 GH inductors across the reset
       switches, which are open circuits in the band.
