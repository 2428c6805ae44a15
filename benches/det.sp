qdet gain around 90 degrees at 8 GHz, from power-up
.include spice/biasing.spice
.include spice/qdet.spice
.include spice/wires.spice
.param theta=90 per=125p tr=10p sw=0.33
.param tq={per*theta/360} h={tr/2}
.param t_clock=10n t_meas=50n t_win=4n
.csparam t_meas={t_meas}
.csparam t_early={t_meas-t_win}
.csparam t_end={t_meas+t_win}

* supplies from zero as the whole-circuit benches ramp them: the biasing cell has no operating
* point with self-heating
vcc vcc 0 pwl(0 0 2n {vdd})
vl vddl 0 pwl(0 0 1n {vddl})
vlogic vlogic 0 pwl(0 0 1n {vddl})

* pd held low by a logic buffer on vddl
vpd pd_in 0 0
xbpd pd pd_in vlogic 0 sg13g2_buf_2

* latch-level phases behind the divider's 82 ohm loads, hung from vcc as the latch loads are
* each source is the drop below vcc, so the phases follow the supply ramp; they sit at mid swing
* until t_clock, as the divider's outputs do until the clock and en_div arrive
vi vcc si pwl(0 {sw/2} {h} {sw} {per/2-h} {sw} {per/2+h} 0 {per-h} 0 {per+h} {sw}) r={h} td={t_clock}
vib vcc sib pwl(0 {sw/2} {h} 0 {per/2-h} 0 {per/2+h} {sw} {per-h} {sw} {per+h} 0) r={h} td={t_clock}
vq vcc sq pwl(0 {sw/2} {h} {sw} {per/2-h} {sw} {per/2+h} 0 {per-h} 0 {per+h} {sw}) r={h} td={t_clock+tq}
vqb vcc sqb pwl(0 {sw/2} {h} 0 {per/2-h} 0 {per/2+h} {sw} {per-h} {sw} {per+h} 0) r={h} td={t_clock+tq}

.include benches/detrig.spice
* the part's other loads on the bias lines (benches/detloads.spice: the input buffer and the trim
* dac on vgp, the divider's references on en_div) are left out, as in deterr: the detector uses
* neither line; without and with them this deck read gain 14.880 and 14.879 mV/deg, drift -0.383
* and -0.372 %, sum gain 8.0196 and output common mode 0.62521 V in both (tt, signoff sim det,
* working tree of branch helper-a-2 and commit 4456639), while they cost half the time of each step
xcmp vddl 0 outp outn 0 0 cmp strongarm

* saved in the netlist, since reset drops a save list
.save v(xdut.sp) v(xdut.sn) v(outp) v(outn)

* (the figures below are of the detector of commit 4456639, before the faster filter of merge
* d4beab4; with that filter this deck's predecessor read 18.48 mV/deg at tt, doc/failures.md)
* Newton tolerance 1e-3 on the bounded 2 ps step: 11 % fewer iterations a step (2.9 against 3.25
* over the first 14 ns of deterr, tt). At tt this deck read gain 14.877, early gain 14.934, drift
* -0.380 %, sum gain 8.0186 mV/deg and output common mode 0.62522 V in 481 s of CPU; with the loads
* and reltol 1e-4 (commit 4456639) it read 14.879, 14.934, -0.372 %, 8.0196 and 0.62521 in about
* 840 s (signoff sim det --corner tt, one core each, working tree of branch helper-a-2).
* At slow_cold it read gain 16.401 mV/deg (16.4 in the CI run of 4c0969e) and drift -0.843 %, in
* 396 s of CPU (signoff sim det --corner slow_cold, same tree).
* Both runs still settle from power-up: the gain moves 0.38 % between the two 4 ns windows, so
* t_meas stays at 50 ns; KLU in place of Sparse gave no gain (80 % of the time is device load).
.option reltol=1e-3

.control
* 88 and 92 degrees, each read over 32 periods from t_meas; the window before it shows the drift
let outs = vector(2)
let early = vector(2)
let sums = vector(2)
let cms = vector(2)
let k = 0
foreach th 88 92
  alterparam theta = $th
  reset
  tran 2p $&t_end 0 2p uic
  let dout = v(outp) - v(outn)
  let dsum = v(xdut.sp) - v(xdut.sn)
  let ocm = (v(outp) + v(outn))/2
  meas tran avgd avg dout from=$&t_meas to=$&t_end
  meas tran avge avg dout from=$&t_early to=$&t_meas
  meas tran avgs avg dsum from=$&t_meas to=$&t_end
  meas tran avgcm avg ocm from=$&t_meas to=$&t_end
  let outs[k] = avgd
  let early[k] = avge
  let sums[k] = avgs
  let cms[k] = avgcm
  let k = k + 1
end
let gain = (outs[1] - outs[0])/4*1000
let gain_early = (early[1] - early[0])/4*1000
let sumgain = (sums[1] - sums[0])/4*1000
let outcm = (cms[0] + cms[1])/2
let drift_pct = (gain - gain_early)/gain*100
echo "gain_mv_deg = $&gain"
echo "gain_early_mv_deg = $&gain_early"
echo "gain_drift_pct = $&drift_pct"
echo "sum_gain_mv_deg = $&sumgain"
echo "out_cm_v = $&outcm"
.endc
.end
