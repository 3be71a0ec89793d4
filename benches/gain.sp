* sitka-charge gain bench: high-range charge gain
* ------------------------------------------------------------------------------
* gain.sp: high-range OUT waveforms for charges of both signs
* ------------------------------------------------------------------------------
* Writes gain_pos.dat and gain_neg.dat (time, OUT) to the run folder for the
* post script python3 -m sitka.transient gain.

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

.param charge = 375f

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel

* charge at 260 us, 200 us after RESET falls
vq     eq 0 pwl(0 0 260u 0 260.1u {charge/5p})

* static controls, RESET for the 60 us of the pin table
vlr    lowrange 0 0
vrst   rsts     0 pwl(0 {vdd} 60u {vdd} 60.01u 0)
rrst   rsts     reset 1k
vtp    tp       0 0
vvcal  vcal     0 1.35

.control
set wr_singlescale
set wr_vecnames = false
save v(out)

* Each run starts from an empty plot list, so a failed run leaves no data
* that the next wrdata could write under its name.
alterparam charge = 375e-15
reset
destroy all
tran 20n 262u 0 2u
wrdata gain_pos.dat v(out)

alterparam charge = -375e-15
reset
destroy all
tran 20n 262u 0 2u
wrdata gain_neg.dat v(out)
.endc
.end
