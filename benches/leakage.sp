* sitka-charge leakage bench: electrode junction current
* ------------------------------------------------------------------------------
* leakage.sp: DC current of the electrode leakage junction
* ------------------------------------------------------------------------------
* Taken at the end of a short transient after RESET, as the channel runs in
* use.
* ------------------------------------------------------------------------------

.include common.inc
.include ../circuits/sitka_channel.sp

* operating-point start: RESET high, high range
.param ns_reset = 1
.param ns_low = 0
.include nodeset.inc

.option klu

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel
vlr    lowrange 0 0
vrst   rsts     0 pwl(0 {vdd} 3u {vdd} 3.01u 0)
rrst   rsts     reset 1k
vtp    tp       0 0
vvcal  vcal     0 1.35

.control
save i(vlkout)
tran 50n 10u
meas tran leak find i(vlkout) at=9.9u
let leak_na = leak*1e9
echo "leak_na = $&leak_na"
.endc
.end
