* sitka-charge ratio bench: high-range over low-range gain
* ------------------------------------------------------------------------------
* ratio.sp: OUT waveforms for half-scale charges of both signs
* ------------------------------------------------------------------------------
* Writes ratio_RANGE_SIGN.dat (time, OUT) to the run folder for the post
* script python3 -m sitka.transient ratio.
*
* The charge comes 30 us after RESET falls, while the leakage offset still
* builds. The post script fits that drift from 10 us after the fall and
* takes each step against the fit.

.include common.inc
.include ../circuits/sitka_channel.sp

* The kick of RESET's fall and the replica boost's turn-off on IN stops the
* default step control.
.option trtol=1

.param range       = 0
.param fraction    = 0.5
.param full_charge = {range > 0.5 ? 7.5p : 0.75p}

* operating-point start: RESET high, the range at the start
.param ns_reset = 1
.param ns_low = {range}
.include nodeset.inc

.option klu

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel

* charge at 90 us, 30 us after RESET falls
vq     eq 0 pwl(0 0 90u 0 90.1u {fraction*full_charge/5p})

* controls, RESET for the 60 us of the pin table
vlr    lrs      0 {range*vdd}
rlr    lrs      lowrange 1k
vrst   rsts     0 pwl(0 {vdd} 60u {vdd} 60.01u 0)
rrst   rsts     reset 1k
vtp    tp       0 0
vvcal  vcal     0 1.35

.control
set wr_singlescale
set wr_vecnames = false
save v(out)

* +-375 fC in the high range, +-3.75 pC in the low range
foreach r 0 1
  alterparam range = $r
  if $r > 0
    set range_name = low
  else
    set range_name = high
  end
  foreach f 0.5 -0.5
    alterparam fraction = $f
    if $f > 0
      set sign = pos
    else
      set sign = neg
    end
    reset
    destroy all
    tran 20n 92u 0 2u
    wrdata ratio_{$range_name}_{$sign}.dat v(out)
  end
end
.endc
.end
