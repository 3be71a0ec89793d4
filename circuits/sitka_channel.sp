* ------------------------------------------------------------------------------
* sitka_channel.sp: channel top level joining the four cells
* ------------------------------------------------------------------------------
* sitka_core brings the two amplifier loops out to pins (AOUT, FOUT for the
* CSA and BUFFB for the buffer), so the loop benches can break them with a
* probe. sitka_channel closes both loops with plain nets.

.subckt sitka_core VDD VSS IN OUT VREF IBIAS LOWRANGE RESET TP VCAL AOUT FOUT BUFFB
xbias  VDD VSS IBIAS VREF RESET ptail nsink ncas pcas bn bp vgate FOUT track vres r_pg r_pg sitka_bias
xcsa   VDD VSS IN AOUT FOUT VREF LOWRANGE RESET ptail nsink ncas pcas vgate track vres sitka_csa
xinj   VDD VSS TP VCAL VREF IN sitka_inject
xbuf   VDD VSS AOUT BUFFB OUT bn bp sitka_buffer
.ends sitka_core

.subckt sitka_channel VDD VSS IN OUT VREF IBIAS LOWRANGE RESET TP VCAL
xcore  VDD VSS IN OUT VREF IBIAS LOWRANGE RESET TP VCAL csaout csaout OUT sitka_core
.ends sitka_channel
