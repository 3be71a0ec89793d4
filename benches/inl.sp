* sitka-charge inl bench: peaks over both polarities in both ranges
* ------------------------------------------------------------------------------
* inl.sp: OUT waveforms at eleven charges in each range
* ------------------------------------------------------------------------------
* Writes inl_RANGE_FRACTION.dat (time, OUT) to the run folder for the post
* script python3 -m sitka.transient inl.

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

* charge at 260 us, 200 us after RESET falls
vq     eq 0 pwl(0 0 260u 0 260.1u {fraction*full_charge/5p})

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

foreach r 0 1
  alterparam range = $r
  if $r > 0
    set range_name = low
  else
    set range_name = high
  end
  foreach f 0 0.05 -0.05 0.25 -0.25 0.5 -0.5 0.75 -0.75 1 -1
    alterparam fraction = $f
    reset
    destroy all
    tran 20n 262u 0 1u
    wrdata inl_{$range_name}_{$f}.dat v(out)
  end
end
.endc
.end
