<!-- ------------------------------------------------------------------------------
README.md: sitka-charge channel datasheet and build
------------------------------------------------------------------------------- -->

# sitka-charge

sitka-charge is a two-range, low-noise charge-sensitive amplifier channel for
the wire electrodes of a cosmic dust trajectory sensor. It is built in IHP
SG13G2 with sg13_hv MOS only and runs from one supply of 3.0 to 3.6 V over
-40 to 85 C. The high range gives 1.0 mV/fC over ±750 fC and the low range a
tenth of that over ±7.5 pC. Both swing ±0.75 V about VREF, and a positive
charge into IN gives a negative output step.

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

RESET must be asserted for at least 60 µs after the supply is up, after an
overload, and after every change of LOWRANGE. During RESET the replica runs
at eleven times its current, so it sets all ten element gates within that
width, and in the high range the nine idle gates are held at VSS. After
RESET each gate is held by a restorer of a few tens of pA towards TRACK,
which the bias cell makes as VGATE plus half of the FOUT excursion. The
channel draws about 2 µA from VREF (the replica and the tracking copies).

## 3 Results

The CSA core is drawn (layout/sitka_csa.py, picture in doc/sitka_csa_layout.png)
and `signoff run signoff/csa.toml` ended `SIGNOFF PASS csa` in a clean clone of
commit 621d9f6 on 2026-12-23: zero DRC errors, LVS match of 324 devices and
15 ports, and the gain row met at every corner on the extracted CSA. The
channel configuration runs every row on the extracted CSA. The figures below
come from that run's channel part where it had finished (the clean clone's
build/signoff/sitka), or from the bench named beside them. Rows that miss,
and the reason, are listed in `signoff/pending`.

| Row | Limit | Figure | Source |
|---|---|---|---|
| High-range gain (mV/fC) | 0.85 to 1.15 | 0.921 (ss_hot) to 1.123 (ff_cold), 1.013 at tt | extracted, every corner |
| Range ratio | 9.7 to 10.3 | 9.766 to 9.803 | extracted, tt, ss_hot, ff_cold, ff_hot; no operating point in the low range at ss_cold |
| High-range ENC (e) | at most 800 | 579 at ff_hot | extracted; noise bench has no operating point at ss_cold, ss_hot, ff_cold |
| High-range INL (%FS) | at most 1 | 0.53 at tt, 0.42 at ff_hot | extracted |
| Low-range INL (%FS) | at most 1 | 0.36 at tt, 0.42 at ff_hot | extracted |
| Recovery residual (%FS) | at most 1 | 0.34 at tt, RESET-low starts included | extracted |
| Held share after 2 µs (%) | at least 90 | 92.04 at tt, RESET-low starts included | extracted |
| Buffer phase margin (deg) | at least 55 | 65.1 (ff_hot) to 72.5 | extracted channel |
| Power at tt (mW) | at most 7 | 3.07 | extracted channel |
| CSA phase margin, high / low range (deg) | at least 55 | 91.6 / 77.4 at tt | extracted, `signoff sim ... loop --corner tt`, no DC hold |
| Headroom at VREF ∓ 0.87 V (mV) | at least 50 | 53.9 (ff_hot) to 81.8 | schematic, headroom bench at every corner |

The operating point with RESET low, which the noise, loop, tau and gate
benches and the RESET-low cases of hold and recovery start from, is not
found by ngspice at every corner (doc/failures.rst section 10). That is the
main open item of the channel.

## 4 Building and checking

`make` runs every bench of the channel at the typical corner, goes on past a
bench that misses its row, and lists those that missed at its end. `make
layout` draws the CSA core into build/gds/sitka_csa.gds. `make check` runs
what CI runs: the Python tests, then both sign-off configurations side by
side, `signoff/sitka.toml` (every row of the channel on the extracted CSA,
with the mismatch samples and the planted faults) and `signoff/csa.toml`
(DRC, LVS and the gain row of the drawn CSA, and the layout fault). `make
noise-table` writes doc/noise_table.rst.

```
make
make check
```

`bash .ci/run` installs the Python packages (numpy, scipy, pytest) and runs
`make check` in a fresh clone, then prints its wall time.

## 5 Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with numpy, scipy and pytest, KLayout with the kit's PCells, and `signoff`, the sign-off command
installed on the build machine. `signoff run` simulates every bench at every
corner and holds each figure to the locked limits in
`signoff/sitka.limits.toml`. Only a last line of `SIGNOFF PASS` is signed
off. A last line of `SIGNOFF OPEN` means that everything that failed is on
the pending list.

## 6 Documents

| File | Contents |
|---|---|
| doc/design_review.rst | Review findings with their failing cases, fixes and covering runs |
| doc/failures.rst | Design failures met during the work, with cause and fix |
| doc/noise_table.rst | Integrated noise by device group, generated by `make noise-table` |
| doc/sitka_csa_layout.png | Drawn CSA core, made by `make layout-plot` |
| signoff/pending | Open rows and parts not yet built |
