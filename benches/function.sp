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

* The kick of a range change and RESET on IN stops the default step control
* at the cold corners.
.option trtol=1

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel
vq     eq 0 0

* range: low from 190 us to 380 us
vlr    lrs 0 pwl(0 0 190u 0 190.01u {vdd} 380u {vdd} 380.01u 0)
rlr    lrs lowrange 1k

* RESET for 100 us at power-up and after each range change
vrst   rsts 0 pwl(0 {vdd} 100u {vdd} 100.01u 0 191u 0 191.01u {vdd} 291u {vdd} 291.01u 0
+                 381u 0 381.01u {vdd} 481u {vdd} 481.01u 0)
rrst   rsts reset 1k

* test pulses at 150, 170, 340, 360 and 530 us
vtp    tps 0 pwl(0 0 150u 0 150.01u {vdd} 152u {vdd} 152.01u 0
+                170u 0 170.01u {vdd} 172u {vdd} 172.01u 0
+                340u 0 340.01u {vdd} 342u {vdd} 342.01u 0
+                360u 0 360.01u {vdd} 362u {vdd} 362.01u 0
+                530u 0 530.01u {vdd} 532u {vdd} 532.01u 0)
rtp    tps tp 1k

* VCAL levels: +0.6 V, -0.6 V, +1.3 V, -1.3 V, +0.6 V about VREF
vvcal  vcals 0 pwl(0 1.95 160u 1.95 160.01u 0.75 300u 0.75 300.01u 2.65
+                  350u 2.65 350.01u 0.05 450u 0.05 450.01u 1.95)
rvcal  vcals vcal 100

.control
save v(out)
tran 20n 536u 0 0.5u

* baseline 100 ns before each edge, peak within 1.5 us after it
meas tran b1 find v(out) at=149.9u
meas tran p1 min  v(out) from=150u to=151.5u
meas tran b2 find v(out) at=169.9u
meas tran p2 max  v(out) from=170u to=171.5u
meas tran b3 find v(out) at=339.9u
meas tran p3 min  v(out) from=340u to=341.5u
meas tran b4 find v(out) at=359.9u
meas tran p4 max  v(out) from=360u to=361.5u
meas tran b5 find v(out) at=529.9u
meas tran p5 min  v(out) from=530u to=531.5u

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
