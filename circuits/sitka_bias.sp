* ------------------------------------------------------------------------------
* sitka_bias.sp: bias lines and discharge gate replica
* ------------------------------------------------------------------------------

.subckt sitka_bias VDD VSS IBIAS VREF RESET PTAIL NSINK NCAS PCAS BN BP VGATE SENSE TRACK VRES SOUT R_PG

* ------------------------------------------------------------------------------
* RESET buffer
* ------------------------------------------------------------------------------

xrst_n1  rstb   RESET  VSS  VSS  sg13_hv_nmos w=1u    l=0.45u ng=1   ; minimum logic
xrst_p1  rstb   RESET  VDD  VDD  sg13_hv_pmos w=2u    l=0.4u  ng=1   ; twice for mobility
xrst_n2  rst    rstb   VSS  VSS  sg13_hv_nmos w=1u    l=0.45u ng=1   ; minimum logic
xrst_p2  rst    rstb   VDD  VDD  sg13_hv_pmos w=2u    l=0.4u  ng=1   ; twice for mobility

* ------------------------------------------------------------------------------
* Input mirror
* ------------------------------------------------------------------------------

* The input diode is the BN unit itself, so BN is the input gate behind a short link.
xin      in_d   IBIAS  VSS  VSS  sg13_hv_nmos w=4u    l=2u    ng=1   ; BN unit, 10 uA
xin_c    IBIAS  NCAS   in_d VSS  sg13_hv_nmos w=200u  l=0.5u  ng=20  ; a twentieth of the CSA cascode density, holds in_d 0.12 V above the folding nodes
xbn_link IBIAS  BN     VSS       rppd         w=2u    l=2u           ; link to the BN pin

* Current sinks, same density as the input
xs_pt    spt_d  IBIAS  VSS  VSS  sg13_hv_nmos w=8u    l=2u    ng=2   ; 2 units, 20 uA
xs_pt_c  ptail_raw NCAS spt_d VSS sg13_hv_nmos w=400u l=0.5u  ng=40  ; same density as xin_c
xs_bp    sbp_d  IBIAS  VSS  VSS  sg13_hv_nmos w=4u    l=2u    ng=1   ; 1 unit, 10 uA
xs_bp_c  BP     NCAS   sbp_d VSS sg13_hv_nmos w=200u  l=0.5u  ng=20  ; same density as xin_c
xs_pc    spc_d  IBIAS  VSS  VSS  sg13_hv_nmos w=10u   l=2u    ng=1   ; 2.5 units, 25 uA
xs_pc_c  PCAS   NCAS   spc_d VSS sg13_hv_nmos w=500u  l=0.5u  ng=50  ; same density as xin_c

* Start-up of the mirror. It conducts only while NCAS sits below IBIAS by a
* threshold, which never holds once NCAS is generated.
xst_m    VDD    IBIAS  NCAS VSS  sg13_hv_nmos w=0.3u  l=2u    ng=1   ; weak, off in operation

* ------------------------------------------------------------------------------
* PMOS line diodes
* ------------------------------------------------------------------------------

xd_pt    ptail_raw ptail_raw VDD VDD sg13_hv_pmos w=10u l=2u ng=1   ; PTAIL unit, 20 uA
xd_bp    BP     BP     VDD  VDD  sg13_hv_pmos w=12u   l=2u    ng=1   ; BP unit, 10 uA

* PCAS generator. The triode device sets the mirror unit drain near VDD - 0.3 V.
xd_pc    PCAS   PCAS   pc_s VDD  sg13_hv_pmos w=10u   l=0.5u  ng=1   ; PCAS cascode unit, 25 uA
xd_pc_t  pc_s   PCAS   VDD  VDD  sg13_hv_pmos w=3.3u  l=1u    ng=1   ; triode, sets the mirror drains near VDD - 0.34 V

* ------------------------------------------------------------------------------
* NMOS line generators
* ------------------------------------------------------------------------------

* PMOS sources at the BP density, three BP-like fingers each
xs_ns    sns_d  BP     VDD  VDD  sg13_hv_pmos w=30u   l=2u    ng=3   ; 25 uA
xs_ns_c  nsink_raw PCAS sns_d VDD sg13_hv_pmos w=20u  l=0.5u  ng=2   ; wide, more drain room
xs_nc    snc_d  BP     VDD  VDD  sg13_hv_pmos w=30u   l=2u    ng=3   ; 25 uA
xs_nc_c  NCAS   PCAS   snc_d VDD sg13_hv_pmos w=20u   l=0.5u  ng=2

* NSINK diode with its drain held at the consumer level by an NCAS cascode
xd_ns    ns_d   nsink_raw VSS VSS sg13_hv_nmos w=40u  l=2u    ng=4   ; four NSINK units, 25 uA
xd_ns_c  nsink_raw NCAS ns_d VSS sg13_hv_nmos w=25u   l=0.5u  ng=5   ; five NCAS units

* NCAS generator. The triode device sets the sink drain near 0.25 V.
xd_nc    NCAS   NCAS   nc_s VSS  sg13_hv_nmos w=25u   l=0.5u  ng=5   ; five NCAS units, 25 uA
xd_nc_t  nc_s   NCAS   VSS  VSS  sg13_hv_nmos w=3.7u  l=1u    ng=1   ; triode, sets the folding nodes near 0.26 V at ss_hot

* ------------------------------------------------------------------------------
* PTAIL and NSINK filters
* ------------------------------------------------------------------------------

xf_pt_r  ptail_raw PTAIL VDD     rhigh        w=0.5u  l=236u  b=19  ; 14 Mohm, corner near 600 Hz
xf_pt_s  ptail_raw rstb PTAIL VDD sg13_hv_pmos w=2u   l=0.4u  ng=1   ; bypass in reset
xf_pt_c1 VDD    PTAIL  VDD  VDD  sg13_hv_pmos w=100u  l=10u   ng=10  ; 4.7 pF
xf_pt_c2 VDD    PTAIL  VDD  VDD  sg13_hv_pmos w=100u  l=10u   ng=10  ; 4.7 pF
xf_pt_c3 VDD    PTAIL  VDD  VDD  sg13_hv_pmos w=100u  l=10u   ng=10  ; 4.7 pF
xf_pt_c4 VDD    PTAIL  VDD  VDD  sg13_hv_pmos w=100u  l=10u   ng=10  ; 4.7 pF

xf_ns_r  nsink_raw NSINK VSS     rhigh        w=0.5u  l=236u  b=19  ; 14 Mohm
xf_ns_s  nsink_raw rst  NSINK VSS sg13_hv_nmos w=2u   l=0.45u ng=1   ; bypass in reset
xf_ns_c1 VSS    NSINK  VSS  VSS  sg13_hv_nmos w=100u  l=10u   ng=10  ; about 4.4 pF, moderate inversion
xf_ns_c2 VSS    NSINK  VSS  VSS  sg13_hv_nmos w=100u  l=10u   ng=10
xf_ns_c3 VSS    NSINK  VSS  VSS  sg13_hv_nmos w=100u  l=10u   ng=10
xf_ns_c4 VSS    NSINK  VSS  VSS  sg13_hv_nmos w=100u  l=10u   ng=10
xf_ns_c5 VSS    NSINK  VSS  VSS  sg13_hv_nmos w=100u  l=10u   ng=10

* ------------------------------------------------------------------------------
* Discharge gate replica
* ------------------------------------------------------------------------------

* VGATE diode on the servo line r_pg
xr_pa    VGATE  r_pg   VDD  VDD  sg13_hv_pmos w=10u   l=10u   ng=1   ; needs 0.1 V at 3.0 V
xr_a     VGATE  VGATE  VREF VSS  sg13_hv_nmos w=0.6u  l=10u   ng=2   ; 44 times the element beta
xr_hold  VGATE  VREF             cap_cmim     w=58u   l=58u         ; 5 pF against RESET kicks

* ------------------------------------------------------------------------------
* Conductance servo
* ------------------------------------------------------------------------------

* The servo holds a replica of 440 element conductances at IBIAS / 10 with
* V_R across it, so the element follows V_R / IBIAS and not rppd. The replica
* spans VREF - V_R to VREF, and its gate diode has its source at the middle
* tap, so its mid-channel overdrive equals the element's at VREF and the
* body effect's linear term cancels. VGATE sits outside the loop.

* VREF taps
xs_r1    VREF   s_mid  VSS       rppd         w=0.5u  l=33u   b=0   ; one segment
xs_r2    s_mid  s_low  VSS       rppd         w=0.5u  l=33u   b=0   ; one segment
xs_r3    s_low  VSS    VSS       rppd         w=0.5u  l=33u   b=36  ; 37 segments, V_R = 0.0496 VREF, 2.0 uA

* replica and its gate
xs_rep   VREF   s_gate s_bot VSS sg13_hv_nmos w=6u    l=10u   ng=20  ; 20 element devices in parallel
xs_pg    s_gate r_pg   VDD  VDD  sg13_hv_pmos w=5u    l=10u   ng=1   ; half of xr_pa
xs_ga    s_gate s_gate s_gm VSS  sg13_hv_nmos w=0.6u  l=10u   ng=2   ; xr_a twice as long at half its current, 88 nA into the tap
xs_gb    s_gm   s_gate s_mid VSS sg13_hv_nmos w=0.6u  l=10u   ng=2

* Replica current, a tenth of IBIAS. Ten BN units in series match the input
* diode at every corner.
xs_kc    s_bot  NCAS   s_k0 VSS  sg13_hv_nmos w=20u   l=0.5u  ng=2   ; xin_c density
xs_k1    s_k0   IBIAS  s_k1 VSS  sg13_hv_nmos w=4u    l=2u    ng=1
xs_k2    s_k1   IBIAS  s_k2 VSS  sg13_hv_nmos w=4u    l=2u    ng=1
xs_k3    s_k2   IBIAS  s_k3 VSS  sg13_hv_nmos w=4u    l=2u    ng=1
xs_k4    s_k3   IBIAS  s_k4 VSS  sg13_hv_nmos w=4u    l=2u    ng=1
xs_k5    s_k4   IBIAS  s_k5 VSS  sg13_hv_nmos w=4u    l=2u    ng=1
xs_k6    s_k5   IBIAS  s_k6 VSS  sg13_hv_nmos w=4u    l=2u    ng=1
xs_k7    s_k6   IBIAS  s_k7 VSS  sg13_hv_nmos w=4u    l=2u    ng=1
xs_k8    s_k7   IBIAS  s_k8 VSS  sg13_hv_nmos w=4u    l=2u    ng=1
xs_k9    s_k8   IBIAS  s_k9 VSS  sg13_hv_nmos w=4u    l=2u    ng=1
xs_k10   s_k9   IBIAS  VSS  VSS  sg13_hv_nmos w=4u    l=2u    ng=1

* Error amplifier. s_bot drives the diode side, so SOUT falls and the replica
* gate rises when the replica conducts too little. SOUT drives r_pg, whose
* 7 to 11 pF of PMOS gates are the dominant pole. There is no state without
* current: with r_pg at VDD the replica is off, s_bot falls and SOUT pulls
* r_pg down.
xs_t     s_tail IBIAS  VSS  VSS  sg13_hv_nmos w=1u    l=10u   ng=1   ; about 0.5 uA, sets the loop bandwidth
xs_i1    s_o1   s_bot  s_tail VSS sg13_hv_nmos w=20u  l=5u    ng=2   ; large, the offset enters as offset / V_R
xs_i2    SOUT   s_low  s_tail VSS sg13_hv_nmos w=20u  l=5u    ng=2
xs_l1    s_o1   s_o1   VDD  VDD  sg13_hv_pmos w=20u   l=10u   ng=2   ; near the VSG of r_pg
xs_l2    SOUT   s_o1   VDD  VDD  sg13_hv_pmos w=20u   l=10u   ng=2

* ------------------------------------------------------------------------------
* Replica boost during RESET
* ------------------------------------------------------------------------------

* Ten more copies of xr_pa and xr_a at the same current density, so VGATE
* keeps its level and charges the ten element gates within the RESET width.
* The boost follows RESET through an RC delay, so it turns off after the CSA
* has opened the gate ties.
xbd_r    rst    rdl    VSS       rhigh        w=0.5u  l=50u   b=9   ; 1.5 Mohm
xbd_c    rdl    VSS    cap_cmim  w=46u l=46u                        ; 3.2 pF, 4.8 us with the resistor, 2.6 us after the ties at ff_hot
xbd_n1   rdb    rdl    VSS  VSS  sg13_hv_nmos w=0.5u  l=2u    ng=1  ; long, little crowbar current on the slow ramp
xbd_p1   rdb    rdl    VDD  VDD  sg13_hv_pmos w=1u    l=2u    ng=1
xbd_n2   rds    rdb    VSS  VSS  sg13_hv_nmos w=1u    l=0.45u ng=1  ; minimum logic, sharpens the edge
xbd_p2   rds    rdb    VDD  VDD  sg13_hv_pmos w=2u    l=0.4u  ng=1
xbd_n3   boostb rds    VSS  VSS  sg13_hv_nmos w=1u    l=0.45u ng=1
xbd_p3   boostb rds    VDD  VDD  sg13_hv_pmos w=2u    l=0.4u  ng=1
xbd_n4   boost  boostb VSS  VSS  sg13_hv_nmos w=1u    l=0.45u ng=1
xbd_p4   boost  boostb VDD  VDD  sg13_hv_pmos w=2u    l=0.4u  ng=1

xbp_a    VGATE  bpg    VDD  VDD  sg13_hv_pmos w=100u  l=10u   ng=10  ; ten xr_pa
xbp_on   bpg    boostb r_pg VDD  sg13_hv_pmos w=1u    l=0.4u  ng=1   ; gate switches, so no node floats
xbp_off  bpg    boost  VDD  VDD  sg13_hv_pmos w=1u    l=0.4u  ng=1
xbn_a    VGATE  bng    VREF VSS  sg13_hv_nmos w=6u    l=10u   ng=20  ; ten xr_a
xbn_on   bng    boostb VGATE VDD sg13_hv_pmos w=1u    l=0.4u  ng=1   ; p, VGATE is beyond an hv n at 3.0 V
xbn_off  bng    boostb VSS  VSS  sg13_hv_nmos w=1u    l=0.45u ng=1

* ------------------------------------------------------------------------------
* Gate restorer target and bias
* ------------------------------------------------------------------------------

* TRACK is VGATE plus 0.525 of the excursion of the unit side node SENSE,
* the bootstrap fraction of the drawn gates. z0 and z1 are copies of the
* replica diode at ten times its current, with sources at VREF and SENSE, so
* z1 - z0 follows SENSE with the body-effect slope of about 1.2. The divider
* takes 0.43 of it.
xt_p0    z0     r_pg   VDD  VDD  sg13_hv_pmos w=100u  l=10u   ng=10  ; ten xr_pa
xt_n0    z0     z0     VREF VSS  sg13_hv_nmos w=6u    l=10u   ng=20  ; ten xr_a
xt_p1    z1     r_pg   VDD  VDD  sg13_hv_pmos w=100u  l=10u   ng=10
xt_n1    z1     z1     SENSE VSS sg13_hv_nmos w=6u    l=10u   ng=20
xt_rt    z1     TRACK  VSS       rhigh        w=0.5u  l=95.8u b=1   ; 0.57 Mohm
xt_rb    TRACK  z0     VSS       rhigh        w=0.5u  l=72.2u b=1   ; 0.43 Mohm

* VRES sits one restorer-sized diode drop below TRACK, so every restorer
* carries about the diode's current when saturated. The capacitors move it
* with 0.70 of SENSE, more than TRACK, because the restorer's body effect
* would otherwise turn it on as TRACK rises and off as TRACK falls. When SENSE
* rises faster than TRACK can follow (TRACK runs into VDD at 3.0 V), the diode
* turns off and VRES floats up with the gates, so the restorers stay current
* limited, while the 17 pA sink lets it down only at about 15 mV per ms.
xr_d     VRES   VRES   TRACK VDD sg13_hv_pmos w=0.3u  l=10u   ng=1   ; copy of xrr
xr_k     VRES   vidle  VSS  VSS  sg13_hv_nmos w=0.3u  l=10u   ng=1   ; about 17 pA
xr_cu    SENSE  VRES   cap_cmim  w=25.1u l=25.1u                    ; 0.95 pF, 0.70 of SENSE with the drawn VRES rails
xr_cl    VRES   VREF   cap_cmim  w=9.9u l=9.9u                      ; 0.15 pF

* vidle biases the VRES sink.
xi_p     vidle  r_pg   VDD  VDD  sg13_hv_pmos w=1u    l=10u   ng=1   ; a tenth of xr_pa, about 17 nA
xi_n     vidle  vidle  VSS  VSS  sg13_hv_nmos w=30u   l=1u    ng=3   ; 1000 times the W/L of xr_k, about 17 pA there

.ends sitka_bias
