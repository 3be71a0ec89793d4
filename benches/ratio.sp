* sitka-charge ratio bench: high-range over low-range gain
* ------------------------------------------------------------------------------
* ratio.sp: OUT waveforms for half-scale charges, and 10 kHz capacitances
* ------------------------------------------------------------------------------
* Writes ratio_RANGE_SIGN.dat (time, OUT), ratio_op_RANGE.txt and
* ratio_ac_RANGE_5p.dat / _10p.dat (frequency, IN and FOUT as real and
* imaginary parts) to the run folder for the post script
* python3 -m sitka.transient ratio.
*
* The charge comes 30 us after RESET falls, while the leakage offset still
* builds. The post script fits that drift from 10 us after the fall and
* takes each step against the fit.
*
* The AC runs drive iinject across rinject, in series between the CSA output
* and the feedback array, with the loop closed. IN over FOUT at two electrode
* capacitances gives the feedback admittance and the total admittance at IN.
* A 0 V source in that place stalled the low-range transient of two mismatch
* samples, so the transients see 1 mohm and the AC runs 1 kohm, which the
* 1 nA of leakage through the array turns into 1 uV.

.include common.inc
.include ../circuits/sitka_channel.sp

* The kick of RESET's fall and the replica boost's turn-off on IN stops the
* default step control.
.option trtol=1

.param range       = 0
.param fraction    = 0.5
.param full_charge = {range > 0.5 ? 7.5p : 0.75p}

* operating-point start: RESET high for the transients, low for the AC runs
.param ns_reset = 1
.param ns_low = {range}
.include nodeset.inc

.option klu

* ------------------------------------------------------------------------------
* Channel with the CSA loop brought out
* ------------------------------------------------------------------------------

* the wrapper keeps the node names of nodeset.inc
.subckt ratio_channel VDD VSS IN OUT VREF IBIAS LOWRANGE RESET TP VCAL
xcore  VDD VSS IN OUT VREF IBIAS LOWRANGE RESET TP VCAL csaout fout OUT sitka_core
.ends ratio_channel

xchan  vdd 0 in out vref ibias lowrange reset tp vcal ratio_channel

* 1 mohm in the transients, so the loop is closed as in sitka_channel
rinject xchan.fout xchan.csaout 1m
iinject xchan.csaout xchan.fout dc 0 ac 1m

* charge at 90 us, 30 us after RESET falls
vq     eq 0 pwl(0 0 90u 0 90.1u {fraction*full_charge/5p})

* controls, RESET for the 60 us of the pin table, or low from the start
vlr    lrs      0 {range*vdd}
rlr    lrs      lowrange 1k
vrst   rsts     0 pwl(0 {ns_reset*vdd} 60u {vdd} 60.01u 0)
rrst   rsts     reset 1k
vtp    tp       0 0
vvcal  vcal     0 1.35

.control
set wr_singlescale
set wr_vecnames = false
save v(out)

* +-375 fC in the high range, +-3.75 pC in the low range
foreach r 0 1
  alterparam range = $r
  if $r > 0
    set range_name = low
  else
    set range_name = high
  end
  foreach f 0.5 -0.5
    alterparam fraction = $f
    if $f > 0
      set sign = pos
    else
      set sign = neg
    end
    reset
    destroy all
    tran 20n 92u 0 2u
    wrdata ratio_{$range_name}_{$sign}.dat v(out)
  end
end

* ------------------------------------------------------------------------------
* Capacitances at 10 kHz, RESET-low point
* ------------------------------------------------------------------------------

save v(in) v(vref) v(xchan.fout)
alterparam ns_reset = 0
foreach r 0 1
  alterparam range = $r
  if $r > 0
    set range_name = low
  else
    set range_name = high
  end
  reset
  destroy all

  alter rinject resistance = 1e3
  op
  print v(in) v(out) v(vref) > ratio_op_{$range_name}.txt

  ac lin 1 10k 10k
  wrdata ratio_ac_{$range_name}_5p.dat v(in) v(xchan.fout)

  alter celec capacitance = 10e-12
  ac lin 1 10k 10k
  wrdata ratio_ac_{$range_name}_10p.dat v(in) v(xchan.fout)
  alter celec capacitance = 5e-12
end
.endc
.end
