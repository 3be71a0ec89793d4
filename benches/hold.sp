* sitka-charge hold bench: share of the peak held after 2 us
* ------------------------------------------------------------------------------
* hold.sp: OUT waveforms after 10% and 100% charges, both signs and ranges
* ------------------------------------------------------------------------------
* Writes hold_START_RANGE_FRACTION_leakDIR.dat (time, OUT) to the run folder
* for the post script python3 -m sitka.transient hold. START reset runs
* begin with the 60 us RESET of the pin table and take the charge 200 us after
* it. START op runs keep RESET low and begin from the DC operating point, so
* they take the charge at 10 us.

.include common.inc
.include ../circuits/sitka_channel.sp

* The kick of RESET's fall and the replica boost's turn-off on IN stops the
* default step control.
.option trtol=1

.param range       = 0
.param fraction    = 1
.param pulsed      = 1
.param full_charge = {range > 0.5 ? 7.5p : 0.75p}
.param charge_at   = {pulsed > 0.5 ? 260u : 10u}

* operating-point start: RESET high for the pulsed starts, low for the others
.param ns_reset = {pulsed}
.param ns_low = {range}
.include nodeset.inc

.option klu

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel

vq     eq 0 pwl(0 0 {charge_at} 0 {charge_at + 100n} {fraction*full_charge/5p})

* controls
vlr    lrs      0 {range*vdd}
rlr    lrs      lowrange 1k
vrst   rsts     0 pwl(0 {pulsed*vdd} 60u {pulsed*vdd} 60.01u 0)
rrst   rsts     reset 1k
vtp    tp       0 0
vvcal  vcal     0 1.35

.control
set wr_singlescale
set wr_vecnames = false
save v(out)

* both starts, both ranges, every sign of leakage and charge
foreach p 1 0
  alterparam pulsed = $p
  if $p > 0
    set start = reset
  else
    set start = op
  end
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
        if $p > 0
          tran 20n 264.5u 0 2u
        else
          tran 20n 14.5u 0 2u
        end
        wrdata hold_{$start}_{$range_name}_{$f}_leak{$leak}.dat v(out)
      end
    end
  end
end
.endc
.end
