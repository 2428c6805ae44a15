selquad wake after a long power-down entered awake: up with pd low, pd from 100 ns to 400 us
.include benches/chip.spice
.param pd_from=0 pd_to=1 t_pd=100n t_back=400u t_after=45n t_clock={t_back-10n} t_calclk=1
.csparam fin={fin}
.csparam t_stop={t_back+t_after}
.csparam t_save={t_back-1n}

* the part powers up awake with the clock off, enters power-down at 100 ns and sleeps until 400 us;
* the clock starts 10 ns before the release. the entry itself is the wake bench's, so the record
* starts 1 ns before the release
.save v(i) v(ib) v(q) v(qb) i(vcc) i(vddl) v(xdut.en) v(xdut.en_div) v(ana_ok) v(xdut.detp) v(xdut.detn)
.include build/benches/part_saves.spice

.control
set filetype=binary
* steps of up to 20 ns while the part sleeps; the clock's start and the release bound them after
tran 1n $&t_stop $&t_save 20n uic
write wake.raw
.endc
.end
