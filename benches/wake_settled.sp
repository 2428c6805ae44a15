selquad wake from a settled power-down: supplies ramped over 2 us with pd high, 2 us at rest, then released
.include benches/chip.spice
.param pd_from=1 pd_to=0 t_pd=4u t_back=1 t_after=45n t_ramp=2u t_clock={t_pd-10n}
.csparam fin={fin}
.csparam t_stop={t_pd+t_after}
.csparam t_save={t_pd-1n}

* pd is high from time zero and falls at t_pd, so the part wakes from the state that its leakage
* paths settle to. no operating point: with pd high the bias core's xq1 carries no current and
* the operating point stopped on its self-heating at fast_hot. as in the hold bench, the clock
* starts 10 ns before release and alone bounds the steps after it
.save v(i) v(ib) v(q) v(qb) i(vcc) i(vddl) v(xdut.en) v(xdut.en_div) v(ana_ok) v(xdut.detp) v(xdut.detn)
.include build/benches/part_saves.spice

.control
set filetype=binary
tran 1n $&t_stop $&t_save uic
write wake.raw
.endc
.end
