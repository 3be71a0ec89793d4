* sitka_buffer loop gain into its load by Tian's method

* ------------------------------------------------------------------------------
* buffer_loop.sp: buffer phase margin into the track load
* ------------------------------------------------------------------------------

.include ../circuits/sitka_bias.sp
.include ../circuits/sitka_buffer.sp

* ------------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------------

vdd     vdd     0       {vdd}
vidd    vdd     vddbuf  0
vref    vrefsrc 0       1.35
rref    vrefsrc vref    100
iibias  0       ibias   10u
ribias  ibias   0       10meg
cibias  ibias   0       1p
vreset  rstsrc  0       0
rreset  rstsrc  reset   1k

xbias   vdd 0 ibias vref reset ptail nsink ncas pcas bn bp vgate sitka_bias
cptail  ptail   0       0.1p
cnsink  nsink   0       0.1p
cncas   ncas    0       0.1p
cpcas   pcas    0       0.1p
cvgate  vgate   0       0.1p

* ------------------------------------------------------------------------------
* Buffer, track switch and hold capacitor
* ------------------------------------------------------------------------------

* loop broken between OUT (a) and INN (b)
xbuf    vddbuf 0 vref b a bn bp sitka_buffer
vi      b       a       dc 0 ac 0
ii      0       b       dc 0 ac 0

xswn    a vdd   hold 0   sg13_hv_nmos w=2u l=0.45u ng=1
xswp    a 0     hold vdd sg13_hv_pmos w=4u l=0.4u  ng=1
xchold  hold    0       cap_cmim w=36.46u l=36.46u

.control
save v(a) v(b) v(vref) i(vi) i(vidd)

* operating point
op
let idd_ua    = i(vidd)*1e6
let offset_mv = (v(a)-v(vref))*1e3
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"

* voltage injection
alter vi acmag=1
alter ii acmag=0
ac dec 20 10 1g
let vb1 = v(b)
let iv1 = i(vi)

* current injection
alter vi acmag=0
alter ii acmag=1
ac dec 20 10 1g
let vb2 = v(b)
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
if lmag[0] > 0 and abs(lph[0]) < 20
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
  echo "ERROR: loop gain not positive at DC or no unity crossing"
end
.endc

.end
