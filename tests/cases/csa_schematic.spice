* sitka_csa schematic, cut down to a few elements
.subckt sitka_csa_unit IN SIDE GATE VSS
xcf    IN   SIDE cap_cmim w=25.35u l=25.35u
xc1    SIDE gate cap_cmim w=19.5u l=19.5u
.ends sitka_csa_unit

.subckt sitka_csa VDD VSS IN AOUT FOUT VREF LOWRANGE RESET PTAIL NSINK NCAS PCAS VGATE TRACK VRES
xu1    IN side gate1 VSS sitka_csa_unit
xsln   side  lr   FOUT VSS sg13_hv_nmos w=20u l=0.45u ng=2
.ends sitka_csa

.subckt sitka_inject VDD VSS TP VCAL VREF INJ
cwire  plate VSS 20f
.ends sitka_inject
