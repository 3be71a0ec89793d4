.. ------------------------------------------------------------------------------
.. datasheet.rst: sitka-charge channel datasheet
.. ------------------------------------------------------------------------------

=====================================================
sitka-charge: two-range charge-sensitive amplifier
=====================================================

1 Description
=============

sitka-charge is a low-noise charge-sensitive amplifier channel for one wire
electrode of a cosmic dust trajectory sensor. It integrates the charge that a
passing grain induces on a 5 pF wire, keeps it long enough for the transient
recorder to sample it, and returns its output to the baseline within 200 µs.
Induced charge takes either sign, so both ranges are bipolar. The channel is
built in IHP SG13G2 with sg13_hv MOS only, and runs from one supply of 3.0 to
3.6 V over -40 to 85 C.

The main features are listed below.

- High range: 1.0 mV/fC over ±750 fC. Low range: 0.1 mV/fC over ±7.5 pC,
  selected by a static pin.
- Both ranges swing ±0.75 V about VREF (1.35 V) and drive the recorder's
  2 pF sample-and-hold through a unity-gain buffer.
- 563 e rms high-range ENC at tt and 691 e at the worst corner (ss_hot) on a
  5 pF, 1 nA electrode, over 10 kHz to 1 MHz, with the CSA extracted.
- Ten matched 1 pF feedback units, each with its own bootstrapped MOS
  discharge element, so both ranges share one discharge time constant
  (26 to 33 µs over the corners, set by the bench current, VREF and the MIM)
  and the range ratio is set by the unit count.
- Test-pulse injector with a 0.5 pF plate, and 3.07 mW from the supply.

2 Block diagram
===============

The channel is four leaf cells joined by the top level ``sitka_channel``.

::

   IBIAS --> sitka_bias --bias lines, replica gate level VGATE------+
                                                                    v
   electrode --> IN --> sitka_csa (folded cascode, 10 x 1 pF units) --> sitka_buffer --> OUT --> S/H 2 pF
                  ^       LOWRANGE selects 1 or 10 units, RESET shorts the array
   TP, VCAL --> sitka_inject (0.5 pF cap_cmim and switches)

The cells and their files are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - File
     - Contents
   * - sitka_bias
     - circuits/sitka_bias.sp
     - IBIAS mirror with cascodes, filtered bias lines with a RESET bypass,
       conductance servo holding a replica of the discharge element at a
       tenth of IBIAS with an rppd fraction of VREF across it, VGATE diode
       with a RESET boost, gate target TRACK and restorer bias
   * - sitka_csa
     - circuits/sitka_csa.sp, layout/sitka_csa.py
     - PMOS-input folded cascode, ten feedback units (MIM, bootstrapped NMOS
       element, gate restorer and switches), range and reset switches with
       their drivers. Drawn and extracted
   * - sitka_inject
     - circuits/sitka_inject.sp
     - 0.5 pF cap_cmim calibration plate with switches to VREF and VCAL
   * - sitka_buffer
     - circuits/sitka_buffer.sp
     - Unity-gain buffer with complementary input pairs and class-AB output

A charge Q into IN steps the CSA output by -Q/C_f, and the unit's element
then returns it to the baseline. The element is a 220 µm long hv NMOS stack
in triode whose gate follows about 0.52 of the unit's output-side swing
through a capacitive divider, which cancels the body effect's even-order
term, so both signs discharge alike to first order. The divider counts the
element's gate capacitance and the drawn gate route, shielded by a plate on
the unit's side node. With the CSA extracted, unit 0's fraction at 100 kHz
is 0.516 (ff_cold) to 0.529 (ss_hot), 0.523 at tt, and TRACK follows the
side node with a slope of 0.520 to 0.528 (fraction bench, CI run of section
4).

The element's DC gate level VGATE is a diode on the servo line r_pg. A servo
holds a replica of 440 element conductances at a tenth of IBIAS with
V_R = 67 mV across it (0.0496 of VREF at ss_cold and 0.0500 at ff_cold, opdump bench at commit 9fa673d, schematic, RESET high), centred on the element's level, so the
element's conductance follows IBIAS / V_R and the discharge time constant
follows the MIM, VREF and the bench current. The high-range time constant
spreads 1.20 times over the five corners (27.4 to 32.8 µs, tau bench, CSA
extracted), against 1.55 with the rppd reference it replaces. The servo's
phase margin is at least 70.0 deg with RESET low and 76.1 deg with RESET
high (servo_loop bench, every corner).

After RESET each gate is held by a subthreshold PMOS restorer towards
TRACK, biased by VRES, which follows 0.68 to 0.71 of the side node. The
restorer bench (``make restorer`` at commit aa1c915, extracted CSA, unit 0,
high range) gives a rest current of 0.56 pA at ff_cold and 0.47 pA at
ss_cold. During a full-scale event it carries more: about 6.1 nA for the
100 ns edge of a falling OUT, while TRACK lags its divider, and up to 85 pA
on the edge and 51 pA after it for a rising OUT at ss_cold. It moves at most
0.97 fC onto the gate in one event, about 0.75 mV (doc/failures.rst section
26.1).

3 Pins and operating conditions
===============================

The pins of ``sitka_channel`` are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V, 0 V
     - Only supply. VSS is the substrate
   * - IN
     - analog in
     - VREF
     - Electrode. Draws the electrode leakage only
   * - OUT
     - analog out
     - VREF ± 0.75 V
     - Buffered output into the sample-and-hold
   * - VREF
     - analog in
     - 1.35 V
     - Baseline, from a source of at most 100 Ω. The channel draws 1.02 µA
       with RESET low and returns 0.70 µA with RESET high, at tt
   * - IBIAS
     - analog in
     - about 0.9 V
     - 10 µA sunk into the pin
   * - LOWRANGE
     - static logic
     - 0 or VDD
     - 0 selects the high range (1 pF), VDD the low range (10 pF)
   * - RESET
     - logic
     - 0 or VDD
     - High shorts the array, sets the element gates to the replica level
       and the idle gates to VSS, boosts the replica and bypasses the bias
       filters
   * - TP
     - logic
     - 0 or VDD
     - Rising edge steps the calibration plate from VREF to VCAL
   * - VCAL
     - analog in
     - 0 to 3.0 V
     - Test-pulse level, Q = 0.5 pF × (VCAL - VREF) at the nominal MIM.
       The plate is a MIM like the feedback units, so the OUT step tracks
       -0.5 pF × (VCAL - VREF) / C_f at every corner, but the charge moves
       with the MIM corner: the test pulse does not calibrate the absolute
       gain in mV/fC

The operating conditions are listed below. The event rate was measured by
``make event-rate`` at commit c48eb1c with the CSA extracted: trains of
25 ms of full-scale events of one sign in the high range at ff_cold and
ss_cold. Every 100 µs the last event of each train held at least 90.72 %
of its step and the residual 200 µs after the train was at most 0.42 %FS,
with the gates within 5.8 mV of their target. Every 50 µs the held share
fell to 88.65 % at ff_cold, and at ss_cold a train that drives OUT up left
1.90 %FS.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - RESET after the supply ramp (10 µs from 0 V)
     - at least 60 µs
   * - RESET after a change of LOWRANGE
     - at least 60 µs
   * - RESET after an overload
     - at least 60 µs
   * - Full-scale events of one sign
     - at most 10 kHz (one every 100 µs)
   * - Supply
     - 3.0 to 3.6 V
   * - Temperature
     - -40 to 85 C

4 Electrical characteristics
============================

Every figure below is a simulation in ngspice 45 on the IHP SG13G2 models.
The test conditions are those of the benches: a 5 pF electrode driven
through 50 Ω, whose junction draws 1 nA from IN at every corner and carries
its shot noise, VREF from 100 Ω, and the 2 pF sample-and-hold load. The five
corners are listed below. The passives (rppd, rhigh and cap_cmim) take the
kit's wcs corner with ss MOS and its bcs corner with ff MOS, so the slow
corners carry the larger MIM and the higher resistance.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Passives
     - Supply
     - Temperature
   * - tt
     - tt
     - typical
     - 3.3 V
     - 27 C
   * - ss_cold
     - ss
     - wcs
     - 3.0 V
     - -40 C
   * - ss_hot
     - ss
     - wcs
     - 3.0 V
     - 85 C
   * - ff_cold
     - ff
     - bcs
     - 3.6 V
     - -40 C
   * - ff_hot
     - ff
     - bcs
     - 3.6 V
     - 85 C

The table gives each row of the sign-off with its limit, and its least,
typical (tt) and greatest value over the five corners on the schematics and
with the CSA extracted. A mismatch row gives the spread of its 20 fixed-seed
samples at tt. The schematics carry the kit's junction areas and estimated
wire loads. The headroom rows cannot be read on the extracted CSA, whose
devices are renumbered, so only their schematic columns are filled. The
model rows are computed by the channel model of section 7 from block runs
at the corner, on the schematics or with the CSA extracted.

.. include:: characteristics.rst

Every binding row is met at every corner with the CSA extracted. The two
headroom rows are read on the schematics only, and stay on
``signoff/pending`` because the bench cannot probe the extracted CSA's
renumbered devices. The two stretch rows, a range ratio within 1 % and an
ENC of at most 500 e, are missed. The crossings of process, supply,
temperature and passives are recorded in doc/crossings.rst, where every
row of their benches is met and hold is 90.71 % at its lowest.

5 Typical curves
================

The plots below are made by ``python3 -m sitka.plots`` (``make plots``) from
runs of the extracted channel at tt, and at every corner for the noise, and
from the channel model for the replayed crossing.

.. figure:: plots/transfer_inl.png

   Transfer curve and INL in both ranges, INL bench at tt, extracted CSA.

.. figure:: plots/noise_corners.png

   Output noise density at every corner, with the high-range ENC of each,
   noise bench, extracted CSA.

.. figure:: plots/pulse_recovery.png

   Full-scale pulses of both signs in both ranges, with the held share at
   2 µs and the residual at 200 µs marked, recovery bench at tt, extracted
   CSA.

.. figure:: plots/loop_gain.png

   CSA loop gain in both ranges with the phase margin, loop bench at tt,
   extracted CSA.

.. figure:: plots/startup.png

   Start-up from a 10 µs supply ramp with a 60 µs RESET, startup bench at tt,
   extracted CSA.

The start-up row's figure comes from the high range. In the low range RESET
holds OUT at its baseline through the ramp, and the kick at RESET's fall
(3.8 mV at tt, startup bench of ``make`` in a fresh clone of be1a781,
extracted CSA) stays inside the 1 %FS band, so OUT reads as settled from the
end of the ramp; the bias lines and the element gate settle within 21.4 µs
there.

.. figure:: plots/grain_crossing.png

   A grain crossing midway between two wires at 20 km/s, replayed through
   the channel model at tt with one seeded noise record.

6 Layout
========

The CSA core is drawn by one KLayout script, layout/sitka_csa.py, from the
kit's SG13_dev PCells. The input pair is interdigitated in a common-centroid
pattern with dummies at its ends, and the ten feedback units sit in a
common-centroid array with a dummy ring, each with its divider, element and
switches beside its MIM. Metal 2 to 4 stay out from under the idle bottom
plates. ``signoff/csa.toml`` finds zero DRC errors and an LVS match, and the
extracted core (capacitance extraction) is used in every row of section 4.
The core is 3.08 × 10\ :sup:`5` µm\ :sup:`2` (``sitka_csa.area_um2`` of the
sign-off run).

.. figure:: sitka_csa_layout.png

   Drawn CSA core, made by ``make layout-plot`` (layout/plot_csa.py).

7 Channel model
===============

The channel model (``sitka.model``) describes gain, nonlinearity, discharge
and noise with a handful of terms, each measured by a short block deck at the
same corner. The ``model`` bench (``python3 -m sitka.blocks``) writes those
decks with signoff's model header and cell netlist, so the CSA is the
extracted one, fits the terms, and runs the transistor gain deck at the same
corner for comparison. No result is shared with another bench.

The block decks are listed below (benches/model/).

.. list-table::
   :header-rows: 1

   * - Deck
     - Measures
   * - open_loop.sp
     - IN - VREF that holds AOUT at each level from -0.95 to +0.95 V
       (a DC source between AOUT and FOUT, with the element closing the loop
       at DC), and the open-loop gain against frequency
   * - element.sp
     - capacitance at IN and from FOUT to IN at 10 kHz in each range, and a
       staircase of FOUT against IN from 0 to ±1.0 V in the high range (one
       unit), each sign from the operating point
   * - buffer.sp
     - OUT against the buffer input, and the buffer's bandwidth
   * - noise.sp
     - input-referred noise of the channel with a 5 pF and a 10 pF electrode
       in each range
   * - benches/gain.sp
     - the transistor gain of the gain bench

The charge held on IN is written as a function of the output level a, with
the open-loop input h(a) from open_loop.sp and the capacitance C_t at IN:

   Q_IN(a) = C_t h(a) - C_f a

   dQ_IN/dt = dq/dt + N I_u(a - h(a)) - I_leak

where q is the charge arriving on IN, N the number of units in the range
(1 or 10) and I_u the unit element's current from its staircase. AOUT
follows through the closed-loop pole at f_u C_f / C_t (f_u the open-loop
gain-bandwidth product) and OUT through the buffer's transfer and pole. The
noise is split by the two electrodes into a series density e_n² and a
parallel density i_n², so the input charge density is
S_q = e_n² C_t² + i_n² / ω², and the output density is S_q times the squared
transfer.

The terms and the model's figures at each corner are listed below, from
the model bench of the CI run of commit b7bba9a named in section 4 (CSA
extracted).

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Open-loop DC gain
     - 2821
     - 2751
     - 2513
     - 3147
     - 2877
   * - Gain-bandwidth product (MHz)
     - 143
     - 152
     - 110
     - 194
     - 141
   * - C_f high / low range (pF)
     - 0.997 / 9.87
     - 1.093 / 10.84
     - 1.093 / 10.83
     - 0.901 / 8.91
     - 0.901 / 8.91
   * - C_t high / low range (pF)
     - 17.7 / 21.6
     - 18.6 / 22.9
     - 17.4 / 21.7
     - 18.4 / 22.0
     - 17.0 / 20.6
   * - Discharge time constant high / low (µs)
     - 29.9 / 29.5
     - 32.6 / 32.1
     - 32.5 / 32.1
     - 27.2 / 26.7
     - 27.2 / 26.8
   * - High-range ENC from the model (e)
     - 583
     - 512
     - 694
     - 474
     - 637
   * - High-range gain, model / transistors (mV/fC)
     - 0.992 / 0.988
     - 0.905 / 0.901
     - 0.904 / 0.896
     - 1.097 / 1.096
     - 1.096 / 1.090
   * - Model against transistors (%)
     - 0.34
     - 0.42
     - 0.96
     - 0.08
     - 0.58

The model meets the specification's agreement of 3 % at every corner. Its
ENC lies within 6.3 % of the noise bench's (583 against 563 e at tt, 474
against 446 e at ff_cold). The C_t of the high range is
larger than the electrode, the unit and the input pair, because each of the
nine idle units keeps its 0.57 pF upper divider leg from IN to its grounded
gate. A unit MIM drawn 25 % large (tests/faults/unit_mim_large.patch) is
caught by the model's gain row.

8 Grain-crossing replay
=======================

The model replays the charge that a grain induces on a sensing wire as it
crosses a wire plane. The weighting potential of one wire is computed for a
plane of sixteen 0.2 mm wires at 20 mm pitch between grounded sheets 40 mm
away (``sitka.grain``), the geometry of Trajectory Sensor and Readout
Electronics of a Cosmic Dust Telescope, 2.2.1. The charge into IN is the
grain's charge times that potential along a straight path at the grain's
speed (5 to 100 km/s, 2.1 of the same work). The model gives 21.6 % of the
charge on each of the two closest wires for a grain midway between them,
below the 30 % of that work's finite-element simulation (2.2.2). The miss is
kept as a listed test case (doc/failures.rst section 20).

Each replayed record is sampled at 25 MHz, the recorder's rate (2.2.3 of the
same work). The recovered charge is the extreme of the record over its
pre-trigger baseline, divided by the range's nominal gain, and its error is
taken against the peak induced charge. The replay set has speeds of 5, 20
and 100 km/s, crossings 1, 5 and 10 mm from the wire, both signs, and a
closest-wire peak of half the range's full scale. Noise enters as 40 seeded
records drawn from the model's output density, and the noise floor is the
spread of the recovered charge for a midway crossing at 20 km/s. The figures
from the model bench are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - worst corner
   * - Recovered-charge error, high range (%)
     - 12.4
     - 21.1 (ss_hot)
   * - Recovered-charge error, low range (%)
     - 12.1
     - 18.5 (ss_cold)
   * - Noise floor, high range (e)
     - 1033
     - 1246 (ff_hot)
   * - Noise floor, low range (e)
     - 5545
     - 6620 (ff_hot)

The error comes from the discharge during the slowest crossings, whose
induced charge rises over about 10 µs at 5 km/s against a 24 to 38 µs time
constant. The noise floor is higher than the ENC, because the recorder
samples the whole band of the CSA. Longer records (the transfer curve, the
noise spectrum and a sweep of grain speed and charge) are kept in
doc/records.rst, made by ``make records``.

9 Comparison with other front ends
==================================

The table below sets the channel beside the front ends of the reference
documents, by their own published figures.

.. list-table::
   :header-rows: 1

   * - Front end
     - Detector
     - Gain
     - Noise
     - Power per channel
   * - sitka-charge, high range (this datasheet, extracted, tt)
     - 5 pF wire, 1 nA
     - 1.0 mV/fC, ±750 fC
     - 534 e (10 kHz to 1 MHz)
     - 3.07 mW
   * - DUNE 1.1FE, Trajectory Sensor and Readout Electronics of a Cosmic
       Dust Telescope, 4.5.2 (Table 4.1) and 2.1 (Table 2.1)
     - 5 pF wire
     - 404 mV/fC, logarithmic compression
     - 83 e measured
     - 50 mW specified
   * - PDFE: A Particle Detector Front-End ASIC, main specifications
     - 100 pF, 1 nA
     - 30 mV/fC, 0.1 pC full scale
     - 800 e at 100 pF
     - not compared
   * - The CR-1 Chip: Custom VLSI Circuitry for Cosmic Rays, 2.1 and 3.8
     - silicon strips, 90 to 150 pF
     - 125 µV/fC CSA with 8 pF feedback
     - 4600 e at 90 pF
     - under 5.4 mW
   * - A CMOS Instrumentation Chain for Charged Particles Detection in the
       Space Environment, ASIC results slides
     - microchannel plate
     - 1.35 mV/fC up to 1 pC
     - 3635 e noise floor
     - under 3 mW

Like the CR-1 chip, the channel resets its feedback continuously through a
MOS element, and like PDFE it tolerates a 1 nA leakage. Its noise sits
between the dissertation's 83 e, reached with a 50 mW front end, and the
peers built for detectors of 90 pF and more.

10 Open items
=============

``signoff/pending`` is the one list of what is not met. It holds the
headroom rows on the extracted CSA (a limitation of the sign-off tool, met
on the schematic), the midway share of the wire-plane model, the
schematic's high-range ENC above 650 e at ss_hot, the idle gates that are
held at VSS rather than floated, and the restorer's current during a
full-scale event (section 3). Floating them through a biased subthreshold
NMOS (doc/failures.rst section 11) gave 552.5 e at ss_hot drawn and
extracted (``bash .ci/run`` in a clean clone of commit b062042, stopped in
the tau mismatch samples), but it missed the range ratio (9.690 at ff_hot)
and the gate error after RESET (-2.80 mV at ss_hot), and 7 of 20 mismatch
samples lost the Newton operating point. Both items stay open after three
recorded attempts.
