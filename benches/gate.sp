* sitka-charge gate bench: unit-0 element gate against its target
* ------------------------------------------------------------------------------
* gate.sp: gate error at the RESET-low point and 100 us after RESET
* ------------------------------------------------------------------------------
* The target is VGATE + 0.525 (FOUT - VREF), the level that the restorer aims
* at and the bootstrap follows.

.include common.inc
.include ../circuits/sitka_channel.sp

.option abstol=1e-13

* The kick of RESET's fall and the replica boost's turn-off on IN stops the
* default step control.
.option trtol=1

.param range       = 0
.param reset_level = {vdd}
.csparam vdd_level = {vdd}

* operating-point start: the state of the op, or RESET high at the transient's start
.param ns_reset = {reset_level/vdd}
.param ns_low = {range}
.include nodeset.inc

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel
vq     eq    0 0

* RESET for the pin table's 60 us in the transient, low in the second op
vlr    lrs   0 {range*vdd}
rlr    lrs   lowrange 1k
vrst   rsts  0 dc {reset_level} pwl(0 {vdd} 60u {vdd} 60.01u 0)
rrst   rsts  reset    1k
vtp    tps   0 0
rtp    tps   tp       1k
vvcal  vcals 0 1.35
rvcal  vcals vcal     100

.control
save v(vref) v(xchan.csaout) v(xchan.xcore.vgate) v(xchan.xcore.xcsa.gate0)

foreach r 0 1
  alterparam range = $r
  if $r > 0
    set range_name = low
  else
    set range_name = high
  end

* RESET-low operating point
  alterparam reset_level = 0
  reset
  op
  let error_mv = 1e3*(v(xchan.xcore.xcsa.gate0) - v(xchan.xcore.vgate) - 0.525*(v(xchan.csaout) - v(vref)))
  echo "gate_error_op_mv = $&error_mv"

* 100 us after a 60 us RESET from the RESET-high point
  alterparam reset_level = $&vdd_level
  reset
  tran 0.2u 160u 0 0.5u
  let gate_late  = 1e6
  let vgate_late = 0
  let fout_late  = 0
  let vref_late  = 0
  meas tran gate_late  find v(xchan.xcore.xcsa.gate0) at=160u
  meas tran vgate_late find v(xchan.xcore.vgate) at=160u
  meas tran fout_late  find v(xchan.csaout) at=160u
  meas tran vref_late  find v(vref) at=160u
  let error_mv = 1e3*(gate_late - vgate_late - 0.525*(fout_late - vref_late))
  echo "gate_error_reset_{$range_name}_mv = $&error_mv"
  echo "gate_error_reset_mv = $&error_mv"
end
.endc
.end
