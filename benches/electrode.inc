* ------------------------------------------------------------------------------
* electrode.inc: electrode, input leakage and output load
* ------------------------------------------------------------------------------

.param leak_dir = 1

* electrode, 5 pF driven through 50 ohm
relec  eq     edrive 50
celec  edrive in     5p

* leakage, 1 nA at 27 C at every corner; leak_dir 1 draws it out of IN, -1 into IN
dlkout lkout in    dleak area={leak_dir > 0 ? 1 : 1e-6} temp=27
dlkin  in    lkin  dleak area={leak_dir > 0 ? 1e-6 : 1} temp=27
vlkout lkout 0     0
vlkin  lkin  0     {vdd}
.model dleak d is=1n n=1 cjo=0 rs=0 bv=100

* sample-and-hold load behind a closed track switch
xtrn   out   vdd   hold 0   sg13_hv_nmos w=2u l=0.45u ng=1
xtrp   out   0     hold vdd sg13_hv_pmos w=4u l=0.4u  ng=1
xchold hold  0     cap_cmim w=36.46u l=36.46u
