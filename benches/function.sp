* sitka-charge function bench: test pulses through the injector
* ------------------------------------------------------------------------------
* function.sp: test-pulse steps of both signs in both ranges
* ------------------------------------------------------------------------------
* The channel starts in the high range, changes to the low range and back,
* each change followed by a RESET pulse. Every TP rise is measured and its
* fall 2 us later returns the charge. VCAL moves only while TP is low.

.include common.inc
.include nodeset.inc
.include ../circuits/sitka_channel.sp

.option klu


xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel
vq     eq 0 0

* range: low from 60 us to 110 us
vlr    lrs 0 pwl(0 0 60u 0 60.01u {vdd} 110u {vdd} 110.01u 0)
rlr    lrs lowrange 1k

* RESET at power-up and after each range change
vrst   rsts 0 pwl(0 {vdd} 3u {vdd} 3.01u 0 61u 0 61.01u {vdd} 63u {vdd} 63.01u 0
+                 111u 0 111.01u {vdd} 113u {vdd} 113.01u 0)
rrst   rsts reset 1k

* test pulses at 20, 40, 80, 100 and 130 us
vtp    tps 0 pwl(0 0 20u 0 20.01u {vdd} 22u {vdd} 22.01u 0
+                40u 0 40.01u {vdd} 42u {vdd} 42.01u 0
+                80u 0 80.01u {vdd} 82u {vdd} 82.01u 0
+                100u 0 100.01u {vdd} 102u {vdd} 102.01u 0
+                130u 0 130.01u {vdd} 132u {vdd} 132.01u 0)
rtp    tps tp 1k

* VCAL levels: +0.6 V, -0.6 V, +1.3 V, -1.3 V, +0.6 V about VREF
vvcal  vcals 0 pwl(0 1.95 30u 1.95 30.01u 0.75 70u 0.75 70.01u 2.65
+                  90u 2.65 90.01u 0.05 120u 0.05 120.01u 1.95)
rvcal  vcals vcal 100

.control
save v(out)
tran 20n 136u 0 0.2u

* baseline 100 ns before each edge, peak within 1.5 us after it
meas tran b1 find v(out) at=19.9u
meas tran p1 min  v(out) from=20u to=21.5u
meas tran b2 find v(out) at=39.9u
meas tran p2 max  v(out) from=40u to=41.5u
meas tran b3 find v(out) at=79.9u
meas tran p3 min  v(out) from=80u to=81.5u
meas tran b4 find v(out) at=99.9u
meas tran p4 max  v(out) from=100u to=101.5u
meas tran b5 find v(out) at=129.9u
meas tran p5 min  v(out) from=130u to=131.5u

* expected steps, inverting
let ccal = 1.5e-15*18.21*18.21 + 4*18.21*40e-18
let cunit = 1.5e-15*25.1*25.1 + 4*25.1*40e-18
let e1 = -0.6*ccal/cunit
let e2 = 0.6*ccal/cunit
let e3 = -1.3*ccal/(10*cunit)
let e4 = 1.3*ccal/(10*cunit)
let r1 = 100*abs((p1-b1)/e1 - 1)
let r2 = 100*abs((p2-b2)/e2 - 1)
let r3 = 100*abs((p3-b3)/e3 - 1)
let r4 = 100*abs((p4-b4)/e4 - 1)
let r5 = 100*abs((p5-b5)/e1 - 1)
echo "step_error_high_neg_pct = $&r1"
echo "step_error_high_pos_pct = $&r2"
echo "step_error_low_neg_pct = $&r3"
echo "step_error_low_pos_pct = $&r4"
echo "step_error_high_again_pct = $&r5"
let worst = max(max(max(r1, r2), max(r3, r4)), r5)
echo "error_pct = $&worst"
.endc
.end
