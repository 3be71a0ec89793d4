* sitka-charge events bench: a train of full-scale charges of one sign
* ------------------------------------------------------------------------------
* events.sp: OUT under 8 full-scale charges of one sign at a fixed period
* ------------------------------------------------------------------------------
* Writes events.dat (time, OUT) and events_setup.txt (period, range) to the
* run folder for the post script python3 -m sitka.events, which measures each
* event's step and held share and the residual 200 us after the last one.
* The run starts from the RESET-low operating point and
* takes the first charge at 10 us. sign -1 drives OUT up, +1 down.
* Run by `make event-rate`, outside the sign-off: --at period=... sets the
* period, and --at range=1 the low range.

.include common.inc
.include ../circuits/sitka_channel.sp

.option trtol=1

.param range  = 0
.param sign   = -1
.param period = 100u
.param step   = {sign*(range > 0.5 ? 7.5p : 0.75p)/5p}
.csparam period = {period}
.csparam full_range = {range}

* operating-point start: RESET low
.param ns_reset = 0
.param ns_low = {range}
.include nodeset.inc

.option klu

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel

* 8 steps of one full-scale charge each on the 5 pF electrode
vq     eq 0 pwl(0 0 {10u + 0*period} {0*step}
+ {10u + 0*period + 100n} {1*step} {10u + 1*period} {1*step}
+ {10u + 1*period + 100n} {2*step} {10u + 2*period} {2*step}
+ {10u + 2*period + 100n} {3*step} {10u + 3*period} {3*step}
+ {10u + 3*period + 100n} {4*step} {10u + 4*period} {4*step}
+ {10u + 4*period + 100n} {5*step} {10u + 5*period} {5*step}
+ {10u + 5*period + 100n} {6*step} {10u + 6*period} {6*step}
+ {10u + 6*period + 100n} {7*step} {10u + 7*period} {7*step}
+ {10u + 7*period + 100n} {8*step})

vlr    lrs      0 {range*vdd}
rlr    lrs      lowrange 1k
vrst   rsts     0 0
rrst   rsts     reset 1k
vtp    tp       0 0
vvcal  vcal     0 1.35

.control
set wr_singlescale
set wr_vecnames = false
save v(out)
let tstop = 10e-6 + 7*period + 211e-6
tran 50n $&tstop 0 0.5u
wrdata events.dat v(out)
echo "$&period $&full_range" > events_setup.txt
.endc

.end
