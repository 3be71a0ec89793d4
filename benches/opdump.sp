* sitka-charge opdump bench: every node voltage of one operating point
* ------------------------------------------------------------------------------
* opdump.sp: one operating point, every node printed
* ------------------------------------------------------------------------------
* Source of benches/nodeset.inc (make nodeset, at ss_cold on the schematic, in
* the RESET-high, low-range state). --at ns_reset=0 or ns_low=0 runs the others.
* Newton alone must converge: the transient fallback is switched off, so a
* failure stops the deck instead of printing an unsettled point.

.include common.inc
.include ../circuits/sitka_channel.sp

.param ns_reset = 1
.param ns_low = 1
.include nodeset.inc

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel
vq     eq 0 0
vlr    lowrange 0 {ns_low*vdd}
vrst   reset 0 {ns_reset*vdd}
vtp    tp 0 0
vvcal  vcal 0 1.35

.control
optran 1 1 1 0 0 0
op
print all
.endc

.end
