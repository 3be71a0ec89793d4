* sitka_buffer loop gain into its load by Tian's method
* ------------------------------------------------------------------------------
* buffer_loop.sp: buffer phase margin into the track load
* ------------------------------------------------------------------------------
* The buffer's loop is broken between OUT (out) and its inverting input
* (buffb), inside the whole channel, so the bias lines carry the CSA, injector
* and buffer as their loads and OUT drives the track switch and hold capacitor
* of common.inc.

.include common.inc
.include ../circuits/sitka_channel.sp

* operating-point start: RESET high, high range
.param ns_reset = 1
.param ns_low = 0
.include nodeset.inc

* ------------------------------------------------------------------------------
* Channel with the buffer loop brought out
* ------------------------------------------------------------------------------

.subckt buffer_channel VDD VSS IN OUT VREF IBIAS LOWRANGE RESET TP VCAL BUFFB
xcore  VDD VSS IN OUT VREF IBIAS LOWRANGE RESET TP VCAL csaout csaout BUFFB sitka_core
.ends buffer_channel

xchan  vdd 0 in out vref ibias lowrange reset tp vcal buffb buffer_channel
vq     eq 0 0

* RESET is held asserted so the channel has a DC operating point with the
* CSA at VREF. The buffer's loop does not pass through the feedback array.
vlr    lrs   0 0
rlr    lrs   lowrange 1k
vrst   rsts  0 {vdd}
rrst   rsts  reset    1k
vtp    tps   0 0
rtp    tps   tp       1k
vvcal  vcals 0 1.35
rvcal  vcals vcal     100

* Tian probe
vi     buffb out dc 0 ac 0
ii     0     buffb dc 0 ac 0

.control
save v(out) v(buffb) v(vref) v(xchan.csaout) i(vi) i(vvdd)

* operating point
op
let supply_ua = -i(vvdd)*1e6
let offset_mv = (v(out)-v(xchan.csaout))*1e3
echo "supply_ua = $&supply_ua"
echo "offset_mv = $&offset_mv"

* A failed operating point silently turns into a transient one, so OUT is
* checked before the margin is trusted.
let op_ok = abs(v(out) - 1.35) lt 0.05

* voltage injection
alter vi acmag=1
alter ii acmag=0
ac dec 20 10 1g
let vb1 = v(buffb)
let iv1 = i(vi)

* current injection
alter vi acmag=0
alter ii acmag=1
ac dec 20 10 1g
let vb2 = v(buffb)
let iv2 = i(vi)
* op writes plot op1, so the voltage-injection run is plot ac1
let vb1 = ac1.vb1
let iv1 = ac1.iv1

* return ratio and margin
let loop  = -1/(1 - 1/(2*(iv1*vb2 - vb1*iv2) + vb1 + iv2))
let lmag  = db(loop)
let lph   = 180/pi*cph(loop)
let dc_loop_gain_db = lmag[0]
echo "dc_loop_gain_db = $&dc_loop_gain_db"

* a failed meas keeps its old value, so preset both results to impossible ones
let unity_hz = -1
let ph_deg   = -1000
if op1.op_ok and lmag[0] > 0 and abs(lph[0]) < 20
  meas ac unity_hz when lmag=0 fall=1
end
if unity_hz > 0
  meas ac ph_deg find lph at=unity_hz
end
if ph_deg > -999
  let pm_deg    = 180 + ph_deg
  let unity_mhz = unity_hz/1e6
  echo "unity_mhz = $&unity_mhz"
  echo "pm_deg = $&pm_deg"
else
  echo "ERROR: operating point off, loop gain not positive at DC or no unity crossing"
end
.endc

.end
