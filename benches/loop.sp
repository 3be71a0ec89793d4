* sitka-charge loop bench: CSA loop gain by Tian's method
* ------------------------------------------------------------------------------
* loop.sp: CSA phase margin in both ranges
* ------------------------------------------------------------------------------
* The loop is broken between the CSA output (a, xchan.csaout) and the feedback
* array (b, xchan.fout), with the buffer, electrode and hold load in place.

.include common.inc
.include ../circuits/sitka_channel.sp

.param range = 0

* operating-point start: RESET low
.param ns_reset = 0
.param ns_low = {range}
.include nodeset.inc

* ------------------------------------------------------------------------------
* Channel with the CSA loop brought out
* ------------------------------------------------------------------------------

.subckt loop_channel VDD VSS IN OUT VREF IBIAS LOWRANGE RESET TP VCAL
xcore  VDD VSS IN OUT VREF IBIAS LOWRANGE RESET TP VCAL csaout fout OUT sitka_core
.ends loop_channel

xchan  vdd 0 in out vref ibias lowrange reset tp vcal loop_channel
vq     eq 0 0

vlr    lrs   0 {range*vdd}
rlr    lrs   lowrange 1k
vrst   rsts  0 0
rrst   rsts  reset    1k
vtp    tps   0 0
rtp    tps   tp       1k
vvcal  vcals 0 1.35
rvcal  vcals vcal     100

* Tian probe
vi     xchan.fout xchan.csaout dc 0 ac 0
ii     0 xchan.fout dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames = false
save v(out) v(in) v(vref) v(xchan.fout) i(vi) v(xchan.xcore.vgate) v(xchan.xcore.xcsa.gate0)

* ------------------------------------------------------------------------------
* High range
* ------------------------------------------------------------------------------

* A failed operating point silently turns into a transient one, so the
* levels are checked before the margin is trusted.
op
set op_high = $curplot
let op_out  = v(out)
let op_in   = v(in)
let op_gate = 1e3*(v(xchan.xcore.xcsa.gate0) - v(xchan.xcore.vgate) - 0.525*(v(xchan.fout) - v(vref)))
echo "op_out_high_v = $&op_out"
echo "op_in_high_v = $&op_in"
echo "op_gate_high_mv = $&op_gate"
let op_high_ok = abs(op_in - 1.35) lt 0.05 and abs(op_out - op_in) lt 0.05 and abs(op_gate) lt 10

alter vi acmag=1
alter ii acmag=0
ac dec 20 10 1g
set ac_voltage = $curplot
let vb1 = v(xchan.fout)
let iv1 = i(vi)

alter vi acmag=0
alter ii acmag=1
ac dec 20 10 1g
let vb2 = v(xchan.fout)
let iv2 = i(vi)
let vb1 = {$ac_voltage}.vb1
let iv1 = {$ac_voltage}.iv1

let loop = -1/(1 - 1/(2*(iv1*vb2 - vb1*iv2) + vb1 + iv2))
let lmag = db(loop)
let lph  = 180/pi*cph(loop)
let dc_loop_high_db = lmag[0]
echo "dc_loop_high_db = $&dc_loop_high_db"
wrdata loop_high.dat lmag lph

* a failed meas keeps its old value, so both results start impossible
let unity_hz = -1
let ph_deg   = -1000
let high_ok = {$op_high}.op_high_ok
if high_ok and lmag[0] > 0 and abs(lph[0]) < 20
  meas ac unity_hz when lmag=0 fall=1
end
if unity_hz > 0
  meas ac ph_deg find lph at=unity_hz
end
let pm_high_deg    = 180 + ph_deg
let unity_high_mhz = unity_hz/1e6
if ph_deg < -999
  echo "ERROR: high range operating point off, loop gain not positive at DC or no unity crossing"
end
echo "unity_high_mhz = $&unity_high_mhz"
echo "pm_high_deg = $&pm_high_deg"

* ------------------------------------------------------------------------------
* Low range
* ------------------------------------------------------------------------------

alterparam range = 1
reset
op
set op_low = $curplot
let op_out  = v(out)
let op_in   = v(in)
let op_gate = 1e3*(v(xchan.xcore.xcsa.gate0) - v(xchan.xcore.vgate) - 0.525*(v(xchan.fout) - v(vref)))
echo "op_out_low_v = $&op_out"
echo "op_in_low_v = $&op_in"
echo "op_gate_low_mv = $&op_gate"
let op_low_ok = abs(op_in - 1.35) lt 0.05 and abs(op_out - op_in) lt 0.05 and abs(op_gate) lt 10

alter vi acmag=1
alter ii acmag=0
ac dec 20 10 1g
set ac_voltage = $curplot
let vb1 = v(xchan.fout)
let iv1 = i(vi)

alter vi acmag=0
alter ii acmag=1
ac dec 20 10 1g
let vb2 = v(xchan.fout)
let iv2 = i(vi)
let vb1 = {$ac_voltage}.vb1
let iv1 = {$ac_voltage}.iv1

let loop = -1/(1 - 1/(2*(iv1*vb2 - vb1*iv2) + vb1 + iv2))
let lmag = db(loop)
let lph  = 180/pi*cph(loop)
let dc_loop_low_db = lmag[0]
echo "dc_loop_low_db = $&dc_loop_low_db"
wrdata loop_low.dat lmag lph

let unity_hz = -1
let ph_deg   = -1000
let low_ok = {$op_low}.op_low_ok
if low_ok and lmag[0] > 0 and abs(lph[0]) < 20
  meas ac unity_hz when lmag=0 fall=1
end
if unity_hz > 0
  meas ac ph_deg find lph at=unity_hz
end
let pm_low_deg    = 180 + ph_deg
let unity_low_mhz = unity_hz/1e6
if ph_deg < -999
  echo "ERROR: low range operating point off, loop gain not positive at DC or no unity crossing"
end
echo "unity_low_mhz = $&unity_low_mhz"
echo "pm_low_deg = $&pm_low_deg"
.endc

.end
