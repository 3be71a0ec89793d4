* sitka-charge hold bench: share of the peak held after 2 us
* ------------------------------------------------------------------------------
* hold.sp: held share 2 us after the peak, both signs and ranges
* ------------------------------------------------------------------------------

.include common.inc
.include nodeset.inc
.include ../circuits/sitka_channel.sp

.option klu

.param range       = 0
.param fraction    = 1
.param full_charge = {range > 0.5 ? 7.5p : 0.75p}

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel

* charge ramp at 200 us, once the leakage offset has settled
vq     eq 0 pwl(0 0 200u 0 200.1u {fraction*full_charge/5p})

* controls, RESET high until 100 us so the replica charges all ten gates
vlr    lrs      0 {range*vdd}
rlr    lrs      lowrange 1k
vrst   rsts     0 pwl(0 {vdd} 100u {vdd} 100.01u 0)
rrst   rsts     reset 1k
vtp    tp       0 0
vvcal  vcal     0 1.35

.control
save v(out)
let worst = 1000
let index = 0
let held = vector(16)

* 10% and 100% of full scale, every sign of charge and leakage, both ranges
foreach r 0 1
  alterparam range = $r
  foreach d 1 -1
    alterparam leak_dir = $d
    foreach f 0.1 -0.1 1 -1
      alterparam fraction = $f
      reset
      tran 20n 204.5u 0 1u
      meas tran base find v(out) at=199.9u
      meas tran low  min v(out) from=200u to=202u
      meas tran high max v(out) from=200u to=202u

      * peak time taken where OUT first comes within 0.1% of the peak step
      if $f > 0
        let peak = low
        let level = base + 0.999*(low - base)
        meas tran tpeak when v(out)=$&level fall=1
      else
        let peak = high
        let level = base + 0.999*(high - base)
        meas tran tpeak when v(out)=$&level rise=1
      end
      let tlate = tpeak + 2e-6
      meas tran late find v(out) at=$&tlate
      let held[index] = 100*(late - base)/(peak - base)
      let worst = min(worst, held[index])
      let index = index + 1
    end
  end
end

let h0 = held[0]
let h2 = held[2]
let h8 = held[8]
let h10 = held[10]
echo "held_high_small_pos_pct = $&h0"
echo "held_high_full_pos_pct = $&h2"
echo "held_low_small_pos_pct = $&h8"
echo "held_low_full_pos_pct = $&h10"
echo "held_pct = $&worst"
.endc
.end
