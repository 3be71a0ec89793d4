* sitka-charge restorer bench: unit 0's restorer current over a full-scale event
* ------------------------------------------------------------------------------
* restorer.sp: channel current of a copy of unit 0's restorer, high range
* ------------------------------------------------------------------------------
* Writes restorer_SIGN.dat (time, channel current, OUT) to the run folder for
* the post script python3 -m sitka.restorer. The run starts from the RESET-low
* operating point and takes a full-scale charge at 10 us. sign -1 drives OUT
* up (the side node falls), +1 down. Run by `make restorer`, outside the
* sign-off.
*
* The restorer's drain is the gate node, whose junctions carry nA of
* displacement current on the 100 ns edge, so a current probe in series reads
* those and not the channel, and ngspice computes no PSP output in a
* transient. After the transient, a copy xrcp of unit 0's restorer, apart from
* the channel, takes the gate0, VRES, TRACK and VDD levels of each time point
* from four DC sources, and an operating point gives its channel current ids
* there. The DC sources are 0 V in the transient, so the copy draws nothing.
* The channel's nodes do not move between those operating points, and each
* converges from the one before.

.include common.inc
.include ../circuits/sitka_channel.sp

.option trtol=1

.param range  = 0
.param sign   = 1
.param step   = {sign*0.75p/5p}

* operating-point start: RESET low
.param ns_reset = 0
.param ns_low = {range}
.include nodeset.inc

.option klu

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel

vq     eq 0 pwl(0 0 10u 0 10.1u {step})

vlr    lrs      0 {range*vdd}
rlr    lrs      lowrange 1k
vrst   rsts     0 0
rrst   rsts     reset 1k
vtp    tp       0 0
vvcal  vcal     0 1.35

* copy of unit 0's restorer xrr (circuits/sitka_csa.sp), drain at the gate
vcd    cd 0 0
vcg    cg 0 0
vcs    cs 0 0
vcb    cb 0 0
xrcp   cd cg cs cb sg13_hv_pmos w=0.3u l=10u ng=1

.control
set wr_singlescale
set wr_vecnames = false
save v(out) v(vdd) v(xchan.xcore.xcsa.gate0) v(xchan.xcore.vres) v(xchan.xcore.track) @n.xrcp.nsg13_hv_pmos[ids]
foreach s 1 -1
  alterparam sign = $s
  reset
  destroy all
  tran 20n 110u 0 0.5u
  set tran_plot = $curplot
  let td = time
  let vd = v(xchan.xcore.xcsa.gate0)
  let vg = v(xchan.xcore.vres)
  let vs = v(xchan.xcore.track)
  let vb = v(vdd)
  let vo = v(out)
  let npts = length(td)
  echo "$&npts" > restorer_{$s}_count.txt
  echo "" > restorer_{$s}.dat
* one operating point of the copy a time point; a failed one writes no line
  let k = 0
  while k < npts
    let tk  = {$tran_plot}.td[k]
    let vdk = {$tran_plot}.vd[k]
    let vgk = {$tran_plot}.vg[k]
    let vsk = {$tran_plot}.vs[k]
    let vbk = {$tran_plot}.vb[k]
    let vok = {$tran_plot}.vo[k]
    alter vcd dc = $&vdk
    alter vcg dc = $&vgk
    alter vcs dc = $&vsk
    alter vcb dc = $&vbk
    op
    strcmp same $curplot $tran_plot
    if $same = 0
      echo "ERROR: no operating point of the copy at point $&k"
    else
      set op_plot = $curplot
      let ik = @n.xrcp.nsg13_hv_pmos[ids]
      setplot $tran_plot
      let ik = {$op_plot}.ik
      echo "$&tk $&ik $&vok" >> restorer_{$s}.dat
      destroy $op_plot
    end
    setplot $tran_plot
    let k = k + 1
  end
end
.endc

.end
