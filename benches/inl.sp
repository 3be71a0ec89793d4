* sitka-charge inl bench: peaks over both polarities in both ranges
* ------------------------------------------------------------------------------
* inl.sp: OUT waveforms at eleven charges in each range
* ------------------------------------------------------------------------------
* Writes inl_RANGE_FRACTION.dat (time, OUT) to the run folder for the post
* script python3 -m sitka.transient inl.

.include common.inc
.include ../circuits/sitka_channel.sp

* The charge's edge on IN stops the default step control at the cold corners.
.option trtol=1

.param range       = 0
.param fraction    = 0.5
.param full_charge = {range > 0.5 ? 7.5p : 0.75p}

* operating-point start: RESET low, the range of the run
.param ns_reset = 0
.param ns_low = {range}
.include nodeset.inc

.option klu

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel

* charge at 10 us from the RESET-low operating point
vq     eq 0 pwl(0 0 10u 0 10.1u {fraction*full_charge/5p})

* controls, RESET low from the start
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
    tran 20n 12u 0 1u
    wrdata inl_{$range_name}_{$f}.dat v(out)
  end
end
.endc
.end
