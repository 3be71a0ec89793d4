* sitka-charge leakage bench: electrode junction current
* ------------------------------------------------------------------------------
* leakage.sp: DC current of the electrode leakage junction
* ------------------------------------------------------------------------------
* Taken at the RESET-low operating point, as the channel runs in use.

.include common.inc
.include ../circuits/sitka_channel.sp

* operating-point start: RESET low, high range
.param ns_reset = 0
.param ns_low = 0
.include nodeset.inc

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel
vlr    lowrange 0 0
vrst   rsts     0 0
rrst   rsts     reset 1k
vtp    tp       0 0
vvcal  vcal     0 1.35

.control
save i(vlkout)
op
let leak_na = i(vlkout)*1e9
echo "leak_na = $&leak_na"
.endc
.end
