* sitka-charge tau bench: small-signal discharge time constant and baseline
* ------------------------------------------------------------------------------
* tau.sp: discharge time constant and baseline in both ranges
* ------------------------------------------------------------------------------
* From the RESET-low operating point, OUT over the electrode drive rises as
* s tau / (1 + s tau) times Ce/Cf, so tau is 1/(2 pi f) at the frequency f
* where it is 0.7071 of its value at 300 kHz.

.include common.inc
.include ../circuits/sitka_channel.sp

.param range       = 0

* operating-point start: RESET low
.param ns_reset = 0
.param ns_low = {range}
.include nodeset.inc

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel
vq     eq    0 dc 0 ac 1

vlr    lrs   0 {range*vdd}
rlr    lrs   lowrange 1k
vrst   rsts  0 0
rrst   rsts  reset    1k
vtp    tps   0 0
rtp    tps   tp       1k
vvcal  vcals 0 1.35
rvcal  vcals vcal     100

.control
save v(out) v(in) v(vref) v(xchan.csaout) v(xchan.xcore.vgate) v(xchan.xcore.xcsa.gate0)

foreach r 0 1
  alterparam range = $r
  if $r > 0
    set range_name = low
  else
    set range_name = high
  end
  reset

* operating point, checked before the figures are trusted
  op
  let op_in   = v(in)
  let op_out  = v(out)
  let base_mv = 1e3*(v(out) - v(vref))
  let op_gate = 1e3*(v(xchan.xcore.xcsa.gate0) - v(xchan.xcore.vgate) - 0.525*(v(xchan.csaout) - v(vref)))
  let op_ok   = abs(op_in - 1.35) lt 0.05 and abs(op_out - op_in) lt 0.1 and abs(op_gate) lt 10
  echo "op_gate_{$range_name}_mv = $&op_gate"
  set op_plot = $curplot

  ac dec 40 100 300k
  let op_ok   = {$op_plot}.op_ok
  let base_mv = {$op_plot}.base_mv
  let ratio = mag(v(out))/mag(v(out)[length(v(out)) - 1])
  let corner_hz = -1
  meas ac corner_hz when ratio=0.7071 rise=1
  let tau_us = -1
  let baseline_mv = 1e6
  if op_ok and corner_hz > 0
    let tau_us = 1e6/(2*pi*corner_hz)
    let baseline_mv = base_mv
  else
    echo "ERROR: {$range_name} range operating point off or no corner"
  end
  echo "tau_{$range_name}_us = $&tau_us"
  echo "baseline_mv = $&baseline_mv"
end
.endc
.end
