selquad wake: power-down entered while running, held, then released
.include benches/chip.spice
.param pd_from=0 pd_to=1 t_pd=20n t_back=32n t_after=45n
.csparam fin={fin}
.csparam t_stop={t_back+t_after}
.csparam t_save={t_pd-1n}

* the outputs, supply currents, enables, comparator inputs and every HBT terminal
.save v(i) v(ib) v(q) v(qb) i(vcc) i(vddl) v(xdut.en) v(xdut.en_div) v(ana_ok) v(xdut.detp) v(xdut.detn)
.include build/benches/part_saves.spice

* pd rises at t_pd and falls at t_back with the clock running throughout. the pull-ups lift the
* bias lines and references within a few ns of entry; the slower drift of nodes held only by
* leakage is a longer run outside this bench

.control
set filetype=binary
* at most 4 ps a step: with 8 ps a sampler load's HBT stalls as it first turns on (fast_hot)
let tmax = 1 / (16 * fin)
if tmax > 4p
  let tmax = 4p
end
* KLU, and reltol 1e-3, with which gear rejects no step on the edges at the 3.9 ps bound (with
* 1e-4 it rejected 2399 of 10982 in an untrim run); the phases are read only to 1 deg
option klu reltol=1e-3
* written from 1 ns before entry, since every figure lies after it
tran $&tmax $&t_stop $&t_save $&tmax uic
write wake.raw
.endc
.end
