* ------------------------------------------------------------------------------
* sitka_csa.sp: folded-cascode CSA with ten-unit feedback array
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Discharge element
* ------------------------------------------------------------------------------
* A 220 um long, 0.3 um wide hv NMOS in triode, drawn as 22 devices of 10 um
* because the model is valid to L = 10 um only. 30 Mohm at 0.2 V overdrive.

.subckt sitka_csa_element INNER OUTER GATE VSS
xm01  INNER  GATE s1     VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm02  s1     GATE s2     VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm03  s2     GATE s3     VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm04  s3     GATE s4     VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm05  s4     GATE s5     VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm06  s5     GATE s6     VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm07  s6     GATE s7     VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm08  s7     GATE s8     VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm09  s8     GATE s9     VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm10  s9     GATE s10    VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm11  s10    GATE s11    VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm12  s11    GATE s12    VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm13  s12    GATE s13    VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm14  s13    GATE s14    VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm15  s14    GATE s15    VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm16  s15    GATE s16    VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm17  s16    GATE s17    VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm18  s17    GATE s18    VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm19  s18    GATE s19    VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm20  s19    GATE s20    VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm21  s20    GATE s21    VSS sg13_hv_nmos w=0.3u l=10u ng=1
xm22  s21    GATE OUTER  VSS sg13_hv_nmos w=0.3u l=10u ng=1
.ends sitka_csa_element

* ------------------------------------------------------------------------------
* Feedback unit
* ------------------------------------------------------------------------------
* The MIM top plate faces IN. The MIM is trimmed below 1 pF so that the unit,
* with its element's gate coupling and the switch parasitics, is 1.00 pF.
* The gate follows 0.52 to 0.53 of the side node's swing through the divider,
* counted with the element's gate capacitance and the drawn gate route, which
* the layout shields with a plate on the side node. That fraction balances
* the two signs of a full-scale charge. Its DC level comes from a restorer
* that carries at most a few tens of pA towards TRACK, a level that follows
* the side node with the same slope, so the restorer passes almost no current
* during an event and cannot undo the bootstrap. Its gate VRES follows the side node too, so it stays current
* limited when the gate rises above what TRACK can reach at 3.0 V.
* An idle unit's gate is held at VSS. Every unit has its own gate node and
* switches, so the units match. Unit 0 ties OFF to VSS.

.subckt sitka_csa_unit IN SIDE GATE VREF VGATE TRACK VRES RSTB RST OFF VDD VSS
xcf    IN   SIDE cap_cmim w=25.35u l=25.35u                 $ 0.97 pF MIM, 30 fF left for the extracted parasitics
xel    IN   SIDE gate VSS sitka_csa_element

* bootstrap divider
xc1    SIDE gate cap_cmim w=19.5u l=19.5u                   $ 0.57 pF upper leg, for 0.525 with the element's gate capacitance and the drawn route
xc2    gate VREF cap_cmim w=16.2u l=16.2u                   $ 0.40 pF lower leg

* restorer
xrr    gate VRES TRACK VDD sg13_hv_pmos w=0.3u l=10u ng=1   $ subthreshold, a copy of the VRES diode

* gate switches to the replica level
xsr1   gate RSTB rx    VDD sg13_hv_pmos w=1u l=0.4u ng=1    $ p alone, gate levels near 2.6 V are beyond an hv n
xsd    gate RST  gate  VDD sg13_hv_pmos w=0.5u l=0.4u ng=1  $ half of xsr1, takes back the charge xsr1 leaves on the gate
xsr2   rx   OFF  VGATE VDD sg13_hv_pmos w=0.5u l=2u ng=1    $ long, so nine idle units leave VGATE unloaded in RESET
xrx    rx   OFF  VSS   VSS sg13_hv_nmos w=0.3u l=2u ng=1    $ holds rx of an idle unit, so no node floats

* idle element held off, the restorer's tens of pA go to VSS
xoff   gate OFF  VSS   VSS sg13_hv_nmos w=1u l=2u ng=1      $ long, leaks well under 1 pA when open
.ends sitka_csa_unit

* ------------------------------------------------------------------------------
* CSA
* ------------------------------------------------------------------------------

.subckt sitka_csa VDD VSS IN AOUT FOUT VREF LOWRANGE RESET PTAIL NSINK NCAS PCAS VGATE TRACK VRES

* logic buffers
xrn1   rstb  RESET    VSS VSS sg13_hv_nmos w=1u   l=0.45u ng=1
xrp1   rstb  RESET    VDD VDD sg13_hv_pmos w=2u   l=0.4u  ng=1
xrn2   rst   rstb     VSS VSS sg13_hv_nmos w=1u   l=0.45u ng=1
xrp2   rst   rstb     VDD VDD sg13_hv_pmos w=2u   l=0.4u  ng=1
xln1   lrb   LOWRANGE VSS VSS sg13_hv_nmos w=1u   l=0.45u ng=1
xlp1   lrb   LOWRANGE VDD VDD sg13_hv_pmos w=2u   l=0.4u  ng=1
xln2   lr    lrb      VSS VSS sg13_hv_nmos w=1u   l=0.45u ng=1
xlp2   lr    lrb      VDD VDD sg13_hv_pmos w=2u   l=0.4u  ng=1

* tail, 15 PTAIL units
xmt    tail  PTAIL VDD  VDD  sg13_hv_pmos w=150u  l=2u   ng=15   $ 300 uA, long for low noise and high Rout

* input pair, own well on the common source
xm1    fold1 IN    tail tail sg13_hv_pmos w=1500u l=0.5u ng=150  $ 1.6 pF Cgs, a third of 9 pF lies near the thermal optimum
xm2    fold2 VREF  tail tail sg13_hv_pmos w=1500u l=0.5u ng=150  $ matched to xm1

* folding sinks, 40 NSINK units each
xmn1   fold1 NSINK VSS  VSS  sg13_hv_nmos w=400u  l=2u   ng=40   $ 250 uA, 800 um2 for flicker, W/L 200 for a 0.20 V saturation voltage at ss_hot
xmn2   fold2 NSINK VSS  VSS  sg13_hv_nmos w=400u  l=2u   ng=40   $ matches xmn1

* NMOS cascodes, 20 NCAS units each
xmc1   AOUT  NCAS  fold1 VSS sg13_hv_nmos w=100u  l=0.5u ng=20   $ 100 uA, wide for a 0.16 V saturation voltage at the output low end
xmc2   mirror NCAS fold2 VSS sg13_hv_nmos w=100u  l=0.5u ng=20   $ matches xmc1

* wide-swing PMOS cascode mirror, diode side on fold2
xmp1   top1  mirror VDD  VDD sg13_hv_pmos w=40u   l=1u   ng=4    $ 4 mirror units, 100 uA
xmp2   top2  mirror VDD  VDD sg13_hv_pmos w=40u   l=1u   ng=4
xmpc1  AOUT  PCAS  top1  VDD sg13_hv_pmos w=40u   l=0.5u ng=4    $ 4 PCAS units
xmpc2  mirror PCAS top2  VDD sg13_hv_pmos w=40u   l=0.5u ng=4

* output compensation
xcc    AOUT  VSS  cap_cmim w=44.7u l=44.7u                         $ 3 pF dominant pole, both crossovers under 40 MHz

* feedback array, unit 0 always in the loop
xu0    IN FOUT gate0 VREF VGATE TRACK VRES rstb rst VSS VDD VSS sitka_csa_unit
xu1    IN side gate1 VREF VGATE TRACK VRES rstb rst lrb VDD VSS sitka_csa_unit
xu2    IN side gate2 VREF VGATE TRACK VRES rstb rst lrb VDD VSS sitka_csa_unit
xu3    IN side gate3 VREF VGATE TRACK VRES rstb rst lrb VDD VSS sitka_csa_unit
xu4    IN side gate4 VREF VGATE TRACK VRES rstb rst lrb VDD VSS sitka_csa_unit
xu5    IN side gate5 VREF VGATE TRACK VRES rstb rst lrb VDD VSS sitka_csa_unit
xu6    IN side gate6 VREF VGATE TRACK VRES rstb rst lrb VDD VSS sitka_csa_unit
xu7    IN side gate7 VREF VGATE TRACK VRES rstb rst lrb VDD VSS sitka_csa_unit
xu8    IN side gate8 VREF VGATE TRACK VRES rstb rst lrb VDD VSS sitka_csa_unit
xu9    IN side gate9 VREF VGATE TRACK VRES rstb rst lrb VDD VSS sitka_csa_unit

* range switches
xsln   side  lr   FOUT VSS sg13_hv_nmos w=20u l=0.45u ng=2   $ low range, under 200 ohm keeps the 9 pF zero above 100 MHz
xslp   side  lrb  FOUT VDD sg13_hv_pmos w=40u l=0.4u  ng=4
xshn   side  lrb  IN   VSS sg13_hv_nmos w=10u l=0.45u ng=2   $ high range, low resistance so its noise across the idle legs stays small

* reset switches
xsrn   IN    rst  FOUT VSS sg13_hv_nmos w=1u  l=0.45u ng=1   $ array short, IN sits at VREF so n alone passes

.ends sitka_csa
