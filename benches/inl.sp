* sitka-charge inl bench: peaks over both polarities in both ranges
* ------------------------------------------------------------------------------
* inl.sp: output peaks at eleven charges in each range
* ------------------------------------------------------------------------------
* Writes peaks_high.txt and peaks_low.txt (charge in C, step in V from the
* baseline) to the run folder, which is the working folder, for the post
* script python3 -m sitka.inl.

.include common.inc
.include nodeset.inc
.include ../circuits/sitka_channel.sp

.option klu

.param range       = 0
.param fraction    = 0.5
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
set wr_singlescale
set wr_vecnames = false

foreach r 0 1
  alterparam range = $r
  if $r > 0
    set file = peaks_low.txt
    let full = 7.5e-12
  else
    set file = peaks_high.txt
    let full = 0.75e-12
  end

  * the peak is the extreme on the side the charge drives the output
  foreach f 0 0.05 -0.05 0.25 -0.25 0.5 -0.5 0.75 -0.75 1 -1
    alterparam fraction = $f
    reset
    tran 20n 202u 0 1u
    meas tran base find v(out) at=199.9u
    meas tran low  min v(out) from=200u to=202u
    meas tran high max v(out) from=200u to=202u
    meas tran late find v(out) at=201.5u
    if $f > 0
      let step = low - base
    else
      if $f < 0
        let step = high - base
      else
        let step = late - base
      end
    end
    let q = $f*full
    echo "$&q $&step" >> $file
  end
end
echo "inl_runs = 22"
.endc
.end
