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
| sitka_bias | circuits/sitka_bias.sp | IBIAS mirror with cascodes, filtered CSA bias lines with RESET bypass, constant-conductance replica of the discharge element referenced to rppd |
| sitka_csa | circuits/sitka_csa.sp | PMOS-input folded cascode, ten feedback units each with a MIM, a bootstrapped NMOS discharge element and its own gate switches, range and reset switches with their drivers |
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
| VREF | analog in | 1.35 V | Baseline, from a source of at most 100 Ω. The replica draws 0.3 to 0.5 µA from it |
| IBIAS | analog in | about 0.9 V | 10 µA sunk into the pin |
| LOWRANGE | static logic | 0 or VDD | 0 selects 1 pF (1.0 mV/fC), VDD selects 10 pF (0.1 mV/fC) |
| RESET | logic | 0 or VDD | High shorts the feedback array, sets the element gates to the replica level and bypasses the bias filters |
| TP | logic | 0 or VDD | Rising edge steps the calibration plate from VREF to VCAL |
| VCAL | analog in | 0 to 3.0 V | Test-pulse level. Q = 0.5 pF × (VCAL - VREF) |

RESET must be asserted for at least 2 µs at power-up, after an overload and
after every change of LOWRANGE. A range change leaves the nine switched gates
at their old level, or off, until RESET sets them again, so without it the low
range discharges 10 pF through one element.

## 3 Results

The figures below come from the schematic (hand-written subcircuits with
estimated wire loads), simulated by `signoff run signoff/sitka.toml` RESULTS_RUN.
No layout is drawn yet, so no figure comes from an extracted layout.

RESULTS_TABLE

Rows not met, and parts not built yet, are listed with their reasons in
`signoff/pending`, which CI prints after every run.

## 4 Building and checking

`make` runs every bench of the channel at the typical corner and prints its
figures. `make check` runs what CI runs: the Python tests, then the whole
sign-off at every corner, with the mismatch samples and the planted faults.

```
make
make check
```

`bash .ci/run` installs the Python packages (numpy, scipy, pytest) and runs
`make check` in a fresh clone.

## 5 Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command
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
| signoff/pending | Open rows and parts not yet built |
