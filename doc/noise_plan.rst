.. ----------------------------------------------------------------------------
.. noise_plan.rst: high-range noise budget by device group
.. ----------------------------------------------------------------------------

==================================
sitka-charge high-range noise plan
==================================

1 Budget
========

The high-range ENC is the output noise from 10 kHz to 1 MHz divided by the
high-range gain, and it is largest at ss_hot. The stretch row asks for at
most 500 e with the CSA extracted, so the schematic, with its estimated wire
loads, is planned to at most 470 e at ss_hot. The series-noise groups scale
with the total capacitance at IN, and before this plan the nine idle upper
bootstrap legs and their gate shields hung on IN in the high range. Moving
them to their own node, which the range switches tie to VREF in the high
range, is the largest single step. The element and the electrode leakage are
fixed by the discharge window and the electrode.

The table below gives each group at ss_hot on the schematic before the plan
(``make noise-table`` at 3ba907a), its target, the change that reaches it and
its power, and the figure measured on the schematic at ss_hot with the legs
moved and the new buffer (``make noise-table`` at commit f78aed7,
doc/noise_table.rst). The targets
sum to 467 e in quadrature.

.. list-table::
   :header-rows: 1

   * - Group
     - Before (e)
     - Target (e)
     - Change
     - Power (mW at tt)
     - Measured (e)
   * - Input pair
     - 371
     - 200
     - Upper legs off IN, 4.5 pF less at IN
     - 0
     - 216
   * - Folding sinks
     - 381
     - 200
     - Upper legs off IN
     - 0
     - 220
   * - PMOS mirror
     - 197
     - 110
     - Upper legs off IN
     - 0
     - 115
   * - Buffer
     - 178
     - 85
     - Pairs at 60 µA near weak inversion, bottom mirror at L = 2 µm
     - 0.13
     - 82
   * - Bias lines
     - 121
     - 90
     - Upper legs off IN
     - 0
     - 89
   * - VREF source
     - 105
     - 60
     - Upper legs off IN
     - 0
     - 56
   * - Bootstrap and gate devices
     - 168
     - 10
     - Idle legs hang from VREF, not IN
     - 0
     - 5
   * - Range and reset switches
     - 114
     - 15
     - The high-range switch no longer drives the idle legs
     - 0
     - 13
   * - Cascodes, tail, injector, sources
     - 48
     - 45
     - None
     - 0
     - 44
   * - Unit-0 element
     - 275
     - 275
     - Fixed by the discharge window
     - 0
     - 273
   * - Electrode leakage
     - 171
     - 171
     - Fixed by the electrode
     - 0
     - 170
   * - Total
     - 717
     - 467
     -
     - 0.13
     - 475

2 Status
========

The measured total is 475 e on the schematic, 5 e over the plan, because the
input pair and the folding sinks stay 16 e and 20 e over their targets. The
step that was planned for them, twice the tail current (about 1 mW) with
longer sinks at the same saturation voltage and a larger compensation MIM,
was not built, so the amplifier core is sized as before. The extracted CSA
adds less than the schematic's wire estimates, and the stretch row is read
on the extracted CSA in the sign-off run named in the README. The channel's
power is 3.20 mW at tt.
