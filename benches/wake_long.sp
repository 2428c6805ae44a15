selquad wake after a long power-down: supplies ramped over 2 us with pd high, released at 400 us
.include benches/chip.spice
.param pd_from=1 pd_to=0 t_pd=400u t_back=1 t_after=45n t_ramp=2u t_clock={t_pd-10n} t_calclk=1
.csparam fin={fin}
.csparam t_stop={t_pd+t_after}
.csparam t_save={t_pd-1n}

* as wake_settled, with the power-down held 200 times longer: a node that only leakage holds in
* power-down drifts for as long as the part sleeps, and the release finds it where it drifted
.save v(i) v(ib) v(q) v(qb) i(vcc) i(vddl) v(xdut.en) v(xdut.en_div) v(ana_ok) v(xdut.detp) v(xdut.detn)
.include build/benches/part_saves.spice

.control
set filetype=binary
* steps of up to 20 ns while the part sleeps; the clock's start and the release bound them after
tran 1n $&t_stop $&t_save 20n uic
write wake.raw
.endc
.end
