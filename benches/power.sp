* sitka-charge power bench: idle channel power
* ------------------------------------------------------------------------------
* power.sp: channel power with the bias current, idle
* ------------------------------------------------------------------------------

.include common.inc
.include ../circuits/sitka_channel.sp

* operating-point start: RESET high, high range
.param ns_reset = 1
.param ns_low = 0
.include nodeset.inc

.option klu

* The kick of RESET's fall and the replica boost's turn-off on IN stops the
* default step control.
.option trtol=1

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel
vq     eq       0 0

* controls, RESET for the 60 us of the pin table
vlr    lowrange 0 0
vrst   rsts     0 pwl(0 {vdd} 60u {vdd} 60.01u 0)
rrst   rsts     reset 1k
vtp    tp       0 0
vvcal  vcal     0 1.35

.control
save i(vvdd) v(vdd)
tran 50n 80u 0 0.5u

* average over 10 us of idle, well after RESET
meas tran supply_avg avg i(vvdd) from=70u to=80u
meas tran supply_v   avg v(vdd)   from=70u to=80u
let supply_ua = -supply_avg*1e6
let power_mw  = supply_v*(-supply_avg + 10e-6)*1e3
echo "supply_ua = $&supply_ua"
echo "power_mw = $&power_mw"
.endc
.end
