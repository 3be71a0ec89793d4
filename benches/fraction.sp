* sitka-charge fraction bench: bootstrap fraction of the element gates
* ------------------------------------------------------------------------------
* fraction.sp: gate, VRES and TRACK over FOUT in both ranges
* ------------------------------------------------------------------------------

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
save v(out) v(in) v(vref) v(xchan.csaout) v(xchan.xcore.vgate) v(xchan.xcore.track) v(xchan.xcore.vres)
+ v(xchan.xcore.xcsa.gate0) v(xchan.xcore.xcsa.gate1)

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
  let op_gate = 1e3*(v(xchan.xcore.xcsa.gate0) - v(xchan.xcore.vgate) - 0.525*(v(xchan.csaout) - v(vref)))
  let op_ok   = abs(op_in - 1.35) lt 0.05 and abs(op_out - op_in) lt 0.1 and abs(op_gate) lt 10
  echo "op_gate_{$range_name}_mv = $&op_gate"
  set op_plot = $curplot

* gates and VRES in the band of the discharge
  ac lin 1 100k 100k
  let gate0_ratio = mag(v(xchan.xcore.xcsa.gate0)/v(xchan.csaout))
  let gate1_ratio = mag(v(xchan.xcore.xcsa.gate1)/v(xchan.csaout))
  let vres_ratio  = mag(v(xchan.xcore.vres)/v(xchan.csaout))
  set band_plot = $curplot

* TRACK settles through megohms, so its slope is read well below the band
  ac lin 1 1k 1k
  let track_ratio = mag(v(xchan.xcore.track)/v(xchan.csaout))
  let op_ok       = {$op_plot}.op_ok
  let gate0_ratio = {$band_plot}.gate0_ratio
  let gate1_ratio = {$band_plot}.gate1_ratio
  let vres_ratio  = {$band_plot}.vres_ratio

  let fraction      = -1
  let gate1_low     = -1
  let vres_fraction = -1
  let track_slope   = -1
  if op_ok
    let fraction      = gate0_ratio
    let gate1_low     = gate1_ratio
    let vres_fraction = vres_ratio
    let track_slope   = track_ratio
  else
    echo "ERROR: {$range_name} range operating point off"
  end
  if $r > 0
    echo "fraction_low = $&fraction"
    echo "fraction_gate1_low = $&gate1_low"
  else
    echo "fraction = $&fraction"
  end
  echo "vres_fraction = $&vres_fraction"
  echo "track_slope_{$range_name} = $&track_slope"
end
.endc
.end
