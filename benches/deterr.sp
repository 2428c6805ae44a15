qdet and comparator error in degrees: two held phases and a strobed comparator search
.include spice/biasing.spice
.include spice/wires.spice
.param per=125p sw=0.33 edge=5.5
.param theta1=90 theta2=91 clocked=0

* search: n_dec decisions, one every t_dec from t_first, each moving the push on the sum node by
* s0*radix^k mV as its strobe ends. the comparator is strobed at the decisions alone, as the
* calibration logic strobes it only at its compares: a strobe every 10 ns left 3 mV of the previous
* decision's reset kick at the next one. the bench takes up the cells' static currents meanwhile
* (they put the sum node tens of mV from the trip). then the push is held, and stepped by s_step,
* each state read settled over [t_p1, +t_pw] and [t_p2, +t_pw] for the transimpedance to the
* comparator input; t_p1 lies 18 ns after the last strobe's reset kick, clear of its residue
* ten decisions: the tenth moves the push by 0.02 mV, below the 0.05 mV by which the trip moves with
* the last decisions (benches/deterr.py), so two more would tighten nothing
.param t_first=2n t_dec=20n n_dec=10 s0=2 radix=0.6
.param t_p1=205n t_step=210n s_step=4 t_p2=230n t_pw=4n t_search=235n
* held phases: the clock opens from the operating point over 0.5 ns; theta1 is read over
* [t_read1-t_win, t_read1] and [t_read1, +t_win], theta2 from t_switch likewise about t_read2
.param t_read1=2n t_win=1n t_switch=3n t_read2=4.5n t_held=5.5n
.csparam t_search={t_search}
.csparam t_held={t_held}
* held 0 runs the search alone, for the cal bench, which reads the cells in the clock path
.param held=1
.csparam held={held}

vcc vcc 0 {vdd}
vl vddl 0 {vddl}
vlogic vlogic 0 {vddl}

* pd held low by a logic buffer on vddl
vpd pd_in 0 0
xbpd pd pd_in vlogic 0 sg13g2_buf_2

* latch-level phases, each the drop below vcc across its latch load; balanced while clocked is 0,
* as the outputs sit before the clock and en_div arrive; q lags i by theta1, then theta2
* edge 5.5 gives the 8 ps 10-90 % edge of the latch outputs
.param wt={2*3.14159265358979/per}
.func open(t) {clocked*min(max(t/0.5n, 0), 1)}
.func lag(t) {0.0174532925199433*(theta1 + (theta2-theta1)*min(max((t-t_switch)/0.2n, 0), 1))}
bi vcc si v={sw/2}*(1 + open(time)*tanh({edge}*sin({wt}*time)))
bib vcc sib v={sw/2}*(1 - open(time)*tanh({edge}*sin({wt}*time)))
bq vcc sq v={sw/2}*(1 + open(time)*tanh({edge}*sin({wt}*time - lag(time))))
bqb vcc sqb v={sw/2}*(1 - open(time)*tanh({edge}*sin({wt}*time - lag(time))))

.include benches/detrig.spice
.include benches/biasop.spice
* 10 Gohm shunts on every node: some mismatch samples found no operating point without them, the
* bias core's self-heating giving NaN on the way (tt, seed 11)
.option rshunt=1e10

* the comparator, strobed from a logic buffer for half of a 100 MHz calibration clock's period
vck ckin 0 pulse(0 {vddl} {t_first+clocked*1u} 100p 100p 4.9n {t_dec} {n_dec})
xbck calclk ckin vlogic 0 sg13g2_buf_2
xcmp vddl 0 outp outn calclk vddl cmp strongarm

* the search, in the bench: node dv is the push on the sum node in mV, moved as each strobe ends
* against the decision (cmp = 1: the sum node reads above the trip, so the push comes down); a
* small input at slow_cold takes the comparator over 1.5 ns to decide
cdv dv 0 1p
rdv dv 0 1t
bdv 0 dv i={1p/0.5n*s0}*pow({radix}, floor((time-{t_first})/{t_dec}))*v(gate)*(v(cmp) > v(vddl)/2 ? -1 : 1)
vgate gate 0 pulse(0 1 {t_first+5.2n+clocked*1u} 50p 50p 0.45n {t_dec} {n_dec-1})
vstep step 0 pwl(0 0 {t_step+clocked*1u} 0 {t_step+clocked*1u+1n} {s_step})
* a differential current between the sum nodes: 1 mV of push puts 1/r_push mA more into sp than
* into sn, 1 mV across the two summing loads of r_push each
.param r_push=200
bpush sn sp i=(v(dv)+v(step))*1e-3/(2*r_push)
* while searching the bench also takes up the cells' own currents, half from each side
fap sn sp vap {-(1-clocked)/2}
fbp sn sp vbp {-(1-clocked)/2}
fan sn sp van {(1-clocked)/2}
fbn sn sp vbq {(1-clocked)/2}

.control
* static search from the operating point; the sum node and the comparator input are read at
* each strobe by benches/deterr.py. sparse, not KLU: with the cells' five sinks KLU found no operating
* point at slow_hot, and sparse found all 48 samples' for 6 % more CPU
option reltol=1e-3
tran 100p $&t_search
set filetype=binary
write deterr_search.raw v(sp) v(sn) v(outp) v(outn) v(cmp) v(dv) v(step) i(vap) i(van) i(vbp) i(vbq)

* the held phases, from the same operating point and the same mismatch sample; trapezoidal 2 ps
* steps, nearer gear at 1 ps than gear at 2 ps (doc/failures.md). the search's sources keep their
* edges beyond this run, since each edge is a breakpoint whose first-order step moves the averages
if held > 0
  alterparam clocked = 1
  reset
  option method=trap
  tran 2p $&t_held 0 2p
  write deterr_held.raw v(sp) v(sn) v(outp) v(outn) v(i) v(ib) v(q) v(qb) i(vap) i(van) i(vbp) i(vbq)
end
.endc
.end
