selquad wake from a settled power-down: the operating point with pd high, then pd released
.include benches/chip.spice
.include benches/chip_op.spice
.param pd_from=1 pd_to=0 t_pd=10n t_back=1 t_after=45n
.csparam fin={fin}
.csparam t_stop={t_pd+t_after}
.csparam t_save={t_pd-1n}

* pd is high in the operating point and falls at t_pd, so the part wakes from the state that its
* leakage paths settle to, with the clock running throughout
.save v(i) v(ib) v(q) v(qb) i(vcc) i(vddl) v(xdut.en) v(xdut.en_div) v(ana_ok) v(xdut.detp) v(xdut.detn)
.include build/benches/part_saves.spice

.control
set filetype=binary
* steps as in the wake bench. KLU from the operating point, with 10 Gohm shunts for the floating
* gates of power-down, as in the trim bench
let tmax = 1 / (16 * fin)
if tmax > 4p
  let tmax = 4p
end
option klu reltol=1e-3 rshunt=1e10
tran $&tmax $&t_stop $&t_save $&tmax
write wake.raw
.endc
.end
