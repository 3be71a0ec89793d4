* sitka-charge function bench: test pulses through the injector
* ------------------------------------------------------------------------------
* function.sp: test-pulse steps of both signs in both ranges
* ------------------------------------------------------------------------------
* The channel starts in the high range, changes to the low range and back,
* each change followed by the 60 us RESET of the pin table. Each TP rise comes
* at least 200 us after RESET falls, and its fall 2 us later returns the
* charge. VCAL moves only while TP is low. The deck writes function.dat
* (time, OUT) to the run folder for the post script
* python3 -m sitka.transient function.

.include common.inc
.include ../circuits/sitka_channel.sp

* operating-point start: RESET high, high range
.param ns_reset = 1
.param ns_low = 0
.include nodeset.inc

.option klu

* The kick of a range change and RESET on IN stops the default step control
* at the cold corners.
.option trtol=1

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel
vq     eq 0 0

* range: low from 300 us to 600 us
vlr    lrs 0 pwl(0 0 300u 0 300.01u {vdd} 600u {vdd} 600.01u 0)
rlr    lrs lowrange 1k

* RESET at power-up and after each range change
vrst   rsts 0 pwl(0 {vdd} 60u {vdd} 60.01u 0 301u 0 301.01u {vdd} 361u {vdd} 361.01u 0
+                 601u 0 601.01u {vdd} 661u {vdd} 661.01u 0)
rrst   rsts reset 1k

* test pulses at 260, 280, 561, 581 and 861 us
vtp    tps 0 pwl(0 0 260u 0 260.01u {vdd} 262u {vdd} 262.01u 0
+                280u 0 280.01u {vdd} 282u {vdd} 282.01u 0
+                561u 0 561.01u {vdd} 563u {vdd} 563.01u 0
+                581u 0 581.01u {vdd} 583u {vdd} 583.01u 0
+                861u 0 861.01u {vdd} 863u {vdd} 863.01u 0)
rtp    tps tp 1k

* VCAL levels: +0.6 V, -0.6 V, +1.3 V, -1.3 V, +0.6 V about VREF
vvcal  vcals 0 pwl(0 1.95 270u 1.95 270.01u 0.75 450u 0.75 450.01u 2.65
+                  571u 2.65 571.01u 0.05 700u 0.05 700.01u 1.95)
rvcal  vcals vcal 100

.control
set wr_singlescale
set wr_vecnames = false
save v(out)
destroy all
tran 20n 866u 0 2u
wrdata function.dat v(out)
.endc
.end
