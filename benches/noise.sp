* sitka-charge noise bench: high-range output noise and gain
* ------------------------------------------------------------------------------
* noise.sp: high-range output noise density and transient gain
* ------------------------------------------------------------------------------
* The post script sitka.enc integrates noise.dat over 10 kHz to 1 MHz and
* divides by the gain in noise_gain.txt. ngspice runs in the run folder
* ($SIGNOFF_DIR), so both files are written there by relative path. KLU
* breaks .noise, so the operating point and .noise run on the default sparse
* solver, and only the transient, five times faster, on KLU.

.include common.inc
.include ../circuits/sitka_channel.sp

xchan  vdd 0 in out vref ibias lowrange reset tp vcal sitka_channel

* +100 fC at 10 us, -100 fC at 200 us, each a 100 ns ramp of 20 mV on 5 pF
vq     eq    0 dc 0 ac 1 pwl(0 0 10u 0 10.1u 20m 200u 20m 200.1u 0)

vlr    lrs   0 0
rlr    lrs   lowrange 1k
vtp    tps   0 0
rtp    tps   tp       1k
vvcal  vcals 0 1.35
rvcal  vcals vcal     100

* RESET low for the operating point, .noise and the transient, which starts
* from that point
vrst   rsts  0 0
rrst   rsts  reset    1k

* operating-point start: RESET low, high range
.param ns_reset = 0
.param ns_low = 0
.include nodeset.inc

.control

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* A failed operating point silently turns into a transient one, so the
* levels are checked before the noise is written.
op
set op_plot = $curplot
let op_out  = v(out)
let op_in   = v(in)
let op_gate = 1e3*(v(xchan.xcore.xcsa.gate0) - v(xchan.xcore.vgate) - 0.525*(v(xchan.csaout) - v(vref)))
echo "op_out_v = $&op_out"
echo "op_in_v = $&op_in"
echo "op_gate_mv = $&op_gate"
let op_ok = abs(op_in - 1.35) lt 0.05 and abs(op_out - op_in) lt 0.05 and abs(op_gate) lt 10

* ------------------------------------------------------------------------------
* Output noise
* ------------------------------------------------------------------------------

noise v(out) vq dec 50 10k 1meg
setplot previous
let noise_ok = {$op_plot}.op_ok
if noise_ok
  wrdata noise.dat onoise_spectrum
else
  echo "ERROR: operating point off, noise.dat not written"
end
let density_10k_nv = 1e9*onoise_spectrum[0]
echo "density_10k_nv = $&density_10k_nv"

* ------------------------------------------------------------------------------
* Transient gain
* ------------------------------------------------------------------------------

save v(out)
option klu
tran 20n 202u

* a failed meas keeps its old value, so every result starts impossible
let base_pos = 1000
let peak_pos = 1000
let base_neg = -1000
let peak_neg = -1000
meas tran base_pos find v(out) at=9.9u
meas tran peak_pos min  v(out) from=10u to=11.5u
meas tran base_neg find v(out) at=199.9u
meas tran peak_neg max  v(out) from=200u to=201.5u

* drift of the baseline over the microsecond before each charge
meas tran early_pos find v(out) at=8.9u
meas tran early_neg find v(out) at=198.9u
let drift_uv = 1e6*max(abs(base_pos - early_pos), abs(base_neg - early_neg))
echo "baseline_drift_uv = $&drift_uv"

* Inverting, so +100 fC steps down and -100 fC steps up. Other signs are refused.
let step_pos = peak_pos - base_pos
let step_neg = peak_neg - base_neg
let gain = -1
if step_pos < 0 and step_neg > 0
  let gain = 1e3*(step_neg - step_pos)/200
end
let gain_pos = -1e3*step_pos/100
let gain_neg = 1e3*step_neg/100
echo "gain_pos_mv_per_fc = $&gain_pos"
echo "gain_neg_mv_per_fc = $&gain_neg"
echo "gain_mv_per_fc = $&gain"
echo "gain_mv_per_fc = $&gain" > noise_gain.txt
.endc

.end
