* ------------------------------------------------------------------------------
* sitka_bias.sp: bias lines and discharge gate replica
* ------------------------------------------------------------------------------

.subckt sitka_bias VDD VSS IBIAS VREF RESET PTAIL NSINK NCAS PCAS BN BP VGATE SENSE TRACK VRES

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

* Beta multiplier on the element geometry. A and B use the element's own
* 0.3 um by 10 um channel, so R_element follows the rppd resistor alone.
xr_pb    r_pg   r_pg   VDD  VDD  sg13_hv_pmos w=10u   l=10u   ng=1   ; long, weak inversion
xr_pa    VGATE  r_pg   VDD  VDD  sg13_hv_pmos w=10u   l=10u   ng=1   ; needs 0.1 V at 3.0 V
xr_a     VGATE  VGATE  VREF VSS  sg13_hv_nmos w=0.6u  l=10u   ng=2   ; 44 times the element beta
xr_b     r_pg   VGATE  r_s  VSS  sg13_hv_nmos w=2.4u  l=10u   ng=8   ; K = 4
xr_r     r_s    VREF   VSS       rppd         w=0.5u  l=173.1u b=7  ; 715 kohm, sets 29.9 Mohm at tt
xr_hold  VGATE  VREF             cap_cmim     w=58u   l=58u         ; 5 pF against RESET kicks

* Start-up of the replica. r_x is pulled up by a small BP-derived current and
* pulled to VREF once device S, a copy of A, sees VGATE near its level. The
* pull-down on r_pg returns to VREF so that it has no drive in operation.
xr_su1   r_x    BP     r_u1 VDD  sg13_hv_pmos w=0.3u  l=10u   ng=1   ; four in series for tens of nA
xr_su2   r_u1   BP     r_u2 VDD  sg13_hv_pmos w=0.3u  l=10u   ng=1
xr_su3   r_u2   BP     r_u3 VDD  sg13_hv_pmos w=0.3u  l=10u   ng=1
xr_su4   r_u3   BP     VDD  VDD  sg13_hv_pmos w=0.3u  l=10u   ng=1
xr_ss    r_x    VGATE  VREF VSS  sg13_hv_nmos w=1.2u  l=10u   ng=4   ; twice A, outruns the pull-up
xr_st    r_pg   r_x    VREF VSS  sg13_hv_nmos w=1u    l=1u    ng=1   ; strong pull-down

* ------------------------------------------------------------------------------
* Replica boost during RESET
* ------------------------------------------------------------------------------

* Ten more copies of xr_pa and xr_a at the same current density, so VGATE
* keeps its level and charges the ten element gates within the RESET width.
* The boost follows RESET through an RC delay, so it turns off after the CSA
* has opened the gate ties.
xbd_r    rst    rdl    VSS       rhigh        w=0.5u  l=50u   b=9   ; 1.5 Mohm
xbd_c    rdl    VSS    cap_cmim  w=36u l=36u                        ; 2 pF, 3 us with the resistor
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
