* sitka-charge events bench: a long train of full-scale charges of one sign
* ------------------------------------------------------------------------------
* events.sp: OUT and unit-0 gate under a train that reaches the gates' steady state
* ------------------------------------------------------------------------------
* Writes events.dat (time, OUT, gate0, VGATE, FOUT, VREF) and
* events_setup.txt (period, range, count) to the run folder for the post
* script python3 -m sitka.events. The run starts from the RESET-low operating
* point and takes the first charge at 10 us. sign -1 drives OUT up, +1 down.
* Run by `make event-rate`, outside the sign-off.

.include common.inc
.include ../circuits/sitka_channel.sp

.option trtol=1

.param range  = 0
.param sign   = -1
.param period = 50u
.param step   = {sign*(range > 0.5 ? 7.5p : 0.75p)/5p}

* The gate restorer's time constant is near 8 ms, so the train lasts 25 ms,
* over three of them, and the last events see the gate offset that the rate
* settles to.
.param train  = 25m
.param count  = {floor(train/period)}
.param train_end = {10u + count*period}
.csparam period = {period}
.csparam full_range = {range}
.csparam count = {count}
.csparam train_end = {train_end}

* operating-point start: RESET low
.param ns_reset = 0
.param ns_low = {range}
.include nodeset.inc

.option klu

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel

* Staircase of count steps on the electrode drive, one full-scale charge a
* period. A repeating sawtooth rises over 100 ns and falls over the rest of
* the period, and a ramp that rises by step a period levels its fall, so
* the sum steps and then holds flat. A second sawtooth, started at the
* train's end, cancels the first one from there on.
.param saw_step = {step*(period - 100n)/period}
vsaw   eq    esaw pwl(0 0 100n {saw_step} {period} 0) r=0 td=10u
vstop  esaw  eramp pwl(0 0 100n {-saw_step} {period} 0) r=0 td={train_end}
vramp  eramp 0    pwl(0 0 10u 0 {train_end} {count*step})

vlr    lrs      0 {range*vdd}
rlr    lrs      lowrange 1k
vrst   rsts     0 0
rrst   rsts     reset 1k
vtp    tp       0 0
vvcal  vcal     0 1.35

.control
set wr_singlescale
set wr_vecnames = false
save v(out) v(xchan.xcore.xcsa.gate0) v(xchan.xcore.vgate) v(xchan.csaout) v(vref)
let tstop = train_end + 211e-6
* A 1 us step limit: with 2 us, ff_cold stopped at the second event (60 us)
* on a time step of 2.5e-18 s, in both signs.
tran 50n $&tstop 0 1u
wrdata events.dat v(out) v(xchan.xcore.xcsa.gate0) v(xchan.xcore.vgate) v(xchan.csaout) v(vref)
echo "$&period $&full_range $&count" > events_setup.txt
.endc

.end
