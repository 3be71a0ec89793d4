.. ----------------------------------------------------------------------------
.. failures.rst: design failures with their causes and fixes
.. ----------------------------------------------------------------------------

=============================
sitka-charge design failures
=============================

Each failure met while building the channel is kept here with its cause and
its fix, or the reason it is still open. Every figure comes from the schematic,
simulated on 2026-12-22 with ``signoff sim`` on the bench and corner named
beside it, or from the sign-off run of the README's results table.

1 Element gate has no DC level with RESET low
==============================================

With RESET low, every operating-point run ended with OUT at a rail. A DC
sweep of RESET from VDD to 0 showed the cause: once the gate switches open,
unit 0's gate falls from the replica level to about 0.3 V, the element turns
off and IN loses its DC path. The back-to-back PMOS pseudo-resistor passes
well under 1 pA, which is less than the leakage of the off switch on the
gate node (0.1 pA at tt, 19 pA at ff_hot). In operation the gate holds its
RESET level on its capacitors for milliseconds, so the transient benches are
valid, but the level is not held indefinitely.

A first DC sweep with a 1 Gohm bench resistor on the gate suggested 60 pA of
leakage. That figure was the sweep's residual error on a high-impedance node
and vanished with ``abstol=1e-15``, so DC results on such nodes are checked
with a tight abstol.

Status: closed. Each gate now has a restorer towards TRACK, a level that
follows the bootstrap (section 10), and the gate error at the RESET-low
operating point is an own row (gate_error_op).

2 No operating point from zero with KLU
=======================================

KLU runs the transient benches about 15 times faster than the default
sparse solver (the function bench took 19 s against 280 s at tt), but from
all-zero node voltages its operating point failed at ff_cold. The benches now
include ``benches/nodeset.inc``, operating-point hints for the bias, CSA and
buffer nodes rounded from an ff_cold solution and tied to VDD where the node
follows it. With RESET high at t = 0 the operating point converges at every
corner, in some corners through ngspice's transient fallback, which the
RESET pulse that follows makes harmless.

3 Baseline still moving when the charge arrives
===============================================

The first gain and recovery decks put the charge 7 µs after RESET. When
RESET opens, the 1 nA leakage has to build its offset of about 30 mV across
unit 0's element with the 30 µs time constant, so the baseline was still
moving by about 0.8 mV/µs. That drift would have appeared as about 3 % of
full scale in the recovery residual and 2 % in the held share of a 10 %
charge. The charges now arrive at 100 µs (150 µs in the recovery bench),
after more than three time constants.

4 Replica start-up
==================

The self-biased replica of the discharge element has a second stable state
at a very low current, in which VGATE stays far below its level. A start-up
branch now pulls r_x up from a small BP-derived current and releases it once
a copy of the replica device sees VGATE near its level. Its pull-down on r_pg
returns to VREF, so it has no drive in operation. The startup bench holds the
replica nodes to their operating point at every corner.

5 Replica current into VREF
===========================

The replica's key device has its source at VREF, so the channel draws 0.3 to
0.5 µA from VREF, while the plan's pin table asks for no DC current. Through
the bench's 100 ohm it moves VREF by under 50 µV. The pin table in the README
states the current.

6 Range ratio below 9.9
=======================

The range ratio is 9.80 to 9.83 at every corner and under mismatch, inside
the 9.7 to 10.3 row but outside the 9.9 to 10.1 stretch row. Unit 0 carries
about 2 % more parasitic feedback capacitance than the other units, mostly
from the range switches that sit across IN and FOUT in the high range.
Status: stretch row printed as missed. Smaller range switches or a matching
dummy on units 1 to 9 would close it.

7 Idle gate switches loading VGATE during RESET
===============================================

The first corner run missed recovery at ss_hot (2.41 % of full scale,
high range, negative charge) and hold at ff_cold (89.83 %). At ss_hot the
discharge time constant was 55 µs instead of about 37 µs. During RESET each
idle unit's gate sits at VSS, so its rx node is at VSS too and its open
switch xsr2 (1 µm by 0.4 µm) leaks from VGATE to ground. At 85 C the nine
switches pulled the replica output 50 mV low. Unit 0's gate was sampled at
that level when RESET fell, and VGATE then recovered over about 100 µs while
the gate kept the low value, so the element ran about 20 % high in
resistance.

Attempt 1: xsr2 became 0.5 µm by 2 µm, which removes the short-channel
leakage and keeps the gate's RESET settling well under 2 µs. VGATE then
holds its level through RESET, and recovery at ss_hot fell to 0.59 %. Hold
at ff_cold stayed at 89.81 %.

Attempt 2: the replica's rppd resistor was lengthened by 5 % (176.6 µm to
185.4 µm) to raise the element resistance. Hold at ff_cold rose only to
89.92 %, while recovery at ss_hot broke down to 17.7 %, because the lower
gate overdrive leaves too little element current at full scale when VDD is
3.0 V. Reverted.

Attempt 3: the element was lengthened from 22 to 23 devices at the same
overdrive. Hold at ff_cold reached 90.40 %, but recovery failed at ss_cold
(10.4 %) and ss_hot (19.4 %) for the same reason. Reverted.

Status: attempt 1 is kept. Recovery was then met at every corner (worst
0.64 % at ss_hot, with the 300 µs RESET that the recovery bench held then,
section 9), and hold at ff_cold stays 0.17 % short at 89.83 %. The window
between the fast corner's hold and the slow corners' full-scale discharge is
narrower than the plan assumed, because the element's current at full
scale, not its small-signal resistance, sets the recovery at 3.0 V.
Widening it needs more gate headroom at the slow corners or a lower element
nonlinearity, not a change of the nominal resistance. Section 17 has the
attempts made on the repaired discharge path.

8 Replica too slow for the low range at power-up
================================================

The startup bench never settles in the low range. In the low range, RESET
connects all ten unit gates to VGATE, about 12 pF on top of the replica's own
5 pF hold capacitor, and they start from 0 V. The replica charges them with
well under 1 µA, so VGATE is still about 60 mV low at tt when RESET falls
20 µs after the supply ramp, and the gates keep that level. The high range
settles in 50 to 97 µs at tt, ss_cold, ff_cold and ff_hot. At ss_hot the
unit-0 gate then drifts with the switch leakage (section 1).

Status: closed. During RESET the replica runs with ten boost copies of
its diode and source, RESET lasts at least 60 µs after the ramp, and the
startup row is met in both ranges at every corner (section 15).

9 RESET too short after a change to the low range
=================================================

A change of LOWRANGE without RESET leaves the nine switched gates off, or at
their old level. A full-scale charge then left 43 % of full scale after
200 µs on a change to the low range and 91 % on a change to the high range
(range bench at tt, RESET pulse removed). With a 2 µs RESET the change to the
low range still left 2.6 %. RESET connects the nine gates, which sat at VSS
in the high range, to VGATE, and the replica needs tens of microseconds to
charge them, so they were sampled low. The pin table then asked for at least
100 µs of RESET after every range change (60 µs since the replica boost of
section 8), and the range bench and its own
row range_change hold a full-scale charge after a change in each direction
to the recovery limit. Every transient bench now holds RESET for the pin
table's 60 µs at its start.

10 RESET-low operating point does not converge at every corner
==============================================================

Each element gate now has a DC path: a subthreshold PMOS restorer of a few
tens of pA from TRACK, a level that the bias cell makes as VGATE plus half of
the FOUT excursion (copies of the replica diode from VREF and from FOUT and
an rppd-free rhigh divider). With RESET low, ngspice's plain ``op`` still
failed at three to four of the five corners and fell back to its transient
operating point, which ends far from DC (OUT near 2.3 V, IN near 0.6 V). A DC
sweep of RESET from VDD to 0 reached the healthy point at tt (gate within
0.5 mV of its target, OUT 31 mV above VREF), so the point exists and Newton
only needs a start near it. Tried, in scratch decks at the five corners:
a tighter and a looser abstol, ``itl1=1000`` with more gmin steps, node hints
on the element's inner nodes, a strong restorer (VRES forced low) and an op
after a converged RESET-high op. None converged at every corner.

Cause, found later: ngspice's first Newton step linearises every device at
its initial junction voltages, and a node without a hint then lands far off;
the next device evaluation overflowed and every node went to NaN on the first
iteration, so gmin and source stepping had nothing to work from. It was not
the restorer: with the transient fallback switched off (``optran 1 0 0 0 0
0``), the RESET-high point failed in the same way at tt, ss_cold and ss_hot.
Removing hints one by one from a complete set showed that a single missing
node (the boost delay node ``rdl`` at ss_hot) was enough, and which node
mattered changed from corner to corner.

Fix: ``benches/nodeset.inc`` now hints every node of the channel outside the
CSA and every net of the CSA's own level (97 nodes; the units' inner nodes
have generated names in the extracted netlist, and a hint on a missing name
stops ngspice). It is written by ``make nodeset``
(``python3 -m sitka.nodeset``) from the RESET-high, low-range point at
ss_cold, with nodes within 0.9 V of VDD relative to ``{vdd}`` and the logic
and idle-unit nodes as expressions of ``ns_reset`` and ``ns_low``, which each
bench sets to the state of its first operating point. Plain Newton then found
all four states (RESET high or low, either range) at all five corners, on the
schematic and on the extracted CSA (opdump bench, 20 of 20). The gate hint
taken from a RESET-high ``op`` is gone from every bench. Since then the loop
bench meets both phase margins at every corner (89.8 and 75.7 deg worst), the
tau bench runs in 17 s instead of timing out, and the gate error at the
RESET-low point is within 0.8 mV at every corner (``signoff sim`` of loop,
tau and gate on the extracted CSA). With KLU, the transient benches'
solver, one point still needed more than ngspice's 100 Newton steps (RESET
low, high range, leakage into IN, at ss_hot), so ``itl1=300`` joined the
simulator options; with it all 40 starts of the hold bench (eight states at
five corners) converge by Newton.

11 Idle gates floating through gigaohms left the high range without a DC point
==============================================================================

Holding the nine idle gates of the high range through a weak diode (or a
17 pA sink) so that their upper bootstrap legs float, as planned against the
noise gain, left 18 weakly defined nodes (the idle gates and their switch
nodes). The high-range operating point then failed even with the old DC
holds in the loop bench. The idle gates are held hard at VSS again (xoff,
1 µm by 2 µm), and a small NMOS (xrx) holds each idle unit's switch node, so
no node of the array floats. The noise bench gives 567 e at tt on the
schematic this way, against 503 e with floating idle gates.

Two further attempts were made on the schematic at commit 2ea669a. Both
switch xoff only while RESET is high in the high range (a NOR of rstb and lr
in the array, with its series PMOS ordered rstb next to the output, because
the other order left the ss_hot point needing gmin stepping), and both cut an
idle unit's restorer at its source (a PMOS from TRACK and a small NMOS
holding the cut node), so the restorer's tens of pA no longer reach an idle
gate.

- Attempt 2 leaves the idle gate on the off current of a wide xoff (20 µm by
  0.45 µm, returned to lr) with a half-size dummy against its channel charge.
  It meets every bench run at tt, but at ff_cold the noise bench has no
  operating point (gmin and source stepping fail, the idle gate lands at
  0.90 V). xsr1's leakage with its gate at VDD is not thermally activated,
  while xoff's off current collapses at -40 C, so the gate has no DC level
  near VSS there.
- Attempt 3 adds a subthreshold NMOS (0.3 µm by 10 µm) from each idle gate
  to VSS, biased from one copy of the restorer into four copies of itself, so
  it sinks about a quarter of a restorer's current (5.6 to 17.7 pA over the
  corners, an estimated 2 to 5 GΩ). The operating point converges by Newton
  at all five corners, and the idle gates sit between 0 and 26 mV.

The figures of attempt 3 against the schematic as built are listed below,
each from ``signoff sim signoff/sitka.toml BENCH --schematic --samples 0`` at
the corner named.

=================================  =======  ========  =========
Row                                Corner   As built  Attempt 3
=================================  =======  ========  =========
enc_high (e)                       tt       557.9     487.9
enc_high (e)                       ss_hot   673.3     570.7
enc_high (e)                       ff_cold  449.7     405.4
pm_high (deg)                      ss_cold  91.6      87.0
tau_high (µs)                      ss_cold  36.58     36.50
gate_error_reset, high range (mV)  tt       0.732     0.781
range_change (%FS)                 tt       0.198     0.199
startup (µs)                       tt       100.9     88.6
hold (%)                           tt       92.32     92.33
recovery (%FS)                     tt       0.165     0.179
=================================  =======  ========  =========

Attempt 3 meets every row that was run and brings the schematic's ENC at
ss_hot under the 650 e it was to leave for drawing. No bench was run at
ff_hot (only its operating point by hand), nor the benches not listed or the
mismatch samples. It is not in the product, because it adds three devices and
a gate line to every unit tile and seven devices to the array, so the drawn
CSA, its LVS and the whole sign-off must be redone with it. Its devices are
listed below, with unit 0 tying OFF, CLAMP and FLOAT to VSS.

::

    * sitka_csa_unit, new ports CLAMP FLOAT
    xrr    gate VRES  rs    VDD sg13_hv_pmos w=0.3u l=10u ng=1
    xrs    rs   OFF   TRACK VDD sg13_hv_pmos w=0.3u l=1u  ng=1
    xrh    rs   OFF   VSS   VSS sg13_hv_nmos w=0.3u l=2u  ng=1
    xoff   gate CLAMP VSS   VSS sg13_hv_nmos w=1u   l=2u  ng=1
    xpr    gate FLOAT VSS   VSS sg13_hv_nmos w=0.3u l=10u ng=1

    * sitka_csa, clamp = NOR(rstb, lr) and the pseudo-resistor bias
    xkn1   clamp rstb  VSS   VSS sg13_hv_nmos w=1u   l=0.45u ng=1
    xkn2   clamp lr    VSS   VSS sg13_hv_nmos w=1u   l=0.45u ng=1
    xkp1   kp    lr    VDD   VDD sg13_hv_pmos w=4u   l=0.4u  ng=1
    xkp2   clamp rstb  kp    VDD sg13_hv_pmos w=4u   l=0.4u  ng=1
    xfp    float VRES  TRACK VDD sg13_hv_pmos w=0.3u l=10u  ng=1
    xfd    float float VSS   VSS sg13_hv_nmos w=1.2u l=10u  ng=4
    xfl    float lr    VSS   VSS sg13_hv_nmos w=0.3u l=2u   ng=1

Attempt 3 was then drawn. In a first drawing, as built on the schematic, the
RESET-high, low-range point at ss_hot had no Newton, gmin or source-stepping
solution with the CSA extracted (``signoff run signoff/sitka.toml`` of the
working tree before commit b062042, stopped before its end). Two nodes had
no usable start. The NOR's stack node sat between two PMOS that are off or at
zero gate drive in the low range, so its level came from leakage (0.25 to
0.97 V over the corners), and each unit's cut restorer source had a
generated name in the extracted netlist, so it could not be hinted. In
commit b062042 the clamp is a transmission gate passing rst in the high
range, and the nine restorers share one source line switched at the array
level, with hints for both. All four states then converged by Newton at the
five corners (``signoff sim benches/extra.toml opdump --at ns_reset=0,1 --at
ns_low=0,1``), and b062042 ran through ``bash .ci/run`` in a clean clone,
which was stopped in the tau mismatch samples.

The figures of the drawn attempt 3 are listed below against the CSA as
built, both with the CSA extracted. The as-built figures are those of the
``bash .ci/run`` sign-off of d4c107d.

====================================  ==================  ======================
Row                                   As built            Attempt 3
====================================  ==================  ======================
enc_high (e)                          534 tt, 645 ss_hot  472.5 tt, 552.5 ss_hot
gain_high at tt (mV/fC)               0.994               0.987
ratio, worst corner                   9.770 (ff_hot)      9.690 (ff_hot), miss
gate_error_reset, worst (mV)          -0.85 (ff_hot)      -2.80 (ss_hot), miss
hold, worst (%)                       88.08 (ff_cold)     88.38 (ff_cold), miss
recovery, worst (%FS)                 0.91 (ss_cold)      0.90 (ss_cold)
====================================  ==================  ======================

The low-range gain stayed at 0.1014 mV/fC at tt, so the gain was lost in the
high range alone. The switch row had grown by the new devices placed ahead of
the range switches, which lengthens the side and FOUT rails side by side, and
side sits at IN in the high range only. That is the likely cause, but it was
not checked. The gate error 100 µs after RESET missed in the high range at
both ss corners (-2.52 mV at ss_cold), and its cause was not looked into.
The worst finding is the RESET-low, high-range operating point under
mismatch. Seven of the 20 tau samples (1, 3, 9, 10, 11, 14 and 19) needed
gmin stepping, and in samples 3 and 14 gmin and source stepping both failed
and ngspice fell back to its transient operating point. A hint on the sink
bias node and a tighter abstol did not give sample 3 a Newton solution. The
nine floating gates and their bias node each hang on a few pA, so a mismatch
sample likely shifts the balance of those currents enough to lose Newton.

Status: attempt 3 is not in the product, and the CSA is drawn with the idle
gates held at VSS. ``idle_gate_float`` and ``enc_high_schematic`` stay on
``signoff/pending`` after three recorded attempts. The best ENC figures are
those of the drawn attempt 3 above.

12 Replica boost edge stops the time step
=========================================

The RESET-only replica boost first turned off from a slow RC ramp into one
inverter, and several transients stopped with a time step too small about
2 µs after RESET fell. The ramp now drives a long-channel inverter and two
more stages, and the boost copies are switched at their gates, so no node
floats when the boost is off. The transient benches also keep
``.option trtol=1``.

13 Unit nets had no name in the extracted netlist
=================================================

Units 1 to 9 are interchangeable, so LVS matched them only as a set and
their gate nets came out with generated names. The benches' gate hints then
stopped ngspice with a ``.nodeset`` syntax error on the extracted CSA. The
gate is now a port of each unit (nets gate0 to gate9 at the CSA level), and
the layout labels each gate net with that name, so the hints reach the same
nets on the schematic and on the extracted layout.

14 Rails beside IN and FOUT in the drawn array
==============================================

The first extraction showed 44 fF between IN and FOUT and later 49 fF
between side and FOUT, from rails running side by side 0.6 µm apart. It
lowered the high-range gain at tt to 0.97 mV/fC. IN, side and FOUT now have
guard tracks, and IN to FOUT is 4 fF.

15 Start-up transient stopped at its first step
===============================================

The rebuilt startup deck first started its transient with ``uic`` from 0 V
on every node, with the channel's supply ramping while the bench's VREF,
IBIAS and leakage sources were already at their levels. At ss_cold, ss_hot,
ff_cold and ff_hot the low-range run stopped at 1 ns with a time step too
small (on the input leakage junction), because IN was kicked by sources
that had no supply behind them. Setting those sources' nodes by ``.ic`` and
running without ``.ic`` failed in the same way. A plain operating point with
only the channel's supply at 0 V did not help either: the 10 µA of IBIAS
pushed its pin to 14.8 V in the unpowered mirror.

Fix: the startup bench ramps the supply, VREF, VCAL, IBIAS and the logic
inputs together from 0 in 10 µs, as the front end's own supply and
references would, and the transient starts from a plain ``op`` with every
source at 0 V (parameter ``up``). The reference point is a plain ``op`` at
the same corner with every source at its level and RESET low. The bench now
also judges VGATE, the bias lines and unit 0's gate within 1 % of their
levels. KLU gives the same settling time as the sparse solver at tt (115.9
against 116.1 µs) in a quarter of the time, so the deck uses it. The row is
met at every corner (103.4 to 124.1 µs in the ``bash .ci/run`` sign-off of
8dfe7c9, extracted CSA, ss_cold and ss_hot the slowest, OUT in the high range
the last to settle).

16 Test-pulse steps too large in the low range
==============================================

The function row missed at ss_cold (5.39 %, limit 5 %) and sat at 3.4 to
4.4 % at the other corners, always in the low range and always with a step
larger than 0.5 pF × ΔV × 0.1 mV/fC. The high-range steps were 0.6 to 2.2 %
large. Both follow from a unit that is about 0.965 pF on the extracted CSA
instead of 1.00 pF: the unit MIM had been trimmed to 0.95 pF for 50 fF of
estimated parasitics, and the drawn array adds less. The low range sees ten
such units, the high range one plus about 20 fF of the idle units' switch
capacitance, so the low range is the further off, and the ratio stays near
9.8.

Fix: the unit MIM grew from 25.1 µm to 25.35 µm square (0.949 to 0.968 pF),
in the schematic and the layout script. The function error fell to 1.8 %
at tt, 3.4 % at ss_cold and 1.4 % at ff_hot, the high-range gain at tt from
1.013 to 0.994 mV/fC, and the range ratio stayed at 9.80 to 9.81 (20 samples
at tt), all on the extracted CSA. The larger unit lengthens the discharge
time constant by 2 %, which took recovery at ss_cold to 1.00 %FS, so the
replica's rppd was shortened by 2 % at the same time (section 17,
attempt 3).

17 Hold at ff_cold on the repaired discharge path
=================================================

With the DC gate path, the boosted replica and the pin table's RESET, hold
misses at ff_cold only, on the full-scale positive charge in the high range
(OUT falling). The small charges hold 91.5 to 92.3 % there. Every figure
below is from the extracted CSA (``signoff sim`` of hold and recovery).

Start: hold 87.87 % at ff_cold, recovery 0.96 %FS at ss_cold (sign-off run
before this note, every other corner met).

Attempt 1: unit MIM enlarged by 20 fF (section 16). Hold at ff_cold 88.22 %,
recovery 1.00 %FS at ss_cold and 0.86 %FS at ss_hot. Only these three
corner runs were made, because recovery lost its margin.

Attempt 2: attempt 1 with the lower bootstrap leg xc2 cut from 0.40 to
0.30 pF, so the gate follows more of the side node's swing. Hold 92.24,
92.89, 93.59, 89.32 and 91.31 % (tt, ss_cold, ss_hot, ff_cold, ff_hot),
recovery 0.26, 1.30, 0.99, 0.27 and 0.17 %FS. The stronger bootstrap slows
the falling edge but also lets TRACK (half of FOUT) and the gate part
during an event, so the restorer works against the rising edge at 3.0 V.
Reverted.

Attempt 3: attempt 1 with the replica's rppd 2 % shorter (176.6 to
173.1 µm), which brings the time constant back to its earlier value. Hold
92.14, 92.96, 94.12, 88.15 and 90.86 % (tt, ss_cold, ss_hot, ff_cold,
ff_hot), recovery 0.33, 0.91, 0.77, 0.38 and 0.24 %FS (``bash .ci/run``
sign-off of 8dfe7c9, extracted CSA, with the 2 µs step limit of section 21).
Kept.

Status: hold stays on ``signoff/pending`` with 88.15 %. The full-scale
discharge current of the element, not its small-signal resistance, uses up
the window: at ff_cold and 3.6 V the falling edge of a full-scale charge
discharges 1.5 times faster than a small one, and at ss_cold and 3.0 V the
rising edge is limited by the gate's headroom below VDD. A change of the
nominal resistance or of the bootstrap fraction trades one row for the
other. Closing both needs a less nonlinear element (longer stack with more
gate headroom, which 3.0 V does not leave) or a gate fraction that TRACK
follows too.

18 Gate error 100 µs after RESET at ff_cold
===========================================

Unit 0's gate is 2.08 mV from its target 100 µs after RESET falls at ff_cold
in the low range (gate bench, extracted CSA, sign-off run of the README),
against 2 mV. The low range reads 1.5 to 2.1 mV at every corner and the
high range 0.55 to 0.85 mV, while the RESET-low operating point is within
0.8 mV everywhere. The gate is about 2 mV high right after the ties open,
which fits the channel charge of the PMOS tie xsr1 as it turns off. The
restorer's time constant is milliseconds, so the offset is still there at
100 µs. In the high range the output baseline moves by about 30 mV after
RESET (3.8 mV in the low range), and the gate follows it with a bootstrap
fraction a little under the target's 0.5, which takes about 1 mV off the
figure there.

Every figure below is from the extracted CSA. The gate error comes from
``signoff sim signoff/sitka.toml gate --corner tt,ff_cold,ss_cold`` and
``--corner ss_hot,ff_hot``.

Start: the sign-off run of the README gives the gate error in the table
below, with the low range over 2 mV at ff_cold only.

Attempt 1: each unit gets a dummy PMOS xsd of 0.5 µm by 0.4 µm (half of
xsr1's area), with source and drain on the unit's gate and its own gate on
rst, in the schematic and in layout/sitka_csa.py. When RSTB rises, rst falls
one inverter later, and the dummy's channel takes back the charge that xsr1
leaves on the gate. The unit gains a port RST, and the unit rows one rst
rail, which runs between the lrb and rstb rails and not beside a gate rail
(0.30 fF from gate0 to rst, against 0.45 fF to rstb). The array grows by
3 µm in height. LVS, DRC and the whole csa configuration pass
(``signoff run signoff/csa.toml``).

The gate error 100 µs after RESET is listed below in mV, before and with the
dummy.

=========  ===========  ==========  ===============  ==============
Corner     High, start  Low, start  High, attempt 1  Low, attempt 1
=========  ===========  ==========  ===============  ==============
tt         0.750        1.816       -0.675           0.376
ss_cold    0.755        1.776       -0.603           0.416
ss_hot     0.610        1.582       -0.677           0.291
ff_cold    0.945        2.081       -0.677           0.431
ff_hot     0.637        1.713       -0.854           0.190
=========  ===========  ==========  ===============  ==============

The dummy takes 1.4 to 1.7 mV off both ranges, which centres the low range
near zero and leaves the high range below zero by the bootstrap term of
section 18. The RESET-low operating point stays within -0.69 to 0.01 mV.

The side rows were run with ``signoff sim signoff/sitka.toml startup hold
recovery --corner ff_cold`` and ``--corner ss_cold``, and with
``signoff sim signoff/sitka.toml gain tau --corner tt``. Their figures are
given below, before and with the dummy.

====================================  ============  =========
Row and corner                        Start         Attempt 1
====================================  ============  =========
startup at ff_cold                    104.9 µs      103.4 µs
startup at ss_cold                    127.3 µs      123.9 µs
hold at ff_cold                       88.06 %       88.08 %
hold at ss_cold                       92.93 %       93.01 %
recovery at ff_cold                   0.35 %FS      0.38 %FS
recovery at ss_cold                   0.91 %FS      0.91 %FS
gain_high at tt                       0.9943 mV/fC  0.9944 mV/fC
tau_high, tau_low at tt               30.43, 29.10  30.44, 29.10 µs
tau_high_mismatch at tt               29.2 to 32.5  29.3 to 32.1 µs
tau_low_mismatch at tt                28.0 to 30.9  28.1 to 30.8 µs
baseline_mismatch at tt               -3.2 to 35.6  0.4 to 35.4 mV
====================================  ============  =========

Hold at ff_cold does not move, so it stays a miss of section 17. The
mismatch draws are not the same samples as before, because every unit now
has one more device. All 20 samples converge. Kept.

Status: met at every corner, worst -0.85 mV at ff_hot in the high range.
Attempts with a smaller xsr1 or a slower RSTB edge were not needed.

19 Tau and baseline mismatch sample without an operating point
==============================================================

In an earlier sign-off run the RESET-low, high-range operating point of
mismatch sample 16 of the tau bench had no Newton solution (``itl1=1000``,
``pivrel`` and KLU tried), so the three mismatch rows of tau and baseline
were unmeasured. With the changes of sections 16 and 17 all 20 samples
converge (tau 29.2 to 32.5 µs high range, 28.0 to 30.9 µs low range,
baseline -3.2 to 35.6 mV, ``signoff sim ... tau --corner tt``, extracted
CSA), samples 5 and 11 only after ngspice's gmin stepping in the high
range. Those two samples are fragile: when the ratio bench was tried from the
RESET-low operating point with KLU, their high-range point came out with OUT
at 2.25 V, and the post script refused it. The ratio bench therefore keeps
its RESET start. The cause of the earlier failure was not found, so the rows
are the guard.

The RESET-low start was tried once more for the ratio bench, to save its 60
µs of RESET and 200 µs of settling in each of its 100 transients (``signoff
sim signoff/sitka.toml ratio --corner tt`` with the circuits of commit
7cffe91, extracted CSA). At the five corners the ratio came out between
9.774 and 9.810, as from the RESET start. Two of the 20 samples again had no
usable point. In sample 1 OUT sat at 2.26 V in the high range, and the post
script refused it (the run's summary named only that sample), so the ratio
bench keeps its RESET start.

20 Midway share of the wire-plane model
=======================================

The grain-crossing replay takes the charge induced on a sensing wire from a
two-dimensional weighting potential: one plane of sixteen 0.2 mm wires at
20 mm pitch between grounded sheets 40 mm away (``sitka.grain``). For a grain
midway between two wires it gives 21.6 % of the charge on each of them,
against the 30 % of the finite-element simulation in Trajectory Sensor and
Readout Electronics of a Cosmic Dust Telescope, 2.2.2. The geometries tried
are listed below, each computed with ``sitka.grain.WirePlane`` at commit
2ea669a (model figures).

===========================================  ==============  ============
Geometry                                     Sheet distance  Midway share
===========================================  ==============  ============
16 wires of 0.2 mm at 20 mm pitch (nominal)  40 mm           21.6 %
16 wires of 0.2 mm at 20 mm pitch            80 mm           24.2 %
16 wires of 0.2 mm at 20 mm pitch            10 m            25.8 %
31 wires of 0.2 mm at 10 mm pitch            40 mm           26.4 %
31 wires of 0.2 mm at 10 mm pitch            10 m            27.7 %
16 wires of 1 mm at 20 mm pitch              40 mm           32.0 %
===========================================  ==============  ============

No geometry of the stated wires reaches 30 %, even with the sheets removed.
The side frame and the crossed wires of the neighbouring planes, which the
model leaves out, would lower the share further. Only a wire several times
thicker than the stated 0.2 mm gives 30 %, so the simulated figure is likely
that of a coarsely meshed wire. The geometry was not fitted to the figure.

Status: the test ``test_midway_share_near_the_simulated_figure`` stays in as
a listed miss (``grain_midway_share`` on ``signoff/pending``). The replay
uses the model's own shares, so its charges are sized by the share at each
crossing point and the recovered-charge error does not depend on it.

21 Sign-off over 30 minutes on 8 cores
======================================

``bash .ci/run`` in a clean clone of d4c107d, with nothing else running,
took 2319 s: 1981 s for the channel's rows and 311 s for its planted faults,
the CSA's configuration running beside them. The channel's 17 benches at five
corners and their 60 mismatch samples add up to about 14400 s of
single-thread ngspice time (file times of each run folder), so 8 cores need
at least 1800 s for the rows alone. Hold and recovery take about 430 s and
400 s a corner, the 25 ratio runs about 90 s each, and two tau mismatch
samples (1 and 17) about 390 s each because their RESET-low point needs
gmin stepping twice, once for the op and again for the AC analysis. Those
two start late in the run and end it.

The model's independent block decks now run side by side. A ``signoff sim
signoff/sitka.toml model --corner tt`` call then took 134 s, extraction
included, where the bench alone had taken about 205 s at tt in the run of
a600483.

Most of a transient bench's cost sits in the RESET start. Of the 615 to 730
time points of a ratio run, about 365 fall within 5 µs of RESET's fall,
mostly at steps under 1 ns, where RESET's edge and, 2.7 µs later, the
replica boost's turn-off switch (ratio deck at tt, extracted CSA). The 200
µs of settling before the charge took about 220 points at the 1 µs step
limit. Three changes were tried.

- The long transients (hold, recovery, ratio, gain, range, startup and
  function) now take steps of up to 2 µs where they took 0.5 or 1 µs. In
  one RESET start and one RESET-low start of the recovery bench at tt the
  points fell from 1393 to 749 and from 534 to 225. The held share moved by
  0.04 % and the residual by 0.002 %FS (the first drawing of section 11's
  attempt 3, extracted). Over the whole sign-off the README's figures moved
  by at most one unit in their last digit, except the held share at ff_cold
  (88.15 % against 88.08 %) and the worst test-pulse error (3.34 % against
  3.37 %).
- A looser ``trtol`` cuts the kick's points. The first ratio run at tt took
  615, 522 and 481 points at trtol 1, 2 and 3, and at trtol 4 it stopped
  with a time step too small after RESET fell. With so little margin,
  trtol stays at 1.
- Starting the ratio bench from the RESET-low point would save the kick and
  the settling in all its 100 transients, but two mismatch samples then had
  no usable point (section 19).

The sign-off starts the benches in the order of their rows, so the locked
rows' benches come first and the configuration's own rows follow. The tau
rows now lead the configuration's rows, so the tau samples that need gmin
stepping start before the gate, range and headroom benches.

``bash .ci/run`` in a clean clone of 7cffe91, with nothing else running, was
green but took 2904 s: 2373 s for the channel's rows and 486 s for its
faults. The rows' run folders add up to about 18500 s of ngspice time, where
the d4c107d run had about 14400 s, and the 25 ratio runs took about 120 s
each against about 90 s although their steps are now longer, so the machine
ran slower than on that day and the two wall times do not compare. Hold
(about 570 s a corner, 16 RESET starts of about 26 s each), ratio (2970 s
over its 25 runs) and recovery (1700 s) remain the largest. The CI time
stays over the 30 minutes. Cutting it further needs fewer RESET starts, for
example hold and recovery read from one set of transients. Each figure is
named after the bench that prints it, and the locked rows read hold.held_pct
and recovery.residual_pct, so the two benches cannot be merged.

22 Fault builds removing each other's PCell files
=================================================

In the clean-clone CI run of b46e9b0 the build of the unit-MIM fault stopped
in the kit's PCell library with ``/tmp/via_stack_code_pre.py`` not found.
The library writes each preprocessed PCell module under a fixed name in the
temporary folder and removes it after loading, and the three fault builds
run ``make layout`` side by side, so one build removed the file that another
was loading. Every KLayout run of the Makefile now gets its own temporary
folder under build/tmp.

23 Time constant from the bench current
=======================================

The rppd beta multiplier set the replica's conductance by an rppd resistor,
so the discharge time constant followed rppd times the MIM and spread 1.55
times over the corners (24.1 to 37.5 µs in the high range, tau bench,
extracted CSA, sign-off run of the README), with hold short at ff_cold. The
multiplier and its start-up branch are replaced by a servo that drives
r_pg, the line that VGATE's diode xr_a, the RESET boost, the TRACK diodes and
the VRES sink already copy.

The servo holds a replica of 20 element devices in parallel (440 element
conductances) at a tenth of IBIAS, from a stack of ten BN units, with V_R
across it. V_R is 0.0496 of VREF from an rppd divider, 67 mV. The replica
spans VREF - V_R to VREF, and its gate comes from its own copy of xr_a at
xr_a's current density with its source at the divider's middle tap, so its
mid-channel overdrive equals the element's at VREF and the body effect's
linear term cancels. An NMOS-input error amplifier of 0.5 µA compares the
replica's lower end with the VREF - V_R tap and drives r_pg, whose PMOS gates
(7 to 11 pF) set the dominant pole. VGATE is outside the loop. The element's
conductance is then IBIAS / (4400 V_R), so the time constant follows the MIM,
VREF and the bench current only. sitka_bias brings the amplifier output SOUT
and r_pg out as pins, joined in sitka_core, so that benches/servo_loop.sp
can break the loop with Tian's probe.

Every figure below ran on branch wt-bias with ``signoff sim
signoff/sitka.toml``, the CSA extracted and the other cells from their
schematics.

Attempt 1: the servo as above with V_R at 0.0483 of VREF (xs_r3 with 37
bends). The operating point with the old hints did not converge by Newton
at 3.6 V. The hints of VGATE, TRACK, the gates and the replica's own gate
were written relative to VDD, because they sit within 0.9 V of it at 3.0 V,
so at 3.6 V they started 0.6 V high and the error amplifier saturated.
``python3 -m sitka.nodeset`` now writes those nodes as plain levels, and
the tau bench converged by Newton at the five corners. The time constant was
3 % shorter than before at tt (29.5 against 30.4 µs). Kept, with V_R raised.

Attempt 2: V_R raised to 0.0496 of VREF (xs_r3 with 36 bends). The tau bench
gives the time constants below in µs, before (sign-off run of the README,
tt only and the range over the corners) and with each attempt.

==========  ===========  ===========  ===========
Corner      Before       Attempt 1    Attempt 2
            high / low   high / low   high / low
==========  ===========  ===========  ===========
tt          30.4 / 29.1  29.5 / 28.3  30.4 / 29.0
ss_cold                  32.2 / 30.8  33.1 / 31.6
ss_hot                   32.0 / 30.8  32.9 / 31.6
ff_cold                  26.9 / 25.6  27.7 / 26.3
ff_hot                   26.8 / 25.7  27.6 / 26.4
Spread      1.55         1.20         1.20
==========  ===========  ===========  ===========

The servo's phase margins and unity-gain frequencies from the servo_loop
bench (attempt 2) are listed below. The DC loop gain is 50 to 54 dB, and the
servo leaves the replica's lower end within 51 µV of its tap (0.08 % of
V_R).

==========  ===================  ===================
Corner      RESET high           RESET low
==========  ===================  ===================
tt          80.4 deg, 47 kHz     75.9 deg, 67 kHz
ss_cold     77.5 deg, 64 kHz     71.8 deg, 91 kHz
ss_hot      83.2 deg, 32 kHz     79.9 deg, 47 kHz
ff_cold     76.1 deg, 69 kHz     70.0 deg, 98 kHz
ff_hot      82.3 deg, 36 kHz     78.6 deg, 52 kHz
==========  ===================  ===================

The other rows of attempt 2 are given below, before and with the servo.

=====================================  ===============  ==================
Row and corner                         Before           Attempt 2
=====================================  ===============  ==================
startup at ss_hot                      124.1 µs         112.5 µs
startup at ss_cold                     123.9 µs         113.5 µs
gate_error_op at tt, ff_hot            -0.28, -0.69 mV  -0.27, -0.82 mV
gate_error_reset at tt, ff_hot         -0.68, -0.85 mV  -0.78, -1.09 mV
range_change at tt, ss_hot             0.17, 0.38 %FS   0.10, 0.15 %FS
baseline, worst corner                 34.0 mV          30.4 mV (tt)
tau_high_mismatch at tt                29.3 to 32.1 µs  29.6 to 32.2 µs
tau_low_mismatch at tt                 28.1 to 30.8 µs  28.4 to 30.6 µs
baseline_mismatch at tt                0.4 to 35.4 mV   -0.3 to 36.0 mV
recovery at ss_cold                    0.91 %FS         0.55 %FS
hold at ff_cold                        88.15 %          89.09 %
=====================================  ===============  ==================

All 20 mismatch samples (``--samples 20``) converge by Newton.

In the startup bench the bias, replica and gate nodes settle within 1 % at
17.5 to 21.0 µs after the supply ramp, so the servo starts with RESET still
high. With r_pg at VDD the replica carries no current, its lower end falls
and the amplifier pulls r_pg down, so the servo has no stable state without
current. The startup transient's first point, with every source at 0 V, is
found by dynamic gmin stepping at ss_cold and ss_hot, while the reference
operating point converges by Newton. The channel draws 1.02 µA from VREF
with RESET low and returns 0.70 µA into it with RESET high, when the boost
diodes add their current (opdump bench of benches/extra.toml, tt, high
range).

Attempt 3: the RESET order. A copy of the gate bench's deck, run by hand at
tt, ff_hot and ff_cold in the low range, measured the time from the CSA's
RSTB edge, which opens the gate ties, to the boost's turn-off. With the 2 pF
delay capacitor the boost turned off only 1.59 µs after the ties at ff_hot,
with the servo and with the beta multiplier alike, because the rhigh and
MIM of the delay both sit at their low corner there. xbd_c grows to 3.2 pF.
The boost then turns off 4.36 µs (tt), 2.57 µs (ff_hot) and 3.58 µs
(ff_cold, the ff_hot deck at -40 C) after the ties. The gate rows at tt and
ff_hot do not move (within 1 µV), startup gives 112.7 µs at ss_hot and
113.6 µs at ss_cold, and range_change 0.10 %FS at tt and 0.15 %FS at ss_hot.
Kept.

The tau, servo_loop, hold and recovery benches and the mismatch samples ran
before attempt 3, which changes only the boost's turn-off delay, and were not
run again.

Status: the tau, baseline, gate, startup and range rows are met at the
corners run, and the boost turns off at least 2 µs after the ties at the
corners run. Hold at ff_cold rises by 0.9 % but stays on
``signoff/pending``.

24 Bootstrap fraction as drawn
==============================

Each unit's element gate follows the side node through the divider xc1 and
xc2, loaded by the element's own gate-channel capacitance and by the drawn
gate route. In the first drawing every gate net had rails running to a
Metal4 trunk at the left edge of the array, about 99 fF to VSS for gate0,
with 28 fF to the rail of gate1 beside it. The fraction, the magnitude of
gate0 over FOUT at 100 kHz, was then 0.453 extracted and 0.507 on the
schematic at tt (fraction bench, high range), against the 0.52 to 0.53 that balances the two signs of
a full-scale charge. TRACK, the restorer's target, followed the side node
with a slope of 0.51 and VRES with 0.39 extracted.

The fix has four parts.

- The layout treats each gate as a net of its own unit. Its two rails join
  over the element, so the route stays inside the unit's tile, and a Metal1
  plate on the unit's side node (FOUT for unit 0, X for units 1 to 9) lies
  under both rails. The gate rail sits beside the side rail in the top
  channel and nearest the band in the bottom one, so the plate's column to
  the side rail crosses no TRACK or VRES rail.
- The upper leg xc1 grows from 18.1 to 19.5 µm (0.49 to 0.57 pF). The lower
  leg stays at 0.40 pF.
- TRACK's rhigh legs go from 98 and 70 µm to 95.8 and 72.2 µm, so TRACK
  follows with the gate's slope. The gate, tau, loop, noise and fraction
  benches take the restorer's target as VGATE + 0.525 (FOUT - VREF).
- VRES follows with 0.70 (xr_cu 0.95 pF, xr_cl 0.15 pF), for the reason
  given with the restorer's current below.

The extracted capacitances of the nets involved are listed below, in fF,
from ``signoff extract signoff/csa.toml sitka_csa``.

=======================  =====  =====
Pair                     Start  Fix
=======================  =====  =====
gate0 to VSS             99.3   34.0
gate0 to FOUT            2.4    7.0
gate0 to gate1           28.4   0.0
X (side) to VSS          162.3  244.0
X to FOUT                5.2    5.3
X to VRES                1.1    2.7
X to TRACK               1.7    2.0
IN to FOUT               4.1    4.7
=======================  =====  =====

Most of the 34 fF left on gate0 is the element's own poly and the bottom
plate of xc1. The plates of units 1 to 9 add 82 fF from X to VSS, which is
input capacitance in the high range.

The fraction bench (benches/fraction.sp) prints the figures below from the
RESET-low operating point. They come from ``signoff sim signoff/sitka.toml
fraction`` on this branch, extracted CSA. The fraction row (0.50 to 0.56)
holds at every corner. On the schematic the fraction is 0.534 at ff_cold and
0.542 at ss_cold and VRES 0.75, because the drawn gate routes and VRES rails
are missing there.

==========  ===========  ===========  ===========  ===========
Corner      Fraction     Low range    TRACK        VRES
==========  ===========  ===========  ===========  ===========
tt          0.523        0.527        0.524        0.692
ss_cold     0.527        0.532        0.522        0.703
ss_hot      0.528        0.532        0.529        0.703
ff_cold     0.518        0.523        0.519        0.678
ff_hot      0.519        0.522        0.526        0.677
==========  ===========  ===========  ===========  ===========

The low-range column is gate0's fraction. Gate1's differs from it by less
than 0.0002. TRACK is read at 1 kHz, where its megohm divider has settled,
and VRES at 100 kHz.

24.1 Restorer current during an event
-------------------------------------

The current of unit 0's restorer was read at ff_cold and ss_cold in the high
range for a full-scale charge of each sign from the RESET-low point, with a
0 V source in series with the restorer in a copy of the fraction deck's
netlist (extracted CSA) under build/. The sensed current holds the
displacement current of the restorer's junctions, up to 9.4 nA on the 100 ns
edge, so the channel current was also read by applying the transient's gate,
TRACK and VRES levels to one restorer in a DC sweep. The rest current at the
RESET-low point is 0.45 pA at ff_cold and 0.47 pA at ss_cold, and the VRES
diode carries 26 and 22 pA. The table gives the largest channel current
after the edge (10.5 to 110 µs) and the charge that the restorer leaves on
the gate (about 1.3 pF) over the event. A positive charge lifts the gate.

==========================  ==================  ==================  ==================
Case                        VRES 0.62           VRES 0.66           VRES 0.70
==========================  ==================  ==================  ==================
ff_cold, OUT falling        2.6 pA, 0.29 fC     4.8 pA, 0.44 fC     8.5 pA, 0.61 fC
ff_cold, OUT rising         136 pA, 1.95 fC     49 pA, 1.04 fC      24 pA, 0.67 fC
ss_cold, OUT falling        1.9 pA, 0.35 fC     3.1 pA, 0.49 fC     5.0 pA, 0.65 fC
ss_cold, OUT rising         -176 pA, -1.43 fC   -74 pA, -0.64 fC    -42 pA, -0.37 fC
==========================  ==================  ==================  ==================

The restorer is a subthreshold PMOS with its well at VDD, so its current
follows its source (TRACK) about 1.3 times as strongly as its gate (VRES).
With VRES at 0.62 a rising edge lifts TRACK by 0.4 V and turns the restorer
on, while the gate trails TRACK by about 28 mV for tens of µs, because the
gate's large-signal fraction is 0.47 on a rising edge and 0.57 on a falling
one against TRACK's 0.50 and 0.535. VRES at 0.70 is about 1.3 times TRACK's
slope and keeps the current near the diode's level for both signs, so it is
kept. The VRES 0.70 column is from the final layout, the others from the
layout before the gate rail was moved beside the side rail.

During the edge itself TRACK lags its divider by about 100 ns, and the
restorer's channel carries 3.2 nA (VRES 0.62) to 6.2 nA (VRES 0.70) for
about 100 ns on a falling edge, 0.21 to 0.44 fC. The restorer therefore
still carries more than its rest current during a full-scale event of
either sign, and leaves at most 0.67 fC (about 0.5 mV) on the gate, against
1.95 fC with VRES at 0.62. A capacitor from SENSE to TRACK sized for the
same slope would remove the lag. It was not tried.

24.2 Attempts and figures
-------------------------

Every figure below is from ``signoff sim signoff/sitka.toml`` on this branch
with the CSA extracted, except the start column, which is the sign-off run of
the README. Gain comes from the gain bench and the csa configuration,
ratio from ``--samples 0``.

Attempt 1: local shielded gate routes (plates 0.9 µm wide), xc1 19.5 µm,
TRACK at 0.525, VRES at 0.62. Kept.

Attempt 2: VRES at 0.66. Only the restorer's current was read (above).

Attempt 3: VRES at 0.70. The restorer's charge fell to a third, but ratio
missed at ff_hot (9.697), because the shield columns of units 1 to 9 crossed
the VRES rail and put 6 fF between X and VRES, which is feedback in the high
range. Kept for the restorer.

Attempt 4: the gate rail beside the side rail in the top channel and
nearest the band in the bottom one, plates 0.6 µm wide. Kept.

====================================  ============  ============  ============  ============
Row, bench and corner                 Start         Attempt 1     Attempt 3     Attempt 4
====================================  ============  ============  ============  ============
fraction at tt                        0.453         0.522         0.522         0.523
hold at ff_cold                       88.15 %       89.907 %      89.906 %      89.898 %
hold at tt                            92.14 %       91.992 %      91.987 %      91.980 %
recovery at ss_cold                   0.91 %FS      0.544 %FS     0.510 %FS     0.507 %FS
recovery at ss_hot                    0.77 %FS      0.596 %FS     0.559 %FS     0.556 %FS
gain_high at tt                       0.994         0.987         0.986         0.988
ratio at tt                           9.805         9.745         9.740         9.759
ratio at ff_hot                       9.770         9.702         9.697         9.719
enc_high at ss_hot                    645 e         682 e                       681 e
pm_high, pm_low at tt                 91.6, 77.4    92.4, 77.5    92.5, 77.5    92.4, 77.5
gate_error_op at tt (mV)              -0.28         -0.46         -0.46         -0.46
gate_error_reset at tt (mV)           -0.68         0.28          0.28          0.24
====================================  ============  ============  ============  ============

The csa configuration (DRC, LVS, high-range gain at every corner and the
layout fault) passes with attempt 4, gain 0.898 (ss_hot) to 1.095 mV/fC
(ff_cold).

The full-scale positive charge in the high range, the case that missed,
now holds 90.14 % at ff_cold (leakage into IN). The worst case is now the
full-scale negative charge in the low range, 89.90 % at ff_cold, while the
positive one holds 90.32 % there. The fraction cannot close both, because a
lower fraction helps the low range's rising edge by as much as it costs the
high range's falling one, so hold stays open with 89.90 %. Recovery gains
about 0.4 %FS of margin at ss_cold.

The ratio falls by 0.05 at ff_hot. Gate0's long route had held unit 0's
fraction below that of units 1 to 9 (0.470 against 0.494 in the low range),
so unit 0 had less of the gate's coupling into IN than the others. With the
routes equal, every unit gets the same fraction, and the high range loses
that difference. The margin to 9.7 is 0.019. ENC at ss_hot rises by 36 e,
from the larger upper legs of the idle units, which hang on IN in the high
range, and from their plates.

25 Sign-off effort
==================

The sign-off of 7cffe91 used about 169 min of CPU, against a budget of
150 min of CPU and 30 min of wall time. Hold, ratio and tau took about
1300 s each and recovery about 800 s. Most of a hold run was its RESET
start, 200 µs of settling for a figure taken over 2 µs. Four changes cut
the benches, and ``bash .ci/run`` now prints its CPU time (user and system,
every process that it waited for included) beside its wall time.

- Hold runs from the RESET-low operating point only, 16 transients in
  place of 32. The gate's state after RESET is held by the gate rows.
- Recovery keeps every RESET-low case and one RESET start a range, 10
  transients in place of 16. The kept start is a negative charge with the
  leakage drawn out of IN, the largest residual of the RESET starts at
  ss_cold (0.905 %FS high, 0.600 %FS low) and ss_hot (0.774 and
  0.547 %FS), where the row binds (``signoff sim signoff/sitka.toml
  recovery --corner tt,ss_cold,ss_hot`` on the recovery bench of df08515,
  extracted CSA). At tt the leakage into IN gave more
  (0.301 against 0.122 %FS high), far from the limit, and a RESET-low case
  (0.330 %FS) set the figure there anyway.
- The ratio bench takes its charge 30 µs after RESET falls, not 200 µs.
  ``sitka.pulse.fit_drift`` fits an exponential towards the settled
  baseline from 10 µs after the fall up to the charge, and each step is
  taken against that fit extrapolated under the pulse. On the runs below the
  fit left 0.05 to 1.5 µV rms, and the baseline moved about 0.17 mV under a
  high-range pulse, the same for both signs.
- The range-driver fault keeps one entry, on gain_high, whose bench has two
  transients a corner. Its ratio entry went.

The CPU times below are user plus system time of one ``signoff sim
signoff/sitka.toml BENCH -j 1`` call under ``/usr/bin/time``, extracted CSA,
on 2026-12-24 with other jobs on the machine. "Before" ran the benches of
df08515, "after" those of this change.

========  ==============  ==========  =========  ==========  ==========
Bench     Corners         Before (s)  After (s)  Transients  Change
========  ==============  ==========  =========  ==========  ==========
hold      tt              275.3       58.2       32 to 16    -79 %
hold      ff_cold         331.1       83.6       32 to 16    -75 %
recovery  tt              212.2       80.3       16 to 10    -62 %
ratio     tt and ff_hot   161.3       144.9      8 and 8     -10 %
========  ==============  ==========  =========  ==========  ==========

The ratio saves least, because about 360 of the about 530 time points of
each transient still fall within 5 µs of RESET's fall (section 21). Its figures
moved as follows (same runs).

=============  ==========  ==========  ==========  ==========
Figure         tt before   tt after    ff_hot      ff_hot
                                       before      after
=============  ==========  ==========  ==========  ==========
gain_high      0.994431    0.994694    1.09630     1.09648
gain_low       0.101417    0.101418    0.112211    0.112212
ratio          9.80534     9.80783     9.76998     9.77155
=============  ==========  ==========  ==========  ==========

The ratio rose by 2.5 parts in 10^4 at tt and 1.6 at ff_hot, all of it in
gain_high, because the high range's leakage offset is still 16 mV short of
its settled 31 mV when the charge arrives (13 of 28 mV at ff_hot). Over the 20 mismatch samples at tt the ratio
was 9.797 to 9.816, and every sample's fit passed. The held share is
92.165 % at tt and 88.167 % at ff_cold after (RESET-low, high range,
full-scale positive charge, leakage into IN), against 92.143 % and
88.149 % before, where the RESET start of the same case was lowest. The
row stays missed at ff_cold and on ``signoff/pending``. The recovery residual at tt is 0.330 %FS before and after.

Scaling the sign-off's per-bench CPU by these factors gives an estimate,
not a measurement, of the whole: hold 1300 to about 275 s, recovery 800 to
about 300 s, ratio 1300 to about 1170 s, and about 260 s for the ratio
fault's five ratio runs and its layout build. That is about 137 min of
CPU, under the 150 min. The whole sign-off was not run here, so its wall
time is not known.

The event-rate run (``make event-rate``) was a train of eight events, which
ends long before the gate restorer settles. It now drives 500 full-scale
events every 50 µs in the high range, 25 ms in all, and reads the gate
against its target beside OUT. A start from the gates' settled offset would
be shorter, but that offset is only known from a run of this length or
from a search over several started runs, so the long run was kept. One run
at tt (``signoff sim benches/extra.toml events --corner tt --at period=50u
--at sign=-1,1 --at range=0 -j 1``, extracted CSA) took 2398 s of CPU for
both signs. Its figures are listed below.

==============================================  ===========  ===========
Figure                                          OUT rising   OUT falling
==============================================  ===========  ===========
Held share, first event (%)                     93.88        92.54
Held share, last event (%)                      91.11        90.90
Lowest held share of the last ten events (%)    91.09        90.86
Residual 200 µs after the last event (%FS)      0.235        0.038
Gate offset 200 µs after the train (mV)         +23.3        -4.1
Gate drift over the last 8 ms (mV)              -0.008       -0.0002
==============================================  ===========  ===========

The gate settles within about 8 ms, so the last events show the
steady state. With OUT rising it settles 23 mV above its target, which
shortens the discharge time constant by about 12 % (0.54 % per mV). At tt
the held share stays above 90 %. At ff_cold, where a single event already
holds 88.17 %, the train can only lower it. That corner and ss_cold were not
run here.

26 Hold at every corner with the servo and the drawn fraction
=============================================================

Sections 23 and 24 were worked side by side, each against the other's
earlier half: the servo alone left hold at 89.09 % at ff_cold, and the
drawn fraction alone 89.90 %. The two were joined with the bench cuts of
section 25 and the operating-point hints regenerated (``make nodeset``).
That is the one attempt on the new design. The figures below come from the
CI run of commit 46d3437 (``bash .ci/run`` with HOME empty in a clean clone,
CSA extracted, the other cells from their schematics), except where a line
names another run.

==========  ========  ==========  ===========  ========  ============  ========  ======
Corner      Hold      Recovery    Tau high /   Fraction  Servo PM,     ENC high  Ratio
            (%)       (%FS)       low (µs)               RESET high /  (e)
                                                         low (deg)
==========  ========  ==========  ===========  ========  ============  ========  ======
tt          91.98     0.155       30.1 / 29.0  0.523     80.4 / 75.9   563       9.762
ss_cold     92.18     0.268       32.8 / 31.6  0.528     77.5 / 71.8   500       9.763
ss_hot      92.93     0.276       32.8 / 31.6  0.529     83.2 / 79.9   691       9.725
ff_cold     90.47     0.087       27.4 / 26.3  0.516     76.1 / 70.0   446       9.761
ff_hot      91.51     0.083       27.4 / 26.4  0.518     82.3 / 78.6   607       9.724
==========  ========  ==========  ===========  ========  ============  ========  ======

Hold is met at every corner, in both ranges, for both signs and both
leakage signs. Its worst case is now the low range's full-scale negative
charge (OUT rising) with the leakage out of IN, 90.466 % at ff_cold. The
high range's full-scale positive charge, the case that missed, holds
91.63 % there (91.12 % with the leakage into IN). The high-range time
constant spreads 32.80 / 27.40 = 1.20 times over the corners, the low
range's 1.20 times, against 1.55 before. Recovery is at most 0.28 %FS.

Three rows moved against the earlier sign-off (7cffe91) and stay met. The
high-range ENC rises from 645 to 691 e at ss_hot against 800 e, from the
larger upper legs of the idle units and their shield plates, which hang on
IN in the high range (section 24). The high-range INL rises from 0.53 to
0.72 %FS at ff_cold against 1 %FS. The ratio falls from 9.770 to 9.724 at
ff_hot, 0.024 above its limit, because every unit's gate route is now
alike (section 24).
The high-range INL's rise was not analysed further.

26.1 Restorer current
---------------------

The restorer bench (benches/restorer.sp, ``make restorer``, extracted CSA)
now prints the restorer's channel current. ngspice computes no PSP output in
a transient, and a current probe in series with the restorer reads the
nA of displacement current of its junctions on the edge, so after the
transient a copy of unit 0's restorer, apart from the channel, takes the
gate, VRES, TRACK and VDD levels of each time point from four DC sources,
and an operating point gives its channel current. A positive current flows
from TRACK into the gate. The figures below are from the run of commit
aa1c915 at ff_cold and ss_cold, a full-scale charge in the high range from
the RESET-low point. The charge is the current's integral over the 100 µs
after the charge beyond the rest current.

==========================  ==========  ===========  ===========  ==========
Case                        Rest (pA)   Edge peak    Tail peak    Charge
                                        (pA)         (pA)         (fC)
==========================  ==========  ===========  ===========  ==========
ff_cold, OUT falling        0.56        6081         5.9          0.52
ff_cold, OUT rising         0.56        22           19           0.58
ss_cold, OUT falling        0.47        6107         6.4          0.64
ss_cold, OUT rising         0.47        85           51           0.97
==========================  ==========  ===========  ===========  ==========

The restorer still carries more than its rest current during a full-scale
event of either sign. On a falling OUT the 100 ns edge dominates: TRACK
lags its divider by about 100 ns, as section 24.1 found. On a rising OUT
the tail dominates, because the gate's large-signal fraction differs from
TRACK's slope by sign, so the gate trails TRACK for tens of µs. The rising
case at ss_cold differs in sign from section 24.1 (-42 pA there, with the
earlier replica bias and a DC sweep of one restorer), and this run's
method replaces that one. The three VRES slopes of section 24.1 are the
recorded attempts, so the item stays on ``signoff/pending``
(restorer_event_current) with the charge of at most 0.97 fC, about 0.75 mV
on a gate of 1.3 pF. A capacitor from SENSE to TRACK would remove the
edge's part. It was not tried, and it would leave the tail.

26.2 Operating points at 3.6 V
------------------------------

A run of the tau bench with 20 mismatch samples at all five corners
(``signoff sim signoff/sitka.toml tau --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``
at commit 5632c05, extracted CSA) found no high-range operating point for
samples 1 and 4 at ff_cold, and ``make crossings`` at commit 3ba907a found
none at ss_cold_3v6 (ss, 3.6 V, -40 C) in any bench. Newton, gmin stepping
and source stepping failed, and the transient fallback ended with NSINK at
0.06 V and PTAIL 0.2 V below VDD, while their unfiltered sources sat at
0.835 V and 1.25 V below VDD: a point that has not settled through the
14 MΩ bias filters, which the benches' operating-point checks refused. The
startup bench at ss_cold_3v6 settled OUT to 1.380 V from its supply ramp,
so the circuit has its operating point there and the start failed.

The hints of benches/nodeset.inc came from the point at 3.0 V, with the
nodes within 0.9 V of VDD written relative to it. The PMOS bias lines (BP,
PCAS, PTAIL, the CSA's mirror and tail) sit further below VDD and were
written as fixed levels, 0.6 V off at 3.6 V. ``python3 -m sitka.nodeset
--supply`` now reads the same point at 3.0 and 3.6 V at ff_cold, where both
converge, and writes each node as its level at 3.0 V plus its slope against
the supply (``make nodeset``). With those hints the tau bench's 20 samples
converged by Newton at all five corners and at the six crossings, except
sample 4 at tt, which converges by dynamic gmin stepping as before (the
runs of this change on a scratch branch, extracted CSA).

26.3 Event rate at ff_cold and ss_cold
--------------------------------------

The first event run at ff_cold and ss_cold (commit 3ba907a, trains every
50 µs) stopped at ff_cold in both signs at the second event, 60 µs, on a
time step of 2.5e-18 s. A train of 0.3 ms reproduced it in 12 s. With the
time step limited to 1 µs, in place of 2 µs, trains of 0.3 and 1 ms ran
through in both signs, so benches/events.sp now limits it to 1 µs. The
two ss_cold trains of that first run ran through, and agreed with the
rerun below within 0.1 % of hold and 0.03 %FS of residual.

At ss_cold a rising train every 50 µs left 1.87 %FS after the train, so
``make event-rate`` now runs trains every 100 µs beside those every 50 µs.
The figures below are from ``make event-rate`` at commit c48eb1c (CSA
extracted, 25 ms trains, high range).

==============================  ==========  ==========  ==========  ============  ============
Corner, period, OUT             First       Last ten    Residual    Gate offset   Gate drift,
                                held (%)    held, min   (%FS)       after (mV)    last 8 ms
                                            (%)                                   (mV)
==============================  ==========  ==========  ==========  ============  ============
ff_cold, 100 µs, rising         91.19       90.72       0.05        +5.80         -0.003
ff_cold, 100 µs, falling        91.60       91.15       0.15        +5.31         +0.001
ss_cold, 100 µs, rising         92.91       92.46       0.42        -5.28         +0.004
ss_cold, 100 µs, falling        93.85       93.30       0.24        +5.53         -0.000
ff_cold, 50 µs, rising          91.20       88.65       0.18        +11.76        -0.002
ff_cold, 50 µs, falling         91.60       89.40       0.27        +11.21        +0.000
ss_cold, 50 µs, rising          92.91       90.20       1.90        -30.11        -0.660
ss_cold, 50 µs, falling         93.85       91.52       0.34        +11.81        +0.001
==============================  ==========  ==========  ==========  ============  ============

Every 100 µs the gates settle within 5.8 mV of their target and every
train is tolerated, so the operating conditions rate 10 kHz. Every 50 µs
the gates settle about 11 mV high at ff_cold, which shortens the time
constant, and the held share of the last events falls to 88.65 %. At
ss_cold a rising train every 50 µs piles OUT up by 322 mV, and the gates
end 30 mV low and were still falling after 25 ms, so the time constant
lengthens and the residual after the train is 1.90 %FS. The run writes no
TRACK or restorer waveform, so its cause was not read. The likely one is
that of the plan's review (R23): at 3.0 V the gate and TRACK cannot follow
a side node that high, and the restorer pulls the gate down. The rating of 20 kHz at tt that the
README gave before was measured on the earlier circuit at tt only.

26.4 Sign-off effort, measured
------------------------------

Section 25 estimated about 137 min of CPU for the sign-off after the bench
cuts. ``bash .ci/run`` in a clean clone, with HOME empty, measured 8621 s
(143.7 min) of CPU and 1330 s of wall time on 8 cores at commit 46d3437,
and 7215 s (120.3 min) of CPU and 1066 s of wall time at commit b7bba9a.
The second run differs from the first in its circuits' operating-point
hints only (section 26.2). A third run, at commit 0b694a1, which adds only
documents, the pending list and make targets outside CI, measured 8826 s
(147.1 min) of CPU and 1320 s of wall time, with nothing else started on
the machine. The same sign-off thus varies by 27 min of CPU between runs;
the cause was not analysed, and the margin to the 150 min is 3 min in the
slowest of the three. A fourth run, at commit d6f2c08 (code tidied, same
hints and circuits), measured 8377 s (139.6 min) of CPU and 1259 s of wall
time. All three are within the 150 min and 30 min of the
budget, and each ended ``SIGNOFF PASS`` for the CSA and ``SIGNOFF OPEN``
for the channel.

26.5 Crossings
--------------

``make crossings`` at commit aaca88b met every row of its benches at the six
crossing corners with the CSA extracted. Hold is 90.71 % at its worst, at
ss_bcs_cold, where it was 88.56 % before (doc/crossings.rst). The run before
it, at commit 3ba907a, found no operating point at ss_cold_3v6 (section
26.2).
