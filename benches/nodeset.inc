* ------------------------------------------------------------------------------
* nodeset.inc: operating-point hints for the channel instance xchan
* ------------------------------------------------------------------------------
* KLU does not find the operating point from zero. These levels, rounded from
* operating points at ff_cold and ss_hot, tied to VDD where the node follows it,
* are close enough at every corner.

* bias lines
.nodeset v(xchan.xcore.bn)=0.89         v(xchan.xcore.bp)={vdd-0.96}
+        v(xchan.xcore.ncas)=1.03       v(xchan.xcore.nsink)=0.82
+        v(xchan.xcore.pcas)={vdd-1.23} v(xchan.xcore.ptail)={vdd-1.12}
+        v(xchan.xcore.vgate)=2.48

* bias internals
.nodeset v(xchan.xcore.xbias.in_d)=0.30        v(xchan.xcore.xbias.nc_s)=0.22
+        v(xchan.xcore.xbias.ns_d)=0.22        v(xchan.xcore.xbias.nsink_raw)=0.82
+        v(xchan.xcore.xbias.pc_s)={vdd-0.27}  v(xchan.xcore.xbias.ptail_raw)={vdd-1.12}
+        v(xchan.xcore.xbias.r_pg)={vdd-0.75}  v(xchan.xcore.xbias.r_s)=1.46
+        v(xchan.xcore.xbias.r_u1)={vdd-0.11}  v(xchan.xcore.xbias.r_u2)={vdd-0.07}
+        v(xchan.xcore.xbias.r_u3)={vdd-0.03}  v(xchan.xcore.xbias.r_x)=1.36
+        v(xchan.xcore.xbias.sbp_d)=0.33       v(xchan.xcore.xbias.snc_d)={vdd-0.33}
+        v(xchan.xcore.xbias.sns_d)={vdd-0.33} v(xchan.xcore.xbias.spc_d)=0.33
+        v(xchan.xcore.xbias.spt_d)=0.33

* CSA
.nodeset v(in)=1.35                          v(xchan.csaout)=1.35
+        v(xchan.xcore.xcsa.side)=1.35       v(xchan.xcore.xcsa.tail)=1.95
+        v(xchan.xcore.xcsa.fold1)=0.23      v(xchan.xcore.xcsa.fold2)=0.25
+        v(xchan.xcore.xcsa.mirror)={vdd-1.02}
+        v(xchan.xcore.xcsa.top1)={vdd-0.27} v(xchan.xcore.xcsa.top2)={vdd-0.27}

* buffer
.nodeset v(out)=1.35                         v(xchan.xcore.xbuf.fnl)=0.34
+        v(xchan.xcore.xbuf.fnr)=0.34        v(xchan.xcore.xbuf.fpl)={vdd-0.41}
+        v(xchan.xcore.xbuf.fpr)={vdd-0.41}  v(xchan.xcore.xbuf.gn)=0.76
+        v(xchan.xcore.xbuf.gp)={vdd-0.80}   v(xchan.xcore.xbuf.nab)=1.59
+        v(xchan.xcore.xbuf.nab1)=0.73       v(xchan.xcore.xbuf.nc)=1.13
+        v(xchan.xcore.xbuf.nl)=0.84         v(xchan.xcore.xbuf.pab)=1.30
+        v(xchan.xcore.xbuf.pab1)={vdd-0.82} v(xchan.xcore.xbuf.pc)={vdd-1.41}
+        v(xchan.xcore.xbuf.tl)={vdd-0.77}   v(xchan.xcore.xbuf.tn)=0.51
+        v(xchan.xcore.xbuf.tp)=2.15   v(xchan.xcore.xbuf.zn)=1.35
+        v(xchan.xcore.xbuf.zp)=1.35


* Element gates. Their only DC path is a restorer of tens of pA, so Newton
* needs a start near the replica level. A deck that starts with RESET low
* first finds the RESET-high point and sets gate_guess from VGATE there.
.param gate_guess = 2.52
.nodeset v(xchan.xcore.xcsa.gate0)={gate_guess} v(xchan.xcore.xcsa.gate1)={gate_guess}
+        v(xchan.xcore.xcsa.gate2)={gate_guess} v(xchan.xcore.xcsa.gate3)={gate_guess}
+        v(xchan.xcore.xcsa.gate4)={gate_guess} v(xchan.xcore.xcsa.gate5)={gate_guess}
+        v(xchan.xcore.xcsa.gate6)={gate_guess} v(xchan.xcore.xcsa.gate7)={gate_guess}
+        v(xchan.xcore.xcsa.gate8)={gate_guess} v(xchan.xcore.xcsa.gate9)={gate_guess}
