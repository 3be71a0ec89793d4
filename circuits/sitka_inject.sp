* ------------------------------------------------------------------------------
* sitka_inject.sp: test-pulse injector, 0.5 pF calibration plate
* ------------------------------------------------------------------------------
* TP low holds the plate at VREF, TP high moves it to VCAL, so the charge into
* INJ is 0.5 pF x (VCAL - VREF) at the nominal MIM (pin table, VCAL row). The
* MIM bottom plate is the switched side, which keeps its substrate parasitic
* off the CSA input.

.subckt sitka_inject VDD VSS TP VCAL VREF INJ

* TP driver
xtp1n  tpn  TP   VSS VSS sg13_hv_nmos w=1u   l=0.45u ng=1  $ minimum hv inverter
xtp1p  tpn  TP   VDD VDD sg13_hv_pmos w=2u   l=0.4u  ng=1  $ about twice n for mid-rail trip
xtp2n  tpp  tpn  VSS VSS sg13_hv_nmos w=1u   l=0.45u ng=1
xtp2p  tpp  tpn  VDD VDD sg13_hv_pmos w=2u   l=0.4u  ng=1

* plate switches
xrefn  plate tpn  VREF VSS sg13_hv_nmos w=2u l=0.45u ng=1  $ about 2 kohm with pmos, 1 ns plate edge
xrefp  plate tpp  VREF VDD sg13_hv_pmos w=4u l=0.4u  ng=1
xcaln  plate tpp  VCAL VSS sg13_hv_nmos w=2u l=0.45u ng=1  $ CMOS so VCAL may span 0 to 3 V
xcalp  plate tpn  VCAL VDD sg13_hv_pmos w=4u l=0.4u  ng=1

* calibration capacitor
xccal  INJ plate cap_cmim w=18.21u l=18.21u                 $ 1.5 fF/um2 and 40 aF/um edge give 0.500 pF

* wire load estimate
cwire  plate VSS 20f

.ends sitka_inject
