* sitka-charge range bench: full scale after a range change
* ------------------------------------------------------------------------------
* range.sp: OUT waveforms of a full-scale charge after each range change
* ------------------------------------------------------------------------------
* Writes range_to_low.dat and range_to_high.dat (time, OUT) to the run folder
* for the post script python3 -m sitka.transient range.

.include common.inc
.include ../circuits/sitka_channel.sp

* The kick of a range change and RESET on IN stops the default step control
* at the cold corners.
.option trtol=1

.param start_range = 0
.param full_charge = {start_range > 0.5 ? 0.75p : 7.5p}

* operating-point start: RESET high, the range at the start
.param ns_reset = 1
.param ns_low = {start_range}
.include nodeset.inc

.option klu

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel

* full-scale charge of the new range at 381 us, 200 us after RESET falls
vq     eq 0 pwl(0 0 381u 0 381.1u {full_charge/5p})

* RESET for the 60 us of the pin table at the start and after the range
* change at 120 us
vlr    lrs      0 pwl(0 {start_range*vdd} 120u {start_range*vdd} 120.01u {(1 - start_range)*vdd})
rlr    lrs      lowrange 1k
vrst   rsts     0 pwl(0 {vdd} 60u {vdd} 60.01u 0 121u 0 121.01u {vdd} 181u {vdd} 181.01u 0)
rrst   rsts     reset 1k
vtp    tp       0 0
vvcal  vcal     0 1.35

.control
set wr_singlescale
set wr_vecnames = false
save v(out)

alterparam start_range = 0
reset
destroy all
tran 50n 582u 0 2u
wrdata range_to_low.dat v(out)

alterparam start_range = 1
reset
destroy all
tran 50n 582u 0 2u
wrdata range_to_high.dat v(out)
.endc
.end
