* sitka-charge servo loop bench: replica conductance servo by Tian's method
* ------------------------------------------------------------------------------
* servo_loop.sp: servo phase margin with RESET high and low
* ------------------------------------------------------------------------------
* The loop is broken between the error amplifier output (a, SOUT) and the
* replica line r_pg (b), with every copy of r_pg, VGATE and the channel in
* place. RESET high runs in the low range, where VGATE carries the ten tied
* gates and the boost.

.include common.inc
.include ../circuits/sitka_channel.sp

.param range = 1
.param reset_level = {vdd}
.csparam vdd_level = {vdd}

* operating-point start: the state of each op
.param ns_reset = {reset_level/vdd}
.param ns_low = {range}
.include nodeset.inc

* ------------------------------------------------------------------------------
* Channel with the servo loop brought out
* ------------------------------------------------------------------------------

* sitka_core with SOUT and r_pg apart. The probe sits inside, so r_pg keeps
* its name and its hint.
.subckt servo_core VDD VSS IN OUT VREF IBIAS LOWRANGE RESET TP VCAL AOUT FOUT
xbias  VDD VSS IBIAS VREF RESET ptail nsink ncas pcas bn bp vgate FOUT track vres sout r_pg sitka_bias
xcsa   VDD VSS IN AOUT FOUT VREF LOWRANGE RESET ptail nsink ncas pcas vgate track vres sitka_csa
xinj   VDD VSS TP VCAL VREF IN sitka_inject
xbuf   VDD VSS AOUT OUT OUT bn bp sitka_buffer

* Tian probe
vi     r_pg  sout  dc 0 ac 0
ii     0     r_pg  dc 0 ac 0
.ends servo_core

.subckt servo_channel VDD VSS IN OUT VREF IBIAS LOWRANGE RESET TP VCAL
xcore  VDD VSS IN OUT VREF IBIAS LOWRANGE RESET TP VCAL csaout csaout servo_core
.ends servo_channel

xchan  vdd 0 in out vref ibias lowrange reset tp vcal servo_channel
vq     eq    0 0

vlr    lrs   0 {range*vdd}
rlr    lrs   lowrange 1k
vrst   rsts  0 {reset_level}
rrst   rsts  reset    1k
vtp    tps   0 0
rtp    tps   tp       1k
vvcal  vcals 0 1.35
rvcal  vcals vcal     100

.control
set wr_singlescale
set wr_vecnames = false
save v(out) v(in) v(vref) v(xchan.xcore.r_pg) v(xchan.xcore.vgate) v(xchan.xcore.xbias.s_bot) v(xchan.xcore.xbias.s_low) i(v.xchan.xcore.vi)

foreach r 1 0
  if $r > 0
    set state = reset
    alterparam range = 1
    alterparam reset_level = $&vdd_level
  else
    set state = op
    alterparam range = 0
    alterparam reset_level = 0
  end
  reset

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* A failed operating point silently turns into a transient one, so the
* servo's balance is checked before the margin is trusted.
  op
  set op_plot = $curplot
  let op_error = 1e3*(v(xchan.xcore.xbias.s_bot) - v(xchan.xcore.xbias.s_low))
  let op_line  = v(vdd) - v(xchan.xcore.r_pg)
  echo "servo_error_{$state}_mv = $&op_error"
  echo "line_below_vdd_{$state}_v = $&op_line"
  let op_ok = abs(op_error) lt 1 and op_line gt 0.3 and op_line lt 1.5

* ------------------------------------------------------------------------------
* Loop gain
* ------------------------------------------------------------------------------

  alter v.xchan.xcore.vi acmag=1
  alter i.xchan.xcore.ii acmag=0
  ac dec 20 1 100meg
  set ac_voltage = $curplot
  let vb1 = v(xchan.xcore.r_pg)
  let iv1 = i(v.xchan.xcore.vi)

  alter v.xchan.xcore.vi acmag=0
  alter i.xchan.xcore.ii acmag=1
  ac dec 20 1 100meg
  let vb2 = v(xchan.xcore.r_pg)
  let iv2 = i(v.xchan.xcore.vi)
  let vb1 = {$ac_voltage}.vb1
  let iv1 = {$ac_voltage}.iv1

  let loop = -1/(1 - 1/(2*(iv1*vb2 - vb1*iv2) + vb1 + iv2))
  let lmag = db(loop)
  let lph  = 180/pi*cph(loop)
  let dc_loop_db = lmag[0]
  echo "dc_loop_{$state}_db = $&dc_loop_db"
  wrdata servo_loop_{$state}.dat lmag lph

* a failed meas keeps its old value, so both results start impossible
  let unity_hz = -1
  let ph_deg   = -1000
  let state_ok = {$op_plot}.op_ok
  if state_ok and lmag[0] > 0 and abs(lph[0]) < 20
    meas ac unity_hz when lmag=0 fall=1
  end
  if unity_hz > 0
    meas ac ph_deg find lph at=unity_hz
  end
  let pm_deg    = 180 + ph_deg
  let unity_khz = unity_hz/1e3
  if ph_deg < -999
    echo "ERROR: servo {$state} operating point off, loop gain not positive at DC or no unity crossing"
  end
  echo "unity_{$state}_khz = $&unity_khz"
  echo "pm_{$state}_deg = $&pm_deg"

  alter v.xchan.xcore.vi acmag=0
  alter i.xchan.xcore.ii acmag=0
end
.endc

.end
