selquad cal clock path: quadrature error and the detector's currents against the master-slave reference skew
.include spice/wires.spice

* skews: dI from the bench's sources s1 to s5 (uA); skew k+1 starts at t<k>, where window k ends,
* and the last window ends at t_stop. mid skew first, where the operating point leaves the least of
* ret's 7.3 ns settling (doc/failures.md, whole-circuit benches' start); the jump from -120 to +60
* (22 deg at slow_cold) gets 8 ns, the others 6
.param fin=16e9 s1=0 s2=-60 s3=-120 s4=60 s5=120 n_skews=5
.param t1=14n t2=20n t3=26n t4=34n t_stop=40n
.csparam fin={fin}
.csparam t_stop={t_stop}

* each step of the skew leads with a decaying overshoot, which moves the drive bases behind their
* 2 kohm feed and 0.5 pF coupling at once: the step times (1 + s tau_base)/(1 + s tau_lead), with
* tau_base the bases' time constant at the corner (1.7 ns at tt), so a 6 deg step settles in 4 ns,
* not 9. the settled check holds what is read
.param tau_base=1.7n tau_lead=0.4n
.func jump(at, d) {d*0.5u*(time > at ? 1 + (tau_base/tau_lead - 1)*exp(-(time-at)/tau_lead) : 0)}

vcc vcc 0 {vdd}
vs vs 0 {vdd}
ven en 0 {vdd}
ven_div en_div 0 {vdd}

vclk clk_src 0 dc 0 sin(0 0.1 {fin} 0)
rclk clk_src clk_in 50

* bias and trim dac replaced by what benches/caldac.sp reads of them: vgp behind the bias's output
* resistance and capacitance, wire included, vbn behind its resistance with its line's wire (the
* follower that drives vbn is inductive at 100 MHz, so no capacitance stands for it), and each reference as the dac's mid-code current at
* v_hold behind its output conductance and capacitance; the skew source moves current from the slave reference to the master's and
* the ammeters read what reaches the divider
.param v_gp=0.66 r_gp=5.9k c_gp=150f v_bn=0.99 r_bn=100 c_bn=120f i_m=209u i_s=205u v_hold=1.56 r_m=220k r_s=220k c_m=88f c_s=88f
vgp_src vgp_in 0 {v_gp}
rgp vgp_in vgp {r_gp}
cgp vgp 0 {c_gp}
vbn_src vbn_in 0 {v_bn}
rbn vbn_in vbn {r_bn}
cbn vbn 0 {c_bn}
im vcc dac_m {i_m}
is vcc dac_s {i_s}
vhold hold 0 {v_hold}
rm dac_m hold {r_m}
rs dac_s hold {r_s}
cm dac_m 0 {c_m}
cs dac_s 0 {c_s}
bskew dac_s dac_m i={s1*0.5u} + jump(t1, s2-s1) + jump(t2, s3-s2) + jump(t3, s4-s3) + jump(t4, s5-s4)
vrm dac_m ref_m 0
vrs dac_s ref_s 0

* clock path and its loads
xin vcc 0 vgp en clk_in ck ckb inbuf
xdiv vcc 0 ck ckb ref_m ref_s en_div il ilb ql qlb divider
xouti vcc 0 en il ilb i ib outbuf
xoutq vcc 0 en ql qlb q qb outbuf
xloadi vs 0 vs i ib sampler_load
xloadq vs 0 vs q qb sampler_load
xwdac 0 ref_m ref_s wires_trimdac
xwdiv 0 il ilb ql qlb wires_divider
xwout 0 i ib q qb wires_outbuf

* the detector with its ammeters. the comparator is left out: unstrobed, its gates load only the
* filter's outputs, which no figure here reads, and it cost a quarter of the run's CPU
.include benches/detmeter.spice

.control
set filetype=binary
* KLU, which stops with "out of memory" where nodesets are given; the operating point needs none
option method=trap reltol=1e-3 rshunt=1e10 klu
let tmax = 2p
save v(i) v(ib) v(q) v(qb) i(vrm) i(vrs) v(ref_m) v(ref_s) i(vap) i(van) i(vbp) i(vbq)
tran $&tmax $&t_stop 0 $&tmax
write calclock.raw
.endc
.end
