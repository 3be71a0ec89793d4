* sitka-charge startup bench: baseline settling after the supply ramp
* ------------------------------------------------------------------------------
* startup.sp: OUT from power-up against the plain operating point
* ------------------------------------------------------------------------------
* Writes startup_RANGE.dat to the run folder for the post script
* python3 -m sitka.transient startup: time, then OUT, VGATE, the bias lines and
* unit 0's gate, each followed by its level at the operating point. The
* reference is a plain op at the same corner with the supply up and RESET
* low. The transient starts from the operating point with every source at
* 0 V, ramps the supply, the references and IBIAS together in 10 us, holds
* RESET for the 60 us of the pin table after the ramp, and runs to 600 us.

.include electrode.inc
.include ../circuits/sitka_channel.sp

.param range = 0

* up = 1: sources at their levels, for the reference point
* up = 0: every source at 0 V, the start of the transient
.param up = 1

* operating-point start: RESET low, for the reference point
.param ns_reset = 0
.param ns_low = {range}
.include nodeset.inc

* The ramp and RESET's fall kick IN, and the default step control stops there
* at the cold corners.
.option trtol=1
.option klu

* supply and references, ramped together
vvdd   vdd   0     dc {up*vdd}  pwl(0 0 10u {vdd})
vvref  vrefs 0     dc {up*1.35} pwl(0 0 10u 1.35)
rvref  vrefs vref  100
iibias 0     ibias dc {up*10u}  pwl(0 0 10u 10u)
ribias ibias 0     10meg
cibias ibias 0     1p

xchan  vdd   0 in out vref ibias lowrange reset tp vcal sitka_channel
vq     eq    0 0

* logic inputs follow the supply; RESET falls 60 us after the ramp
vlr    lrs   0     dc {up*range*vdd} pwl(0 0 10u {range*vdd})
rlr    lrs   lowrange 1k
vrst   rsts  0     dc 0 pwl(0 0 10u {vdd} 70u {vdd} 70.01u 0)
rrst   rsts  reset 1k
vtp    tps   0     0
rtp    tps   tp    1k
vvcal  vcals 0     dc {up*1.35} pwl(0 0 10u 1.35)
rvcal  vcals vcal  100

.control
set wr_singlescale
set wr_vecnames = false
save v(out) v(xchan.xcore.vgate) v(xchan.xcore.bn) v(xchan.xcore.bp) v(xchan.xcore.ncas) v(xchan.xcore.pcas) v(xchan.xcore.ptail) v(xchan.xcore.nsink) v(xchan.xcore.xcsa.gate0)

foreach r 0 1
  alterparam range = $r
  if $r > 0
    set range_name = low
  else
    set range_name = high
  end

* reference: the plain operating point with the supply up and RESET low
  alterparam up = 1
  reset
  op
  set op_plot = $curplot
  let ref_out = v(out)
  let ref_vgate = v(xchan.xcore.vgate)
  let ref_bn = v(xchan.xcore.bn)
  let ref_bp = v(xchan.xcore.bp)
  let ref_ncas = v(xchan.xcore.ncas)
  let ref_pcas = v(xchan.xcore.pcas)
  let ref_ptail = v(xchan.xcore.ptail)
  let ref_nsink = v(xchan.xcore.nsink)
  let ref_gate0 = v(xchan.xcore.xcsa.gate0)
  echo "ref_out_{$range_name}_v = $&ref_out"

* power-up from the operating point with every source at 0 V
  alterparam up = 0
  reset
  tran 0.1u 600u 0 2u
  let line_out = 0*v(out) + {$op_plot}.ref_out
  let line_vgate = 0*v(out) + {$op_plot}.ref_vgate
  let line_bn = 0*v(out) + {$op_plot}.ref_bn
  let line_bp = 0*v(out) + {$op_plot}.ref_bp
  let line_ncas = 0*v(out) + {$op_plot}.ref_ncas
  let line_pcas = 0*v(out) + {$op_plot}.ref_pcas
  let line_ptail = 0*v(out) + {$op_plot}.ref_ptail
  let line_nsink = 0*v(out) + {$op_plot}.ref_nsink
  let line_gate0 = 0*v(out) + {$op_plot}.ref_gate0
  wrdata startup_{$range_name}.dat v(out) line_out v(xchan.xcore.vgate) line_vgate v(xchan.xcore.bn) line_bn v(xchan.xcore.bp) line_bp v(xchan.xcore.ncas) line_ncas v(xchan.xcore.pcas) line_pcas v(xchan.xcore.ptail) line_ptail v(xchan.xcore.nsink) line_nsink v(xchan.xcore.xcsa.gate0) line_gate0
  destroy all
end
.endc

.end
