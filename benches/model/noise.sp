* ------------------------------------------------------------------------------
* noise.sp: input-referred noise at two electrode capacitances
* ------------------------------------------------------------------------------
* The series noise grows with the capacitance at IN and the parallel noise
* does not, so two runs with the electrode at 5 pF and 10 pF separate them.
* KLU breaks .noise, so this deck stays on the default solver.

.include ../common.inc
.include ../../circuits/sitka_channel.sp

* operating-point start: RESET low
.param ns_reset = 0
.param ns_low = {range}
.include ../nodeset.inc

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel
vq     eq    0 dc 0 ac 1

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

foreach r 0 1
  alterparam range = $r
  if $r > 0
    set range_name = low
  else
    set range_name = high
  end
  reset

  alter celec capacitance = 5e-12
  noise v(out) vq dec 10 1k 20meg
  setplot previous
  wrdata noise_{$range_name}_5p.dat inoise_spectrum onoise_spectrum

  alter celec capacitance = 10e-12
  noise v(out) vq dec 10 1k 20meg
  setplot previous
  wrdata noise_{$range_name}_10p.dat inoise_spectrum onoise_spectrum
end
.endc
