* sitka_csa, extracted, cut down to a few elements
.subckt sitka_csa VDD VSS IN AOUT FOUT VREF LOWRANGE RESET PTAIL NSINK NCAS PCAS VGATE TRACK VRES
X8 fold1 IN tail tail sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
Cw16 FOUT IN 4.68838e-15
Cw37 FOUT side 5.32028e-15
Cw52 side FOUT
+ 1.1f
Cw53 SIDE fout 0.2e-15
Cw60 side VSS 1.623e-13
Cw61 FOUT side_1 3.0e-15
.ends sitka_csa

.subckt sitka_bias VDD VSS FOUT side
Cx1 FOUT side 1p
.ends sitka_bias
