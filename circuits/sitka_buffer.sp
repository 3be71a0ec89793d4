* ------------------------------------------------------------------------------
* sitka_buffer.sp: rail-to-rail unity-gain output buffer
* ------------------------------------------------------------------------------

.subckt sitka_buffer VDD VSS INP INN OUT BN BP

* ------------------------------------------------------------------------------
* Bias references
* ------------------------------------------------------------------------------

* cascode gates
xmpcb  pc   pc   pcs  VDD  sg13_hv_pmos w=10u  l=0.5u ng=1   $ 10 uA at the density of xmpc1, so fpl follows pcs
xmpct  pcs  pc   VDD  VDD  sg13_hv_pmos w=2.2u l=1u   ng=1   $ triode, holds the top sources 0.35 to 0.37 V below VDD at every corner
xmnpc  pc   BN   VSS  VSS  sg13_hv_nmos w=4u   l=2u   ng=1   $ one BN unit, 10 uA
xmncb  nc   nc   VSS  VSS  sg13_hv_nmos w=1u   l=2u   ng=1   $ 10 uA at a small W/L leaves the bottom mirror 0.4 V above VSS
xmpnc  nc   BP   VDD  VDD  sg13_hv_pmos w=12u  l=2u   ng=1   $ one BP unit, 10 uA

* class-AB translinear stacks
xmpab  nab  BP   VDD  VDD  sg13_hv_pmos w=12u  l=2u   ng=1   $ one BP unit, 10 uA
xmnab2 nab  nab  nab1 VSS  sg13_hv_nmos w=2u   l=0.5u ng=1   $ half of the class-AB NMOS, which carries 20 uA
xmnab1 nab1 nab1 VSS  VSS  sg13_hv_nmos w=2u   l=0.5u ng=1   $ 1/12 of the output NMOS sets 120 uA quiescent
xmnpab pab  BN   VSS  VSS  sg13_hv_nmos w=4u   l=2u   ng=1   $ one BN unit, 10 uA
xmpab2 pab  pab  pab1 VDD  sg13_hv_pmos w=6u   l=0.5u ng=1   $ half of the class-AB PMOS
xmpab1 pab1 pab1 VDD  VDD  sg13_hv_pmos w=6u   l=0.5u ng=1   $ 1/12 of the output PMOS

* ------------------------------------------------------------------------------
* Complementary input pairs
* ------------------------------------------------------------------------------

* NMOS pair, on above about 1.4 V
xmntl  tn   BN   VSS  VSS  sg13_hv_nmos w=16u  l=2u   ng=4   $ four BN units, 40 uA tail
xmn1   fpl  INN  tn   VSS  sg13_hv_nmos w=20u  l=1u   ng=2   $ wide for gm at 20 uA, well under 0.1 pF of gate
xmn2   fpr  INP  tn   VSS  sg13_hv_nmos w=20u  l=1u   ng=2   $ matches xmn1

* PMOS pair, on below VDD - 1.3 V
xmptl  tp   BP   VDD  VDD  sg13_hv_pmos w=48u  l=2u   ng=4   $ four BP units, 40 uA tail
xmp1   fnl  INN  tp   tp   sg13_hv_pmos w=40u  l=1u   ng=4   $ well tied to the tail to avoid body effect
xmp2   fnr  INP  tp   tp   sg13_hv_pmos w=40u  l=1u   ng=4   $ matches xmp1

* ------------------------------------------------------------------------------
* Folded cascode summing stage
* ------------------------------------------------------------------------------

* top sources and cascodes
xmps1  fpl  BP   VDD  VDD  sg13_hv_pmos w=72u  l=2u   ng=6   $ six BP units, 60 uA leaves 40 uA per branch
xmps2  fpr  BP   VDD  VDD  sg13_hv_pmos w=72u  l=2u   ng=6   $ matches xmps1
xmpc1  tl   pc   fpl  VDD  sg13_hv_pmos w=60u  l=0.5u ng=6   $ short for the folding pole, wide for 60 uA within 0.62 V of VDD at ff_hot
xmpc2  gp   pc   fpr  VDD  sg13_hv_pmos w=60u  l=0.5u ng=6   $ matches xmpc1

* bottom mirror and cascodes
xmnm1  fnl  nl   VSS  VSS  sg13_hv_nmos w=20u  l=1u   ng=2   $ 40 to 80 uA over the common-mode range at 0.4 V drain
xmnm2  fnr  nl   VSS  VSS  sg13_hv_nmos w=20u  l=1u   ng=2   $ matches xmnm1
xmnc1  nl   nc   fnl  VSS  sg13_hv_nmos w=20u  l=0.5u ng=2   $ short channel keeps the folding pole high
xmnc2  gn   nc   fnr  VSS  sg13_hv_nmos w=20u  l=0.5u ng=2   $ matches xmnc1

* floating current source, a copy of the class-AB pair
xmfp   nl   pab  tl   VDD  sg13_hv_pmos w=12u  l=0.5u ng=2   $ same as xmabp, so the left branch copies the right
xmfn   tl   nab  nl   VSS  sg13_hv_nmos w=4u   l=0.5u ng=1   $ same as xmabn

* ------------------------------------------------------------------------------
* Class-AB output stage
* ------------------------------------------------------------------------------

xmabp  gn   pab  gp   VDD  sg13_hv_pmos w=12u  l=0.5u ng=2   $ twice xmpab2, shares the 40 uA branch with xmabn
xmabn  gp   nab  gn   VSS  sg13_hv_nmos w=4u   l=0.5u ng=1   $ twice xmnab2
xmpo   OUT  gp   VDD  VDD  sg13_hv_pmos w=72u  l=0.5u ng=8   $ 12 times xmpab1, about 120 uA quiescent
xmno   OUT  gn   VSS  VSS  sg13_hv_nmos w=24u  l=0.5u ng=4   $ 12 times xmnab1, about 120 uA quiescent

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------

xccp   gp   zp   cap_cmim w=20u l=20u                         $ 0.6 pF on each output gate
xrzp   zp   OUT  VSS  rppd w=1u l=3.7u                        $ 1 kohm, near 1/gm of the output pair, removes the right-half-plane zero
xccn   gn   zn   cap_cmim w=20u l=20u                         $ matches xccp
xrzn   zn   OUT  VSS  rppd w=1u l=3.7u                        $ matches xrzp

.ends sitka_buffer
