* sitka-charge hold bench: share of the peak held after 2 us
* ------------------------------------------------------------------------------
* hold.sp: OUT waveforms after 10% and 100% charges, both signs and ranges
* ------------------------------------------------------------------------------
* Writes hold_op_RANGE_FRACTION_leakDIR.dat (time, OUT) to the run folder for
* the post script python3 -m sitka.transient hold.
*
* Every run keeps RESET low and begins from the DC operating point, so the
* charge comes at 10 us. A RESET start would spend 200 us settling for a
* figure taken over 2 us. The gate after RESET is held to its target by the
* gate bench's rows.

.include common.inc
.include ../circuits/sitka_channel.sp

* The runs kept the step control of the RESET starts that this bench had,
* so their figures compare with the earlier sign-offs.
.option trtol=1

.param range       = 0
.param fraction    = 1
.param full_charge = {range > 0.5 ? 7.5p : 0.75p}
.param charge_at   = 10u

* operating-point start: RESET low, the range of the run
.param ns_reset = 0
.param ns_low = {range}
.include nodeset.inc

.option klu

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel

vq     eq 0 pwl(0 0 {charge_at} 0 {charge_at + 100n} {fraction*full_charge/5p})

* controls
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

* both ranges, every sign of leakage and charge
foreach r 0 1
  alterparam range = $r
  if $r > 0
    set range_name = low
  else
    set range_name = high
  end
  foreach d 1 -1
    alterparam leak_dir = $d
    if $d > 0
      set leak = out
    else
      set leak = in
    end
    foreach f 0.1 -0.1 1 -1
      alterparam fraction = $f
      reset
      destroy all
      tran 20n 14.5u 0 2u
      wrdata hold_op_{$range_name}_{$f}_leak{$leak}.dat v(out)
    end
  end
end
.endc
.end
