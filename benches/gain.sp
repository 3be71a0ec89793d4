* sitka-charge gain bench: high-range charge gain
* ------------------------------------------------------------------------------
* gain.sp: high-range gain from charges of both signs
* ------------------------------------------------------------------------------

.include common.inc
.include nodeset.inc
.include ../circuits/sitka_channel.sp

.option klu

.param charge = 375f

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel

* charge ramp at 100 us, once the leakage offset has settled
vq     eq 0 pwl(0 0 100u 0 100.1u {charge/5p})

* static controls, RESET high until 3 us
vlr    lowrange 0 0
vrst   rsts     0 pwl(0 {vdd} 3u {vdd} 3.01u 0)
rrst   rsts     reset 1k
vtp    tp       0 0
vvcal  vcal     0 1.35

.control
save v(out)
let peak = vector(2)
let index = 0

* one run per sign, peak within 2 us of the charge
foreach q 375e-15 -375e-15
  alterparam charge = $q
  reset
  tran 20n 102u 0 1u
  meas tran low  min  v(out) from=100u to=102u
  meas tran high max  v(out) from=100u to=102u
  if $q > 0
    let peak[index] = low
  else
    let peak[index] = high
  end
  let index = index + 1
end

let peak_pos_v = peak[0]
let peak_neg_v = peak[1]
let gain_high = (peak_neg_v - peak_pos_v)/750e-15*1e-12
echo "peak_pos_v = $&peak_pos_v"
echo "peak_neg_v = $&peak_neg_v"
echo "gain_high = $&gain_high"
.endc
.end
