qdet and comparator error in degrees: a search of the q phase against the comparator in one run
.include spice/biasing.spice
.include spice/qdet.spice
.include spice/wires.spice
.param per=125p sw=0.33 edge=5.5
* the timing figures in this deck's comments were read on the detector of commit 4456639, before the
* faster filter of merge d4beab4 (doc/failures.md); they have not been read again on it
* one decision every t_step, after the detector has settled and the comparator's kick has died:
* the comparator's own kick on the detector outputs still reads 1.5 mV 6 ns after a strobe and
* 0.09 mV after 10 ns, and the detector moves 64 % of a phase step in 10 ns (both tt, no mismatch)
* radix 0.7 lets a decision be wrong by 1.33 of its step and still be undone by the steps after it;
* s0 = 0.96 deg reaches 3.2 deg on either side, the last of the 13 steps is 0.013 deg
.param t_clock=10n t_first=16n t_step=10n n_step=13 s0=0.96 radix=0.7
.param t_last={t_first+(n_step-1)*t_step}
.param t_stop={t_last+5n}
.csparam t_stop={t_stop}

* supplies from zero as the whole-circuit benches ramp them: the biasing cell has no operating
* point with self-heating
vcc vcc 0 pwl(0 0 2n {vdd})
vl vddl 0 pwl(0 0 1n {vddl})
vlogic vlogic 0 pwl(0 0 1n {vddl})

* pd held low by a logic buffer on vddl
vpd pd_in 0 0
xbpd pd pd_in vlogic 0 sg13g2_buf_2

* the search, in the bench: node th is the q phase in degrees; 2 ns after each strobe, when the
* comparator has decided and its latch holds, th moves by s0*radix^k against the decision
* (cmp = 1: the detector reads above the comparator's trip, so the phase comes down)
cth th 0 1p ic=90
bth 0 th i={1p/0.5n*s0}*pow({radix}, floor((time-{t_first})/{t_step}))*v(gate)*(v(cmp) > v(vddl)/2 ? -1 : 1)
vgate gate 0 pulse(0 1 {t_first+2n} 50p 50p 0.45n {t_step})

* latch-level phases behind the divider's 82 ohm loads, hung from vcc as the latch loads are
* each source is the drop below vcc; q lags i by v(th) degrees; both sit at mid swing until
* t_clock and open over 0.5 ns, as the divider's outputs do when the clock and en_div arrive
* edge 5.5 gives the 8 ps 10-90 % edge of the latch outputs
.param wt={2*3.14159265358979/per}
bi vcc si v={sw/2}*(1 + min(max((time-{t_clock})/0.5n, 0), 1)*tanh({edge}*sin({wt}*(time-{t_clock}))))
bib vcc sib v={sw/2}*(1 - min(max((time-{t_clock})/0.5n, 0), 1)*tanh({edge}*sin({wt}*(time-{t_clock}))))
bq vcc sq v={sw/2}*(1 + min(max((time-{t_clock})/0.5n, 0), 1)*tanh({edge}*sin({wt}*(time-{t_clock}) - v(th)*0.0174532925199433)))
bqb vcc sqb v={sw/2}*(1 - min(max((time-{t_clock})/0.5n, 0), 1)*tanh({edge}*sin({wt}*(time-{t_clock}) - v(th)*0.0174532925199433)))

* the detector and its bias; the other loads on the bias lines (benches/detloads.spice) are left
* out: with and without them vbn and the detector nodes agree to 0.1 mV through the whole
* power-up (tt, with the input buffer then on vbn; it is now on vgp, which the detector does not
* use), and they cost half the time of each step
.include benches/detrig.spice

* the comparator on the detector outputs, strobed for 1 ns from a logic buffer at each step
vck ckin 0 pulse(0 {vddl} {t_first} 50p 50p 1n {t_step})
xbck calclk ckin vlogic 0 sg13g2_buf_2
xcmp vddl 0 outp outn calclk vddl cmp strongarm

.save v(th) v(cmp) v(ie) v(ieb) v(qe) v(qeb)

* Newton tolerance 1e-3 on the bounded 2 ps step: 2.9 Newton iterations a step against 3.25 over the
* first 14 ns (by hand on a copy of the run folder of commit 4456639, tt, sample 1). With it and the
* read window cut from 3 to 2 ns the two samples of --samples 2 --seed 1 at tt read offset 0.1876
* and -0.4003 deg against 0.1876 and -0.4002 deg (the same decisions; commit 4456639 as reference),
* in 1096 s of CPU for the two (signoff sim, one core; the reference took about 530 and 630 s a
* sample on the same loaded machine). With t_step = 20n they read 0.2119 and -0.4126 deg: sample 1's
* trip moves 0.024 deg (90.090 against 90.066), as doc/failures.md records, so a 10 ns decision is
* still not settled to 0.02 deg. Tried and left, by hand on copies of that run folder: 4 ps steps
* put sample 1's trip at 90.026 deg against 90.066 deg and its buffer shift at 0.224 against 0.122
* deg, with 5.2 Newton iterations a step and 7368 rejected steps (391 s, no cheaper than 2 ps); KLU
* in place of Sparse took the same time (80 % of it is device load); the rig has no operating point
* (the biasing cell's self-heating gives NaN through gmin and source stepping). The search's length
* is the detector's response (tt, sample 1, no strobes): 2 ns after the clock its output overshoots
* to 14 mV and falls by 1 mV/ns through 16 to 25 ns, 0.6 mV/ns at 30 ns; a 1 deg step moves it 14 %
* in 4 ns, 64 % in 10 ns, 90 % in 16 ns and 97 % in 20 ns, so with radix 0.7 the lag summed over the
* earlier steps is 1.06 of the current step at 10 ns (36 % left), within the 1.33 that the later
* steps undo, and 2.9 of it at 8 ns (52 % left). At slow_hot (--samples 2 --seed 1) the two read
* 0.2456 and -0.3904 deg in 832 s of CPU. At fast_hot sample 2 read -0.4540 deg and sample 1's
* decisions from step 10 do not bracket the trip (89.7625 deg read above at step 9, 89.7699 deg
* below at step 12), 726 s for the two; the deck of commit 4456639 made the same decisions there and
* read the same figure, in 847 s.
.option reltol=1e-3

.control
* 2 ps steps throughout: a free step reads the detector's gain 5 % low and the output phase at
* 91 deg 0.07 deg off, and 4 ps reads that phase 0.1 deg off; the output phase is read over the
* last 2 ns (16 periods), in which 1 ns windows read the same buffer shift as 3 ns
tran 2p $&t_stop 0 2p uic
* the search and the output phase are read from the record by benches/deterr.py, since a .meas
* time keeps seven digits, 0.1 ps (0.3 deg) at 140 ns
set filetype=binary
write deterr.raw v(th) v(cmp) v(ie) v(ieb) v(qe) v(qeb)
.endc
.end
