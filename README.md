<!-- ------------------------------------------------------------------------------
README.md: sitka-charge channel datasheet and build
------------------------------------------------------------------------------- -->

# sitka-charge

sitka-charge is a two-range, low-noise charge-sensitive amplifier channel for
the wire electrodes of a cosmic dust trajectory sensor. It is built in IHP
SG13G2 with sg13_hv MOS only and runs from one supply of 3.0 to 3.6 V over
-40 to 85 C. The high range gives 1.0 mV/fC over ±750 fC and the low range a
tenth of that over ±7.5 pC. Both swing ±0.75 V about VREF, and a positive
charge into IN gives a negative output step. The datasheet is
doc/datasheet.rst.

## 1 Block diagram

The channel is four leaf cells joined by the top level `sitka_channel`.

```
IBIAS --> sitka_bias --bias lines, replica gate level VGATE------+
                                                                 v
electrode --> IN --> sitka_csa (folded cascode, 10 x 1 pF units) --> sitka_buffer --> OUT --> S/H 2 pF
               ^       LOWRANGE selects 1 or 10 units, RESET shorts the array
TP, VCAL --> sitka_inject (0.5 pF cap_cmim and switches)
```

| Cell | File | Contents |
|---|---|---|
| sitka_bias | circuits/sitka_bias.sp | IBIAS mirror with cascodes, filtered CSA bias lines with RESET bypass, conductance servo that holds a replica of the discharge element at a tenth of IBIAS with an rppd fraction of VREF across it, the VGATE diode on the servo line with a RESET boost, gate target TRACK and restorer bias VRES |
| sitka_csa | circuits/sitka_csa.sp, layout/sitka_csa.py | PMOS-input folded cascode, ten feedback units each with a MIM, a bootstrapped NMOS discharge element, its gate restorer and switches, range and reset switches with their drivers. Drawn and extracted |
| sitka_inject | circuits/sitka_inject.sp | 0.5 pF cap_cmim calibration plate, CMOS switches to VREF and VCAL, TP driver |
| sitka_buffer | circuits/sitka_buffer.sp | Unity-gain two-stage buffer, complementary input pairs, class-AB output, Miller compensation |
| sitka_channel | circuits/sitka_channel.sp | Top level. `sitka_core` brings the two amplifier loops out to pins for the loop benches |

Each feedback unit carries its own discharge element, so both ranges share one
discharge time constant and the gain ratio is set by the count of units. The
element is a 220 µm long hv NMOS stack in triode whose gate follows about 0.52
of the unit's output-side swing through a capacitive divider, counted with the
element's own gate capacitance and its drawn gate route, which a plate on the
unit's side node shields. This cancels the body effect's even-order term, so
the element discharges both signs alike. The fraction bench reads 0.516
(ff_cold) to 0.529 (ss_hot) for unit 0's gate at 100 kHz, 0.523 at tt, with
the CSA extracted (CI run of section 3).

The element's DC gate level VGATE comes from a diode on the servo line r_pg.
A servo drives r_pg so that a replica of 440 element conductances carries a
tenth of IBIAS with V_R = 67 mV across it (0.0496 of VREF at ss_cold and 0.0500 at ff_cold, opdump bench at commit 9fa673d, schematic, RESET high), centred on the element's
level, so the element's conductance follows IBIAS / V_R and the time constant
follows the MIM, VREF and the bench current. The high-range time constant is
27.4 µs (ff_cold) to 32.8 µs (ss_cold), a spread of 1.20 over the five
corners, where the rppd reference it replaces gave 1.55 (CI run of section 3,
tau bench, CSA extracted).

## 2 Pins

The pins of `sitka_channel` are listed below.

| Pin | Kind | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V | Only supply. VSS is the substrate |
| IN | analog in | VREF | Electrode. Draws the electrode leakage only |
| OUT | analog out | VREF ± 0.75 V | Buffered output into the sample-and-hold |
| VREF | analog in | 1.35 V | Baseline, from a source of at most 100 Ω. The channel draws 1.02 µA from it with RESET low and returns 0.70 µA into it with RESET high, at tt |
| IBIAS | analog in | about 0.9 V | 10 µA sunk into the pin |
| LOWRANGE | static logic | 0 or VDD | 0 selects 1 pF (1.0 mV/fC), VDD selects 10 pF (0.1 mV/fC) |
| RESET | logic | 0 or VDD | High shorts the feedback array, sets the element gates to the replica level (idle gates to VSS), boosts the replica and bypasses the bias filters. At least 60 µs |
| TP | logic | 0 or VDD | Rising edge steps the calibration plate from VREF to VCAL |
| VCAL | analog in | 0 to 3.0 V | Test-pulse level. Q = 0.5 pF × (VCAL - VREF) at the nominal MIM. The plate is a MIM like the feedback units, so the OUT step tracks -0.5 pF × (VCAL - VREF) / C_f at every corner, but the charge moves with the MIM corner: the test pulse does not calibrate the absolute gain in mV/fC |

The RESET widths and the operating conditions are listed below. Every bench
uses these widths. The event rate comes from `make event-rate` at commit
c48eb1c with the CSA extracted: trains of 25 ms of full-scale events of one
sign in the high range, at ff_cold and ss_cold, the corners that bound the
discharge, every 100 µs and every 50 µs. The table gives the held share of
the last of the train's events, the residual 200 µs after the last event and
the gate's offset from its target after the train. Every 100 µs (10 kHz)
each train is tolerated. Every 50 µs (20 kHz) the held share falls below
90 % at ff_cold, and at ss_cold a train that drives OUT up leaves 1.90 %FS
with the gates 30 mV low and still falling by 0.66 mV over the last 8 ms.

| Corner, period, OUT | Held share, last event (%) | Residual (%FS) | Gate offset (mV) |
|---|---|---|---|
| ff_cold, 100 µs, rising | 90.72 | 0.05 | +5.8 |
| ff_cold, 100 µs, falling | 91.15 | 0.15 | +5.3 |
| ss_cold, 100 µs, rising | 92.46 | 0.42 | -5.3 |
| ss_cold, 100 µs, falling | 93.33 | 0.24 | +5.5 |
| ff_cold, 50 µs, rising | 88.65 | 0.18 | +11.8 |
| ff_cold, 50 µs, falling | 89.41 | 0.27 | +11.2 |
| ss_cold, 50 µs, rising | 90.21 | 1.90 | -30.1 |
| ss_cold, 50 µs, falling | 91.52 | 0.34 | +11.8 |

| Condition | Value |
|---|---|
| RESET after the supply ramp (10 µs from 0 V) | at least 60 µs |
| RESET after a change of LOWRANGE | at least 60 µs |
| RESET after an overload | at least 60 µs |
| Full-scale events of one sign | at most 10 kHz (one every 100 µs) |
| Supply | 3.0 to 3.6 V |
| Temperature | -40 to 85 C |

During RESET the VGATE diode runs with ten boost copies, so it sets all ten
element gates within that width, and in the high range the nine idle gates
are held at VSS. After RESET each gate is held by a subthreshold restorer
towards TRACK, which the bias cell makes as VGATE plus 0.525 of the FOUT
excursion (a slope of 0.520 to 0.528 over the corners, fraction bench of
the CI run of section 3). The restorer's bias VRES follows 0.68 to 0.71 of
the FOUT excursion. The restorer bench (`make restorer` at commit aa1c915,
extracted CSA, high range, unit 0) gives its channel current: 0.56 pA at
rest at ff_cold and 0.47 pA at ss_cold; on a full-scale falling OUT about
6.1 nA for the 100 ns edge, while TRACK lags its divider, and at most 6.4 pA
after it; on a full-scale rising OUT up to 85 pA on the edge and 51 pA after
it (ss_cold). It moves at most 0.97 fC onto the gate in one event (ss_cold,
rising OUT), about 0.75 mV. The restorer thus carries more than its rest
current during a full-scale event of either sign, which signoff/pending
lists (doc/failures.rst section 26.1). The VREF currents of the pin table
come from the opdump bench at tt at commit 3ba907a, extracted CSA. The pin
carries the net of what the servo's divider and replica draw from it and
what the VGATE and TRACK diodes, whose sources sit at VREF, return into it.
With RESET high the ten boost diodes return more than is drawn.

## 3 Results

The CSA core is drawn (layout/sitka_csa.py, picture in doc/sitka_csa_layout.png).
The table below is copied from one run of `bash .ci/run` with HOME empty in
a clean clone of commit b7bba9a (2026-12-24, CI wall time 1066 s on 8 cores
and 7215 s of CPU, of which 903 s of wall time for the channel's rows and
139 s for its planted faults). The run ended `SIGNOFF PASS csa: 6 passed;
not applicable: lef, rebuilt, goals` and `SIGNOFF OPEN sitka (not signed
off): 2 passed; open: spec; not applicable: logic, liberty, arcs,
reference, rebuilt, goals`. signoff/csa.toml had zero DRC errors, an LVS
match, its layout fault caught and the gain row met at every corner on the
extracted CSA (0.896 to 1.096 mV/fC). Every row of signoff/sitka.toml ran
with the CSA extracted and the bias, injector and buffer cells from their
schematics. Rows that miss, with the reason, are listed in
`signoff/pending`.

| Row | Limit | tt | Worst over the five corners | Source |
|---|---|---|---|---|
| High-range gain (mV/fC) | 0.85 to 1.15 | 0.988 | 0.896 (ss_hot) to 1.096 (ff_cold) | extracted |
| Range ratio | 9.7 to 10.3 | 9.762 | 9.724 (ff_hot); 9.754 to 9.769 over 20 mismatch samples at tt | extracted |
| High-range ENC (e) | at most 800 | 563 | 691 (ss_hot) | extracted |
| High-range INL (%FS) | at most 1 | 0.65 | 0.72 (ff_cold) | extracted |
| Low-range INL (%FS) | at most 1 | 0.40 | 0.58 (ff_cold) | extracted |
| Recovery residual (%FS) | at most 1 | 0.16 | 0.28 (ss_hot) | extracted |
| Held share after 2 µs (%) | at least 90 | 91.98 | 90.47 (ff_cold) | extracted |
| CSA phase margin, high range (deg) | at least 55 | 92.4 | 90.4 (ff_cold) | extracted |
| CSA phase margin, low range (deg) | at least 55 | 77.5 | 75.8 (ss_cold) | extracted |
| Buffer phase margin (deg) | at least 55 | 68.2 | 63.8 (ff_cold) | extracted channel |
| Replica servo phase margin, RESET high / low (deg) | at least 55 | 80.4 / 75.9 | 76.1 / 70.0 (ff_cold) | extracted channel |
| Bootstrap fraction of unit 0 at 100 kHz | 0.50 to 0.56 | 0.523 | 0.516 (ff_cold) to 0.529 (ss_hot) | extracted |
| Start-up settling (µs) | at most 500 | 111.9 | 114.1 (ss_cold) | extracted |
| Power (mW) | at most 7 | 3.07 | tt only | extracted channel |
| Test-pulse step error (%) | at most 5 | 1.62 | 3.09 (ss_cold) | extracted |
| Range-change residual (%FS) | at most 1 | 0.11 | 0.17 (ss_hot) | extracted |
| Gate error at the RESET-low point (mV) | ±2 | -0.46 | -0.92 (ff_hot) | extracted |
| Gate error 100 µs after RESET (mV) | ±2 | 0.12 | 0.33 (ss_cold) | extracted |
| Discharge time constant, high / low range (µs) | 21 to 43 | 30.1 / 29.0 | 27.4 to 32.8 / 26.3 to 31.6; 28.4 to 32.0 over 20 samples at tt | extracted |
| Baseline OUT - VREF (mV) | ±40 | 30.4 | 30.4 (tt); 35.9 over 20 samples at tt | extracted |
| Model against transistors, high-range gain (%) | at most 3 | 0.34 | 0.96 (ss_hot) | model, terms from the extracted CSA |
| High-range gain from the model (mV/fC) | 0.85 to 1.15 | 0.992 | 0.904 (ss_hot) to 1.097 (ff_cold) | model, terms from the extracted CSA |
| Recovered-charge error of replayed crossings, high / low range (%) | none | 13.0 / 11.8 | 22.1 (ss_hot) / 18.9 (ss_cold) | model |
| Noise floor of replayed crossings, high / low range (e) | none | 1086 / 5546 | 1320 / 6656 (ff_hot) | model |
| Headroom at VREF ∓ 0.87 V (mV) | at least 50 | 66.3 / 75.0 (low / high end) | 54.0 (low end, ff_hot), 62.0 (high end, ss_cold) | schematic, `make headroom-schematic` in the same CI run; not measurable on the extracted CSA (signoff/pending) |

The time constant's spread over the five corners is 32.80 / 27.40 = 1.20 in
the high range and 1.20 in the low range (1.55 with the rppd reference of
the earlier sign-off). On the schematics, with estimated wire loads, the
high-range ENC is 585 e at tt and 717 e at ss_hot (doc/noise_table.rst),
above the 650 e that the schematic was to leave for drawing; the drawn CSA
adds less than estimated. The enlarged upper bootstrap legs of the idle
units and their shield plates hang on IN in the high range and raised the
extracted ENC at ss_hot from 645 e to 691 e (doc/failures.rst sections 24
and 26). Floating the idle gates of the high range lowered the ENC on an
earlier circuit, but all three recorded attempts broke other rows
(doc/failures.rst section 11), so the idle gates stay held at VSS. The
stretch rows printed as missed: range ratio within 1 % (9.754 worst over the
samples) and ENC at most 500 e (691 e at ss_hot). The planted faults were
all caught: the range-driver fault of the channel by the gain row, the
unit-MIM fault by the model's gain row, and the layout fault of the CSA by
LVS.

The crossings of process, supply, temperature and passives are recorded in
doc/crossings.rst: at the six crossings every row of their benches is met,
with hold at 90.71 % at its lowest (ss MOS with bcs passives at -40 C,
`make crossings` at commit aaca88b, CSA extracted).

## 4 Building and checking

`make` runs every bench of the channel at the typical corner side by side on
the cores, without the mismatch samples, and ends with one table of the
figures against their limits, then sorts the rows that missed
(`python3 -m sitka.rows`): it fails on a miss that is neither a stretch row
nor listed in `signoff/pending`. In a fresh clone of be1a781 it took 5 min 15 s
on 8 cores, with the stretch ENC row and the two headroom rows (not
measurable on the extracted CSA, listed) as its misses. `make
layout` draws the CSA core into build/gds/sitka_csa.gds. `make check` runs
what CI runs: the Python tests, then both sign-off configurations side by
side, `signoff/sitka.toml` (every row of the channel on the extracted CSA,
with the mismatch samples, the channel model and the planted faults) and
`signoff/csa.toml` (DRC, LVS and the gain row of the drawn CSA, and the
layout fault), and the headroom bench on the schematic at every corner. Both
install the Python packages that the project imports (numpy, scipy, pytest)
where they are missing.

The targets below run outside CI, and their results are kept in doc/ or in
this file. `make records` and `make plots` also install matplotlib.

| Target | Runs |
|---|---|
| `make records` | the channel model at tt: full transfer curve and INL in each range, output noise spectrum, sweep of grain speed and charge (doc/records.rst) |
| `make plots` | the datasheet's plots from runs of the extracted channel and the model (doc/plots) |
| `make schematic` | every bench but headroom on the schematics at the five corners, for the datasheet |
| `make characteristics` | doc/characteristics.rst, the datasheet's table, from `make check` and `make schematic` |
| `make crossings` | each block's shortest bench, hold, recovery and startup at the six crossing corners of benches/crossings.toml (doc/crossings.rst) |
| `make event-rate` | full-scale events of one sign every 50 µs and every 100 µs in the high range for 25 ms, over three restorer time constants, both signs, at ff_cold and ss_cold (section 2) |
| `make restorer` | unit 0's restorer channel current over a full-scale event of each sign in the high range, at ff_cold and ss_cold (section 2) |
| `make noise-table` | the noise bench at tt and ss_hot, grouped by device (doc/noise_table.rst) |
| `make nodeset` | the operating-point hints benches/nodeset.inc, from the opdump bench at ss_cold, each moving with the supply by its slope between 3.0 and 3.6 V at ff_cold |
| `make layout-plot` | doc/sitka_csa_layout.png |

```
make
make check
```

`bash .ci/run` installs the Python packages (numpy, scipy, pytest) and runs
`make check` in a fresh clone, then prints its wall time and its CPU time
(user and system, every process that it waited for included).

## 5 Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with numpy, scipy and pytest (matplotlib for the plots), KLayout with the kit's PCells, and `signoff`, the sign-off command
installed on the build machine. `signoff run` simulates every bench at every
corner and holds each figure to the locked limits in
`signoff/sitka.limits.toml`. Only a last line of `SIGNOFF PASS` is signed
off. A last line of `SIGNOFF OPEN` means that everything that failed is on
the pending list.

## 6 Documents

| File | Contents |
|---|---|
| doc/datasheet.rst | Datasheet: pins, characteristics over the corners, curves, layout, model, replay, comparison |
| doc/characteristics.rst | The datasheet's table, generated by `make characteristics` |
| doc/records.rst | Model records too long for CI, generated by `make records` |
| doc/plots/ | Datasheet plots, made by `make plots` and `make records` |
| doc/design_review.rst | Review findings with their failing cases, fixes and covering runs |
| doc/failures.rst | Design failures met during the work, with cause and fix |
| doc/noise_table.rst | Integrated noise by device group, generated by `make noise-table` |
| doc/crossings.rst | The channel at the crossing corners, from `make crossings` |
| doc/sitka_csa_layout.png | Drawn CSA core, made by `make layout-plot` |
| signoff/pending | Open rows and parts not yet built |
