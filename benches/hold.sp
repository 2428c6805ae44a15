selquad hold: power-down held for 3 us, so that nodes held only by leakage drift, then released
.include benches/chip.spice
.param pd_from=0 pd_to=1 t_pd=20n t_back=3u t_after=45n t_clock={t_back-10n}
.csparam fin={fin}
.csparam t_stop={t_back+t_after}
.csparam t_save={t_pd-1n}

* as the wake bench, but the hold lasts 3 us. the clock starts 10 ns before release, so the
* steps may grow while the part is off; the input coupling capacitor alone sees the clock in hold
.save v(i) v(ib) v(q) v(qb) i(vcc) i(vddl) v(xdut.en) v(xdut.en_div) v(ana_ok) v(xdut.detp) v(xdut.detn)
.include build/benches/part_saves.spice

.control
set filetype=binary
* at most 1 ns a step in the hold; the clock's own edges bound the step after it starts
tran 1n $&t_stop $&t_save uic
write wake.raw
.endc
.end
