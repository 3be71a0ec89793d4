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
| sitka_bias | circuits/sitka_bias.sp | IBIAS mirror with cascodes, filtered CSA bias lines with RESET bypass, constant-conductance replica of the discharge element referenced to rppd with a RESET boost, gate target TRACK and restorer bias VRES |
| sitka_csa | circuits/sitka_csa.sp, layout/sitka_csa.py | PMOS-input folded cascode, ten feedback units each with a MIM, a bootstrapped NMOS discharge element, its gate restorer and switches, range and reset switches with their drivers. Drawn and extracted |
| sitka_inject | circuits/sitka_inject.sp | 0.5 pF cap_cmim calibration plate, CMOS switches to VREF and VCAL, TP driver |
| sitka_buffer | circuits/sitka_buffer.sp | Unity-gain two-stage buffer, complementary input pairs, class-AB output, Miller compensation |
| sitka_channel | circuits/sitka_channel.sp | Top level. `sitka_core` brings the two amplifier loops out to pins for the loop benches |

Each feedback unit carries its own discharge element, so both ranges share one
discharge time constant and the gain ratio is set by the count of units. The
element is a 220 µm long hv NMOS stack in triode whose gate follows 0.6 of the
unit's output-side swing through a capacitive divider. This cancels the
body effect's even-order term, so the element discharges both signs alike.
Its DC gate level comes from a replica whose conductance tracks an rppd
resistor, so the time constant follows only the rppd and MIM corners.

## 2 Pins

The pins of `sitka_channel` are listed below.

| Pin | Kind | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V | Only supply. VSS is the substrate |
| IN | analog in | VREF | Electrode. Draws the electrode leakage only |
| OUT | analog out | VREF ± 0.75 V | Buffered output into the sample-and-hold |
| VREF | analog in | 1.35 V | Baseline, from a source of at most 100 Ω. The channel draws about 2 µA from it |
| IBIAS | analog in | about 0.9 V | 10 µA sunk into the pin |
| LOWRANGE | static logic | 0 or VDD | 0 selects 1 pF (1.0 mV/fC), VDD selects 10 pF (0.1 mV/fC) |
| RESET | logic | 0 or VDD | High shorts the feedback array, sets the element gates to the replica level (idle gates to VSS), boosts the replica and bypasses the bias filters. At least 60 µs |
| TP | logic | 0 or VDD | Rising edge steps the calibration plate from VREF to VCAL |
| VCAL | analog in | 0 to 3.0 V | Test-pulse level. Q = 0.5 pF × (VCAL - VREF) |

The RESET widths and the operating conditions are listed below. Every bench
uses these widths. The event rate comes from `make event-rate` on commit
b824c76 with the CSA extracted, at tt: trains of eight full-scale events
every 50 µs held at least 90.3 % of each step and left at most 0.21 %FS
200 µs after the last, in both ranges and with both signs. Every 35 µs
(28.6 kHz) the held share fell to 88.3 %. At ff_cold a single full-scale
event already misses the hold row (section 3).

| Condition | Value |
|---|---|
| RESET after the supply ramp (10 µs from 0 V) | at least 60 µs |
| RESET after a change of LOWRANGE | at least 60 µs |
| RESET after an overload | at least 60 µs |
| Full-scale events of one sign | at most 20 kHz (one every 50 µs) at tt |
| Supply | 3.0 to 3.6 V |
| Temperature | -40 to 85 C |

During RESET the replica runs with ten boost copies, so it sets all ten
element gates within that width, and in the high range the nine idle gates
are held at VSS. After RESET each gate is held by a restorer of a few tens of
pA towards TRACK, which the bias cell makes as VGATE plus half of the FOUT
excursion. The channel draws about 2 µA from VREF (the replica and the
tracking copies).

## 3 Results

The CSA core is drawn (layout/sitka_csa.py, picture in doc/sitka_csa_layout.png).
The table below is copied from one run of `bash .ci/run` with HOME empty in
a clean clone of commit 7cffe91 (2026-12-24, CI wall time 2904 s on 8 cores,
of which 2373 s for the channel's rows and 486 s for its planted faults).
The run stays above the 30 minutes it was meant to keep to (doc/failures.rst
section 21). The run ended `SIGNOFF PASS csa: 6 passed; not applicable: lef,
rebuilt, goals` and `SIGNOFF OPEN sitka (not signed off): 2 passed; open:
spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`.
signoff/csa.toml had zero DRC errors, an LVS match, its layout fault caught
and the gain row met at every corner on the extracted CSA. Every row of
signoff/sitka.toml ran with the CSA extracted and the bias, injector and
buffer cells from their schematics. Rows that miss, with the reason, are
listed in `signoff/pending`.

| Row | Limit | tt | Worst over the five corners | Source |
|---|---|---|---|---|
| High-range gain (mV/fC) | 0.85 to 1.15 | 0.994 | 0.904 (ss_hot) to 1.102 (ff_cold) | extracted |
| Range ratio | 9.7 to 10.3 | 9.805 | 9.770 (ff_hot); 9.795 to 9.814 over 20 mismatch samples at tt | extracted |
| High-range ENC (e) | at most 800 | 534 | 645 (ss_hot) | extracted |
| High-range INL (%FS) | at most 1 | 0.51 | 0.53 (ff_cold) | extracted |
| Low-range INL (%FS) | at most 1 | 0.34 | 0.49 (ff_cold) | extracted |
| Recovery residual (%FS) | at most 1 | 0.33 | 0.91 (ss_cold) | extracted |
| Held share after 2 µs (%) | at least 90 | 92.14 | 88.15 (ff_cold), missed | extracted |
| CSA phase margin, high range (deg) | at least 55 | 91.6 | 89.8 (ff_cold) | extracted |
| CSA phase margin, low range (deg) | at least 55 | 77.4 | 75.7 (ss_cold) | extracted |
| Buffer phase margin (deg) | at least 55 | 68.2 | 63.8 (ff_cold) | extracted channel |
| Start-up settling (µs) | at most 500 | 112.4 | 124.1 (ss_hot) | extracted |
| Power (mW) | at most 7 | 3.07 | tt only | extracted channel |
| Test-pulse step error (%) | at most 5 | 1.82 | 3.34 (ss_cold) | extracted |
| Range-change residual (%FS) | at most 1 | 0.17 | 0.38 (ss_hot) | extracted |
| Gate error at the RESET-low point (mV) | ±2 | -0.28 | -0.69 (ff_hot) | extracted |
| Gate error 100 µs after RESET (mV) | ±2 | -0.68 | -0.85 (ff_hot) | extracted |
| Discharge time constant, high / low range (µs) | 21 to 43 | 30.4 / 29.1 | 24.1 to 37.5 / 23.1 to 35.9; 28.1 to 32.1 over 20 samples at tt | extracted |
| Baseline OUT - VREF (mV) | ±40 | 30.5 | 34.0 (ss_hot); 35.4 over 20 samples at tt | extracted |
| Model against transistors, high-range gain (%) | at most 3 | 0.83 | 1.20 (ff_hot) | model, terms from the extracted CSA |
| High-range gain from the model (mV/fC) | 0.85 to 1.15 | 1.003 | 0.914 (ss_hot) to 1.110 (ff_cold) | model, terms from the extracted CSA |
| Recovered-charge error of replayed crossings, high / low range (%) | none | 12.4 / 12.1 | 21.1 (ss_hot) / 18.4 (ss_cold) | model |
| Noise floor of replayed crossings, high / low range (e) | none | 1033 / 5548 | 1247 / 6624 (ff_hot) | model |
| Headroom at VREF ∓ 0.87 V (mV) | at least 50 | 66.3 / 75.0 (low / high end) | 54.5 (low end, ff_hot), 62.0 (high end, ss_cold) | schematic, `make headroom-schematic` in the same CI run; not measurable on the extracted CSA (signoff/pending) |

On the schematics, with estimated wire loads, the high-range ENC is 558 e at
tt and 673 e at ss_hot (doc/noise_table.rst), above the 650 e that the
schematic was to leave for drawing; the drawn CSA adds less than estimated.
Floating the idle gates of the high range lowers the ENC to 552.5 e at
ss_hot, drawn and extracted, but all three recorded attempts broke other rows
(doc/failures.rst section 11), so the idle gates stay held at VSS.
The stretch rows printed as missed: range ratio within 1 % (9.795 worst over
the samples) and ENC at most 500 e (645 e at ss_hot). The planted faults were
all caught: the range-driver fault of the channel by the gain and the ratio
rows, the unit-MIM fault by the model's gain row, and the layout fault of the
CSA by LVS.

The crossings of process, supply, temperature and passives are recorded in
doc/crossings.rst.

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
| `make event-rate` | full-scale events of one sign every 50 µs in the high range for 25 ms, over three restorer time constants, both signs, at ff_cold and ss_cold (section 2) |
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
