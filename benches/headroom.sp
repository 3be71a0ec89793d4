* sitka-charge headroom bench: saturation margins at the ends of the swing
* ------------------------------------------------------------------------------
* headroom.sp: saturation margins of the CSA, buffer and bias lines
* ------------------------------------------------------------------------------
* A slow charge ramp moves OUT through the channel's own feedback. It lasts
* 10 us against a loop bandwidth of several MHz, so each time point is an
* operating point. The margin is the PSP output variable vsat, which is
* vds - vdss in magnitudes for both device types. Diodes, switches and logic
* are not saved. With a drawn CSA the names need --schematic, because the
* extracted devices are renumbered. The post script sitka.headroom reads the
* margins where OUT crosses VREF - 0.87 V and VREF + 0.87 V.

.include common.inc
.include ../circuits/sitka_channel.sp

* operating-point start: RESET high, high range
.param ns_reset = 1
.param ns_low = 0
.include nodeset.inc

.option klu

* The kick of RESET's fall on IN stops the default step control at ff_hot.
.option trtol=1

.param charge = 1.5p

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel

* Ramp of 1.5 pC over 10 us after the RESET of the pin table. OUT passes
* 0.87 V from its baseline at every corner before it clips.
vq     eq 0 pwl(0 0 70u 0 80u {charge/5p})

vlr    lowrange 0 0
vrst   rsts     0 pwl(0 {vdd} 60u {vdd} 60.01u 0)
rrst   rsts     reset 1k
vtp    tp       0 0
vvcal  vcal     0 1.35

.control
set wr_singlescale
set wr_vecnames

* Each run starts from an empty plot list, so a failed run leaves no data
* that the next wrdata could write under its name. reset drops the save
* list, so each run names its vectors again.
alterparam charge = 1.5e-12
reset
destroy all
save v(out) v(vref)

* CSA
save @n.xchan.xcore.xcsa.xmt.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xcsa.xm1.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xcsa.xm2.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xcsa.xmp1.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xcsa.xmp2.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xcsa.xmpc1.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xcsa.xmpc2.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xcsa.xmn1.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xcsa.xmn2.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xcsa.xmc1.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xcsa.xmc2.nsg13_hv_nmos[vsat]

* buffer
save @n.xchan.xcore.xbuf.xmpnc.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmpab.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmptl.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmp1.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmp2.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmps1.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmps2.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmpc1.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmpc2.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmfp.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmabp.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmpo.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmnpc.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmnpab.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmntl.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmn1.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmn2.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmnm1.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmnm2.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmnc1.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmnc2.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmfn.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmabn.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmno.nsg13_hv_nmos[vsat]

* bias line sources and cascodes
save @n.xchan.xcore.xbias.xin_c.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbias.xs_pt.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbias.xs_pt_c.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbias.xs_bp.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbias.xs_bp_c.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbias.xs_pc.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbias.xs_pc_c.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbias.xs_ns.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbias.xs_ns_c.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbias.xs_nc.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbias.xs_nc_c.nsg13_hv_pmos[vsat]
tran 20n 81u 0 50n
wrdata headroom_low.dat all

alterparam charge = -1.5e-12
reset
destroy all
save v(out) v(vref)

* CSA
save @n.xchan.xcore.xcsa.xmt.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xcsa.xm1.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xcsa.xm2.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xcsa.xmp1.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xcsa.xmp2.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xcsa.xmpc1.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xcsa.xmpc2.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xcsa.xmn1.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xcsa.xmn2.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xcsa.xmc1.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xcsa.xmc2.nsg13_hv_nmos[vsat]

* buffer
save @n.xchan.xcore.xbuf.xmpnc.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmpab.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmptl.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmp1.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmp2.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmps1.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmps2.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmpc1.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmpc2.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmfp.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmabp.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmpo.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbuf.xmnpc.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmnpab.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmntl.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmn1.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmn2.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmnm1.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmnm2.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmnc1.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmnc2.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmfn.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmabn.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbuf.xmno.nsg13_hv_nmos[vsat]

* bias line sources and cascodes
save @n.xchan.xcore.xbias.xin_c.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbias.xs_pt.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbias.xs_pt_c.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbias.xs_bp.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbias.xs_bp_c.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbias.xs_pc.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbias.xs_pc_c.nsg13_hv_nmos[vsat]
save @n.xchan.xcore.xbias.xs_ns.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbias.xs_ns_c.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbias.xs_nc.nsg13_hv_pmos[vsat]
save @n.xchan.xcore.xbias.xs_nc_c.nsg13_hv_pmos[vsat]
tran 20n 81u 0 50n
wrdata headroom_high.dat all
.endc
.end
