* sitka-charge recovery bench: residual 200 us after full scale
* ------------------------------------------------------------------------------
* recovery.sp: residual after full-scale charges, both signs and ranges
* ------------------------------------------------------------------------------

.include common.inc
.include nodeset.inc
.include ../circuits/sitka_channel.sp

.option klu

.param range       = 0
.param fraction    = 1
.param full_charge = {range > 0.5 ? 7.5p : 0.75p}

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel

* charge ramp at 450 us, once the leakage offset has settled
vq     eq 0 pwl(0 0 450u 0 450.1u {fraction*full_charge/5p})

* Controls, RESET high until 300 us. At ss_hot the replica needs that long to
* charge all ten gates from the start-up state.
vlr    lrs      0 {range*vdd}
rlr    lrs      lowrange 1k
vrst   rsts     0 pwl(0 {vdd} 300u {vdd} 300.01u 0)
rrst   rsts     reset 1k
vtp    tp       0 0
vvcal  vcal     0 1.35

.control
save v(out)
let worst = -1
let residual = vector(8)
let index = 0

* every sign of charge and leakage in both ranges
foreach r 0 1
  alterparam range = $r
  foreach d 1 -1
    alterparam leak_dir = $d
    foreach f 1 -1
      alterparam fraction = $f
      reset
      tran 50n 651u 0 0.5u
      meas tran base find v(out) at=449.9u
      meas tran after find v(out) at=650u
      let residual[index] = 100*abs(after - base)/0.75
      let worst = max(worst, residual[index])
      let index = index + 1
    end
  end
end

let r0 = residual[0]
let r1 = residual[1]
let r2 = residual[2]
let r3 = residual[3]
let r4 = residual[4]
let r5 = residual[5]
let r6 = residual[6]
let r7 = residual[7]
echo "residual_high_pos_pct = $&r0"
echo "residual_high_neg_pct = $&r1"
echo "residual_high_pos_leakin_pct = $&r2"
echo "residual_high_neg_leakin_pct = $&r3"
echo "residual_low_pos_pct = $&r4"
echo "residual_low_neg_pct = $&r5"
echo "residual_low_pos_leakin_pct = $&r6"
echo "residual_low_neg_leakin_pct = $&r7"
echo "residual_pct = $&worst"
.endc
.end
