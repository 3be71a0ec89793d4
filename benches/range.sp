* sitka-charge range bench: full scale after a range change
* ------------------------------------------------------------------------------
* range.sp: residual of a full-scale charge after each range change
* ------------------------------------------------------------------------------

.include common.inc
.include nodeset.inc
.include ../circuits/sitka_channel.sp

.option klu

* The kick of a range change and RESET on IN stops the default step control
* at the cold corners.
.option trtol=1

.param start_range = 0
.param full_charge = {start_range > 0.5 ? 0.75p : 7.5p}

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel

* full-scale charge of the new range at 350 us
vq     eq 0 pwl(0 0 350u 0 350.1u {full_charge/5p})

* Range change at 120 us, followed by the 100 us RESET that the pin table asks
* for. The replica needs that long to charge the nine gates that a change to
* the low range connects to VGATE.
vlr    lrs      0 pwl(0 {start_range*vdd} 120u {start_range*vdd} 120.01u {(1 - start_range)*vdd})
rlr    lrs      lowrange 1k
vrst   rsts     0 pwl(0 {vdd} 100u {vdd} 100.01u 0 121u 0 121.01u {vdd} 221u {vdd} 221.01u 0)
rrst   rsts     reset 1k
vtp    tp       0 0
vvcal  vcal     0 1.35

.control
save v(out)
let worst = -1
let residual = vector(2)
let index = 0

* high to low range, then low to high range
foreach r 0 1
  alterparam start_range = $r
  reset
  tran 50n 551u 0 0.5u
  meas tran base  find v(out) at=349.9u
  meas tran after find v(out) at=550u
  let residual[index] = 100*abs(after - base)/0.75
  let worst = max(worst, residual[index])
  let index = index + 1
end

let to_low  = residual[0]
let to_high = residual[1]
echo "residual_to_low_pct = $&to_low"
echo "residual_to_high_pct = $&to_high"
echo "residual_pct = $&worst"
.endc
.end
