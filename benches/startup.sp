* sitka-charge startup bench: settling after the supply ramp
* ------------------------------------------------------------------------------
* startup.sp: power-up settling of OUT, bias lines and gates
* ------------------------------------------------------------------------------

.include common.inc
.include nodeset.inc
.include ../circuits/sitka_channel.sp

.option klu

* Tighter truncation-error control. With the default trtol of 7 the ramp stops
* with a time step too small at ff_cold.
.option trtol=1

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel
vq     eq    0        0

* ------------------------------------------------------------------------------
* Logic and calibration inputs
* ------------------------------------------------------------------------------

* LOWRANGE and RESET follow VDD up the ramp. The control block sets the range
* level and the DC values of both reference operating points.
vlr    lrs   0        dc 0 pwl(0 0 10u 0)
rlr    lrs   lowrange 1k
vrst   rsts  0        dc 0 pwl(0 0 10u {vdd} 30u {vdd} 30.01u 0)
rrst   rsts  reset    1k
vtp    tps   0        0
rtp    tps   tp       1k
vvcal  vcals 0        1.35
rvcal  vcals vcal     1k

* ------------------------------------------------------------------------------
* Gate holds for the reference operating point
* ------------------------------------------------------------------------------

* With RESET low the element gates have no DC path stronger than the switch
* leakage, so the operating point has no healthy solution. These resistors
* hold the gates of the units in use at VGATE for the reference point only
* and are opened (1e18 ohm) for the transients.
rhold0 xchan.xcore.xcsa.xu0.gate xchan.xcore.vgate 1e18
rhold1 xchan.xcore.xcsa.xu1.gate xchan.xcore.vgate 1e18
rhold2 xchan.xcore.xcsa.xu2.gate xchan.xcore.vgate 1e18
rhold3 xchan.xcore.xcsa.xu3.gate xchan.xcore.vgate 1e18
rhold4 xchan.xcore.xcsa.xu4.gate xchan.xcore.vgate 1e18
rhold5 xchan.xcore.xcsa.xu5.gate xchan.xcore.vgate 1e18
rhold6 xchan.xcore.xcsa.xu6.gate xchan.xcore.vgate 1e18
rhold7 xchan.xcore.xcsa.xu7.gate xchan.xcore.vgate 1e18
rhold8 xchan.xcore.xcsa.xu8.gate xchan.xcore.vgate 1e18
rhold9 xchan.xcore.xcsa.xu9.gate xchan.xcore.vgate 1e18

* ------------------------------------------------------------------------------
* Start of the transients
* ------------------------------------------------------------------------------

* With VDD at 0 most nodes float on leakage, and the operating point at the
* start of the transients fails at some corners. Every node of nodeset.inc
* is held at 0 V for that point.
.ic v(xchan.xcore.bn)=0              v(xchan.xcore.bp)=0
+   v(xchan.xcore.ncas)=0            v(xchan.xcore.nsink)=0
+   v(xchan.xcore.pcas)=0            v(xchan.xcore.ptail)=0
+   v(xchan.xcore.vgate)=0
.ic v(xchan.xcore.xbias.in_d)=0      v(xchan.xcore.xbias.nc_s)=0
+   v(xchan.xcore.xbias.ns_d)=0      v(xchan.xcore.xbias.nsink_raw)=0
+   v(xchan.xcore.xbias.pc_s)=0      v(xchan.xcore.xbias.ptail_raw)=0
+   v(xchan.xcore.xbias.r_pg)=0      v(xchan.xcore.xbias.r_s)=0
+   v(xchan.xcore.xbias.r_u1)=0      v(xchan.xcore.xbias.r_u2)=0
+   v(xchan.xcore.xbias.r_u3)=0      v(xchan.xcore.xbias.r_x)=0
+   v(xchan.xcore.xbias.sbp_d)=0     v(xchan.xcore.xbias.snc_d)=0
+   v(xchan.xcore.xbias.sns_d)=0     v(xchan.xcore.xbias.spc_d)=0
+   v(xchan.xcore.xbias.spt_d)=0
.ic v(in)=0                          v(xchan.csaout)=0
+   v(xchan.xcore.xcsa.side)=0       v(xchan.xcore.xcsa.tail)=0
+   v(xchan.xcore.xcsa.fold1)=0      v(xchan.xcore.xcsa.fold2)=0
+   v(xchan.xcore.xcsa.mirror)=0     v(xchan.xcore.xcsa.top1)=0
+   v(xchan.xcore.xcsa.top2)=0
.ic v(out)=0                         v(xchan.xcore.xbuf.fnl)=0
+   v(xchan.xcore.xbuf.fnr)=0        v(xchan.xcore.xbuf.fpl)=0
+   v(xchan.xcore.xbuf.fpr)=0        v(xchan.xcore.xbuf.gn)=0
+   v(xchan.xcore.xbuf.gp)=0         v(xchan.xcore.xbuf.nab)=0
+   v(xchan.xcore.xbuf.nab1)=0       v(xchan.xcore.xbuf.nc)=0
+   v(xchan.xcore.xbuf.nl)=0         v(xchan.xcore.xbuf.pab)=0
+   v(xchan.xcore.xbuf.pab1)=0       v(xchan.xcore.xbuf.pc)=0
+   v(xchan.xcore.xbuf.tl)=0         v(xchan.xcore.xbuf.tn)=0
+   v(xchan.xcore.xbuf.tp)=0         v(xchan.xcore.xbuf.zn)=0
+   v(xchan.xcore.xbuf.zp)=0

.control

* ------------------------------------------------------------------------------
* Watched nodes
* ------------------------------------------------------------------------------

* Index in slowest_node: 1 OUT, 2 to 8 bias lines, 9 to 11 replica, 12 to 21
* gates of units 0 to 9, plus 100 for the low range. The high range watches
* the first twelve, because units 1 to 9 are held off there.
set nodes = ( out xchan.xcore.ptail xchan.xcore.nsink xchan.xcore.ncas
+             xchan.xcore.pcas xchan.xcore.bn xchan.xcore.bp xchan.xcore.vgate
+             xchan.xcore.xbias.r_x xchan.xcore.xbias.r_s xchan.xcore.xbias.r_pg
+             xchan.xcore.xcsa.xu0.gate xchan.xcore.xcsa.xu1.gate
+             xchan.xcore.xcsa.xu2.gate xchan.xcore.xcsa.xu3.gate
+             xchan.xcore.xcsa.xu4.gate xchan.xcore.xcsa.xu5.gate
+             xchan.xcore.xcsa.xu6.gate xchan.xcore.xcsa.xu7.gate
+             xchan.xcore.xcsa.xu8.gate xchan.xcore.xcsa.xu9.gate )
save $nodes in vref reset

* Every result starts at a failing value, because a failed step keeps the
* old one.
let vsup      = @vvdd[dc]
let ibias_dc  = @iibias[dc]
let fs_band   = 0.01*0.75
let t_ramp    = 10u
let t_stop    = 600u
let unsettled = 9999
let settle_high_us = unsettled
let settle_low_us  = unsettled
let slowest_high   = -1
let slowest_low    = -1
let ok_high        = 0
let ok_low         = 0
let ok_run         = 0

foreach range 0 1
  let low   = $range
  let level = low*vsup
  let used  = 12
  if low = 1
    let used = 21
  end

* ------------------------------------------------------------------------------
* Reference operating points
* ------------------------------------------------------------------------------

* The reference is the RESET-low operating point with the gates of the units
* in use held at VGATE by the 1 Mohm holds, the level that RESET and the
* pseudo-resistors give them. OUT is then VREF plus the CSA and buffer
* offsets and the leakage drop across the elements. A plain op with RESET
* low does not converge, so the point is the end of a DC sweep of RESET from
* VDD down to 0. The first point of the sweep, with RESET high, shows that
* the bias and replica levels do not depend on RESET.
  alter @vvdd[dc]   = $&vsup
  alter @iibias[dc] = $&ibias_dc
  alter @vlr[dc]    = $&level
  alter rhold0 = 1e6
  if low = 1
    foreach unit 1 2 3 4 5 6 7 8 9
      alter rhold$unit = 1e6
    end
  end
  dc vrst $&vsup 0 -0.1
  set refplot = $curplot
  let m    = length(v(out)) - 1
  let shut = vector(used)
  let refs = vector(used)
  let band = vector(used)
  let k = 0
  foreach node $nodes
    if k < used
      let shut[k] = v($node)[0]
      let refs[k] = v($node)[m]
      let band[k] = 0.01*abs(refs[k])
    end
    let k = k + 1
  end
  let band[0] = fs_band

* health of both ends of the sweep
  let ok_high = 0
  let ok_low  = 0
  let in_v    = 0
  let out_v   = 0
  let gate_v  = 0
  let reset_v = 0
  let in_v    = v(in)[0]
  let out_v   = v(out)[0]
  let gate_v  = v(xchan.xcore.xcsa.xu0.gate)[0]
  let reset_v = v(reset)[0]
  echo "RESET high, range $range: IN $&in_v OUT $&out_v unit 0 gate $&gate_v"
  if abs(in_v - 1.35) < 0.1 and abs(out_v - 1.35) < 0.2 and gate_v > 1.5 and reset_v > vsup - 0.01
    let ok_high = 1
  end
  let in_v    = 0
  let out_v   = 0
  let gate_v  = 0
  let reset_v = vsup
  let in_v    = v(in)[m]
  let out_v   = v(out)[m]
  let gate_v  = v(xchan.xcore.xcsa.xu0.gate)[m]
  let reset_v = v(reset)[m]
  echo "RESET low, range $range: IN $&in_v OUT $&out_v unit 0 gate $&gate_v"
  if abs(in_v - 1.35) < 0.1 and abs(out_v - 1.35) < 0.2 and gate_v > 1.5 and reset_v < 0.01
    let ok_low = 1
  end
  let ref_offset = 1000*(v(out)[m] - v(vref)[m])
  set ref_offset = "$&ref_offset"

* The first point of the sweep sometimes lands in a railed state, so a plain
* op with the holds open is the second try for the RESET-high levels.
  if ok_high = 0
    alter rhold0 = 1e18
    foreach unit 1 2 3 4 5 6 7 8 9
      alter rhold$unit = 1e18
    end
    alter @vrst[dc] = $&vsup
    op
    set opplot = $curplot
    let levels = vector(used)
    let k = 0
    foreach node $nodes
      if k < used
        let levels[k] = v($node)
      end
      let k = k + 1
    end
    let in_v    = 0
    let out_v   = 0
    let gate_v  = 0
    let in_v    = v(in)
    let out_v   = v(out)
    let gate_v  = v(xchan.xcore.xcsa.xu0.gate)
    echo "RESET high op, range $range: IN $&in_v OUT $&out_v unit 0 gate $&gate_v"
    if abs(in_v - 1.35) < 0.1 and abs(out_v - 1.35) < 0.2 and gate_v > 1.5
      let ok_high = 1
    end
    setplot $refplot
    let shut = {$opplot}.levels
  end

* RESET dependence of the bias and replica levels, in % of their bands. It
* is a check of the reference only and does not enter settle_us.
  set shift = 9999
  if ok_high = 1
    let shift = 100*vecmax(abs(refs[1,10] - shut[1,10])/band[1,10])
    set shift = "$&shift"
  end

* ------------------------------------------------------------------------------
* Power-up transient
* ------------------------------------------------------------------------------

* IBIAS comes up with the supply, because a full 10 uA into the unpowered
* mirror drives the pin far above VDD at t = 0.
  alter rhold0 = 1e18
  foreach unit 1 2 3 4 5 6 7 8 9
    alter rhold$unit = 1e18
  end
  alter @vrst[dc]    = 0
  alter @vvdd[dc]    = 0
  alter @iibias[dc]  = 0
  alter @vlr[dc]     = 0
  alter @vvdd[pwl]   = [ 0 0 10e-6 $&vsup ]
  alter @iibias[pwl] = [ 0 0 10e-6 $&ibias_dc ]
  alter @vlr[pwl]    = [ 0 0 10e-6 $&level ]
* Steps of at most 0.2 us, because 0.5 us stops with a time step too small
* in the ramp at some corners.
  tran 10n 600u 0 0.2u

  let r     = {$refplot}.refs
  let b     = {$refplot}.band
  let t_end = 0
  let n     = length(time)
  let t_end = time[n-1]
  let ok_run = 0
  if t_end > t_stop*0.999
    let ok_run = 1
  end

* last time out of band after the ramp, and band used at the end
  let worst    = -1
  let slowest  = -1
  let end_band = unsettled
  let end_worst = 0
  let k = 0
  foreach node $nodes
    if k < used
      let settle   = unsettled
      let end_band = unsettled
      let t_out    = t_stop
      let outside  = abs(v($node) - r[k]) gt b[k]
      let t_out    = vecmax(outside*time)
      let end_band = 100*abs(v($node)[n-1] - r[k])/b[k]
      if outside[n-1] = 0
        let settle = 1e6*(t_out - t_ramp)
        if settle < 0
          let settle = 0
        end
      end
      if settle > worst
        let worst   = settle
        let slowest = k + 1
      end
      if end_band > end_worst
        let end_worst = end_band
      end
    end
    let k = k + 1
  end
  let found = worst
  let worst = unsettled
  if ok_low*ok_run = 1
    let worst = found
  else
    echo "ERROR: range $range: reference point or transient failed"
  end

* OUT offset at the end, and its peak-to-peak movement over the last 100 us
  let early      = time lt (t_stop - 100u)
  let out_offset = 1000*(v(out)[n-1] - v(vref)[n-1])
  let out_move   = 1000*(vecmax(v(out) - 10*early) - vecmin(v(out) + 10*early))

  if low = 0
    let settle_high_us = worst
    let slowest_high   = slowest
    echo "reset_shift_high_pct = $shift"
    echo "ref_offset_high_mv = $ref_offset"
    echo "out_offset_high_mv = $&out_offset"
    echo "out_move_high_mv = $&out_move"
    echo "end_band_high_pct = $&end_worst"
  else
    let settle_low_us = worst
    let slowest_low   = slowest
    echo "reset_shift_low_pct = $shift"
    echo "ref_offset_low_mv = $ref_offset"
    echo "out_offset_low_mv = $&out_offset"
    echo "out_move_low_mv = $&out_move"
    echo "end_band_low_pct = $&end_worst"
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let settle_us    = max(settle_high_us, settle_low_us)
let slowest_node = slowest_high
if settle_low_us > settle_high_us
  let slowest_node = 100 + slowest_low
end
echo "settle_high_us = $&settle_high_us"
echo "settle_low_us = $&settle_low_us"
echo "slowest_node = $&slowest_node"
echo "settle_us = $&settle_us"
.endc
.end
