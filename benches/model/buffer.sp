* ------------------------------------------------------------------------------
* buffer.sp: output buffer transfer into the sample-and-hold load
* ------------------------------------------------------------------------------
* The bias cell feeds the buffer as in the channel. Its SENSE input, which
* only sets the element gate levels, sits at VREF.

.include ../common.inc

xbias  vdd 0 ibias vref 0 ptail nsink ncas pcas bn bp vgate vref track vres r_pg r_pg sitka_bias
xbuf   vdd 0 inp out out bn bp sitka_buffer
vinp   inp   0 dc 1.35 ac 1
vq     eq    0 0

.control
set wr_singlescale
set wr_vecnames = false
save v(inp) v(out) v(vref)

* transfer, both sweeps from the middle
dc vinp 1.35 2.3 0.025
let input_rel  = v(inp) - v(vref)
let output_rel = v(out) - v(vref)
wrdata buffer_up.dat input_rel output_rel

dc vinp 1.35 0.4 -0.025
let input_rel  = v(inp) - v(vref)
let output_rel = v(out) - v(vref)
wrdata buffer_down.dat input_rel output_rel

* small-signal response at the middle
ac dec 10 1k 1g
let gain_re = real(v(out))
let gain_im = imag(v(out))
wrdata buffer_ac.dat gain_re gain_im
.endc
