* sitka-charge ratio bench: high-range over low-range gain
* ------------------------------------------------------------------------------
* ratio.sp: range ratio from half-scale charges of both signs
* ------------------------------------------------------------------------------

.include common.inc
.include nodeset.inc
.include ../circuits/sitka_channel.sp

.option klu

.param range     = 0
.param fraction  = 0.5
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
let swing = vector(2)
let index = 0

* +-375 fC in the high range, +-3.75 pC in the low range
foreach r 0 1
  alterparam range = $r
  let peaks = vector(2)
  let k = 0
  foreach f 0.5 -0.5
    alterparam fraction = $f
    reset
    tran 20n 202u 0 1u
    meas tran low  min v(out) from=200u to=202u
    meas tran high max v(out) from=200u to=202u
    if $f > 0
      let peaks[k] = low
    else
      let peaks[k] = high
    end
    let k = k + 1
  end
  let swing[index] = peaks[1] - peaks[0]
  let index = index + 1
end

let gain_high = swing[0]/750e-15*1e-12
let gain_low  = swing[1]/7.5e-12*1e-12
let ratio     = gain_high/gain_low
echo "gain_high = $&gain_high"
echo "gain_low = $&gain_low"
echo "ratio = $&ratio"
.endc
.end
