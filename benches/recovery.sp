* sitka-charge recovery bench: residual 200 us after full scale
* ------------------------------------------------------------------------------
* recovery.sp: OUT waveforms after full-scale charges, both signs and ranges
* ------------------------------------------------------------------------------
* Writes recovery_START_RANGE_FRACTION_leakDIR.dat (time, OUT) to the run
* folder for the post script python3 -m sitka.transient recovery. START op
* runs keep RESET low and begin from the DC operating point, so they take
* the charge at 10 us. START reset runs begin with the 60 us RESET of the pin
* table and take the charge 200 us after it.

.include common.inc
.include ../circuits/sitka_channel.sp

* The kick of RESET's fall and the replica boost's turn-off on IN stops the
* default step control.
.option trtol=1

.param range       = 0
.param fraction    = 1
.param pulsed      = 0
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

* RESET-low starts: both ranges, every sign of leakage and charge
alterparam pulsed = 0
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
    foreach f 1 -1
      alterparam fraction = $f
      reset
      destroy all
      tran 50n 211u 0 2u
      wrdata recovery_op_{$range_name}_{$f}_leak{$leak}.dat v(out)
    end
  end
end

* One RESET start a range. A negative charge (OUT rising) with the leakage
* drawn out of IN left the largest residual of the eight RESET starts at
* ss_cold and ss_hot, where the row binds (0.905 %FS high, 0.600 %FS low at
* ss_cold). At tt the leakage into IN gave more, far from the limit.
alterparam pulsed = 1
alterparam leak_dir = 1
alterparam fraction = -1
foreach r 0 1
  alterparam range = $r
  if $r > 0
    set range_name = low
  else
    set range_name = high
  end
  reset
  destroy all
  tran 50n 461u 0 2u
  wrdata recovery_reset_{$range_name}_-1_leakout.dat v(out)
end
.endc
.end
