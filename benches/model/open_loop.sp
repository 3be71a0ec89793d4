* ------------------------------------------------------------------------------
* open_loop.sp: CSA open-loop transfer at every output level
* ------------------------------------------------------------------------------
* A DC source in series between AOUT and FOUT moves AOUT over its range while
* the element keeps the loop closed at DC, so FOUT, IN and the element stay at
* their operating point and IN - VREF is the input that the amplifier needs for
* that output level. The array stays in place, so AOUT carries its real load.

.include ../common.inc
.include ../../circuits/sitka_channel.sp

* operating-point start: RESET low
.param ns_reset = 0
.param ns_low = {range}
.include ../nodeset.inc

* the wrapper keeps the node names of nodeset.inc
.subckt open_channel VDD VSS IN OUT VREF IBIAS LOWRANGE RESET TP VCAL
xcore  VDD VSS IN OUT VREF IBIAS LOWRANGE RESET TP VCAL csaout fout OUT sitka_core
.ends open_channel

xchan  vdd 0 in out vref ibias lowrange reset tp vcal open_channel
vloop  xchan.csaout xchan.fout dc 0 ac 1
vq     eq    0 0

vlr    lrs   0 {range*vdd}
rlr    lrs   lowrange 1k
vrst   rsts  0 0
rrst   rsts  reset    1k
vtp    tps   0 0
rtp    tps   tp       1k
vvcal  vcals 0 1.35
rvcal  vcals vcal     100

.control
set wr_singlescale
set wr_vecnames = false
save v(xchan.csaout) v(xchan.fout) v(out) v(vref) v(in)

* operating point
op
let in_op   = v(in)
let fout_op = v(xchan.fout)
let out_op  = v(out)
let vref_op = v(vref)
wrdata open_loop_op.dat in_op fout_op out_op vref_op

* Input needed for each output level. Both sweeps start at the operating
* point, because a first step of 0.95 V stalls the DC solution.
dc vloop 0 0.95 0.025
let aout_rel = v(xchan.csaout) - v(vref)
let in_rel   = v(in) - v(vref)
let out_rel  = v(out) - v(vref)
wrdata open_loop_up.dat aout_rel in_rel out_rel

dc vloop 0 -0.95 -0.025
let aout_rel = v(xchan.csaout) - v(vref)
let in_rel   = v(in) - v(vref)
let out_rel  = v(out) - v(vref)
wrdata open_loop_down.dat aout_rel in_rel out_rel

* amplifier gain AOUT / (IN - VREF) against frequency
ac dec 10 10 1g
let aout_re = real(v(xchan.csaout))
let aout_im = imag(v(xchan.csaout))
let in_re   = real(v(in) - v(vref))
let in_im   = imag(v(in) - v(vref))
wrdata open_loop_ac.dat aout_re aout_im in_re in_im
.endc
