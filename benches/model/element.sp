* ------------------------------------------------------------------------------
* element.sp: feedback capacitance and discharge element against voltage
* ------------------------------------------------------------------------------
* IN is held at its closed-loop operating point (in_op) and FOUT is driven on
* its own, so the current in vin is the feedback array's alone, less the
* electrode leakage. AOUT is left open, and because IN sits exactly at the
* balance AOUT stays near its operating point. The model block runner sets
* range, sign and in_op, and defines vfout, whose staircase starts at FOUT = IN.

.include ../common.inc
.include ../../circuits/sitka_channel.sp

* operating-point start: RESET low
.param ns_reset = 0
.param ns_low = {range}
.include ../nodeset.inc

* the wrapper keeps the node names of nodeset.inc
.subckt element_channel VDD VSS IN OUT VREF IBIAS LOWRANGE RESET TP VCAL
xcore  VDD VSS IN OUT VREF IBIAS LOWRANGE RESET TP VCAL csaout fout OUT sitka_core
.ends element_channel

xchan  vdd 0 in out vref ibias lowrange reset tp vcal element_channel
vin    in    0 dc {in_op} ac 0
vq     eq    0 0

vlr    lrs   0 {range*vdd}
rlr    lrs   lowrange 1k
vrst   rsts  0 0
rrst   rsts  reset    1k
vtp    tps   0 0
rtp    tps   tp       1k
vvcal  vcals 0 1.35
rvcal  vcals vcal     100

.control
set wr_singlescale
set wr_vecnames = false
save i(vin) v(xchan.fout) v(in) v(xchan.csaout) v(xchan.xcore.xcsa.gate0) v(xchan.xcore.vgate) v(vref)

foreach r 0 1
  alterparam range = $r
  if $r > 0
    set range_name = low
  else
    set range_name = high
  end
  reset

* operating point
  op
  let aout_op = v(xchan.csaout)
  echo "aout_{$range_name}_op_v = $&aout_op"

* capacitance at IN, FOUT quiet
  alter vin acmag = 1
  alter vfout acmag = 0
  ac dec 5 1k 1meg
  let current_re = real(i(vin))
  let current_im = imag(i(vin))
  wrdata element_in_{$range_name}.dat current_re current_im

* feedback admittance, IN quiet
  alter vin acmag = 0
  alter vfout acmag = 1
  ac dec 5 1k 1meg
  let current_re = real(i(vin))
  let current_im = imag(i(vin))
  wrdata element_feedback_{$range_name}.dat current_re current_im
  alter vfout acmag = 0
end

* Staircase of FOUT against IN in the high range (one unit), each sign from
* the operating point, because the restorer carries a few millivolts of the
* first sign's excursion into the second.
alterparam range = 0
foreach sign 1 -1
  alterparam sign = $sign
  reset
  option klu
  tran 10n $&staircase_stop 0 20n
  let volts   = v(xchan.fout) - v(in)
  let amps    = i(vin)
  let gate_mv = 1e3*(v(xchan.xcore.xcsa.gate0) - v(xchan.xcore.vgate) - 0.5*(v(xchan.fout) - v(vref)))
  if $sign > 0
    wrdata element_positive.dat volts amps gate_mv
  else
    wrdata element_negative.dat volts amps gate_mv
  end
end
.endc
