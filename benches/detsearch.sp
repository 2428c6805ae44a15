qdet and comparator error in degrees: a search of the q phase against the comparator in one run
.include spice/biasing.spice
.include spice/wires.spice
.param per=125p sw=0.33 edge=5.5
* one decision every t_step from t_first, the comparator strobed at the decisions alone, as the
* calibration logic strobes it only at its compares; the detector lags a phase step, and radix 0.7
* lets a decision be wrong by 1.33 of its step and still be undone by the steps after it.
* s0 = 0.96 deg reaches 3.2 deg on either side, the last of the 13 steps is 0.013 deg
.param t_clock=10n t_first=16n t_step=20n n_step=13 s0=0.96 radix=0.7
.param t_last={t_first+(n_step-1)*t_step}
.param t_stop={t_last+9n}
.csparam t_stop={t_stop}

* supplies from zero: the search keeps its power-up, and deterr starts from the rig's operating point
vcc vcc 0 pwl(0 0 2n {vdd})
vl vddl 0 pwl(0 0 1n {vddl})
vlogic vlogic 0 pwl(0 0 1n {vddl})

* pd held low by a logic buffer on vddl
vpd pd_in 0 0
xbpd pd pd_in vlogic 0 sg13g2_buf_2

* the search, in the bench: node th is the q phase in degrees; as each strobe ends, when the
* comparator has decided and its latch holds, th moves by s0*radix^k against the decision
* (cmp = 1: the detector reads above the comparator's trip, so the phase comes down)
cth th 0 1p ic=90
bth 0 th i={1p/0.5n*s0}*pow({radix}, floor((time-{t_first})/{t_step}))*v(gate)*(v(cmp) > v(vddl)/2 ? -1 : 1)
vgate gate 0 pulse(0 1 {t_first+5.2n} 50p 50p 0.45n {t_step})

* latch-level phases behind the divider's 68 ohm loads (benches/detrig.spice), hung from vcc
* each source is the drop below vcc; q lags i by v(th) degrees; both sit at mid swing until
* t_clock and open over 0.5 ns, as the divider's outputs do when the clock and en_div arrive
* edge 5.5 gives the 8 ps 10-90 % edge of the latch outputs
.param wt={2*3.14159265358979/per}
bi vcc si v={sw/2}*(1 + min(max((time-{t_clock})/0.5n, 0), 1)*tanh({edge}*sin({wt}*(time-{t_clock}))))
bib vcc sib v={sw/2}*(1 - min(max((time-{t_clock})/0.5n, 0), 1)*tanh({edge}*sin({wt}*(time-{t_clock}))))
bq vcc sq v={sw/2}*(1 + min(max((time-{t_clock})/0.5n, 0), 1)*tanh({edge}*sin({wt}*(time-{t_clock}) - v(th)*0.0174532925199433)))
bqb vcc sqb v={sw/2}*(1 - min(max((time-{t_clock})/0.5n, 0), 1)*tanh({edge}*sin({wt}*(time-{t_clock}) - v(th)*0.0174532925199433)))

* the detector and its bias, with the devices in the order of benches/deterr.sp, so that a seed
* draws the same mismatch in both
.include benches/detrig.spice

* the comparator, strobed from a logic buffer for half of a 100 MHz calibration clock's period
vck ckin 0 pulse(0 {vddl} {t_first} 100p 100p 4.9n {t_step})
xbck calclk ckin vlogic 0 sg13g2_buf_2
xcmp vddl 0 outp outn calclk vddl cmp strongarm

.save v(th) v(cmp) v(i) v(ib) v(q) v(qb)

.option reltol=1e-3 method=trap

.control
* trapezoidal 2 ps steps throughout, from zero: a free step reads the output phase off
tran 2p $&t_stop 0 2p uic
* the search and the output phase are read from the record by benches/detsearch.py, since a .meas
* time keeps seven digits, 0.1 ps (0.3 deg) at 140 ns
set filetype=binary
write detsearch.raw v(th) v(cmp) v(i) v(ib) v(q) v(qb)
.endc
.end
