selquad wake: power-down entered while running, held, then released
.include benches/chip.spice
.param pd_from=0 pd_to=1 t_pd=20n t_back=32n t_after=45n
.csparam fin={fin}
.csparam t_stop={t_back+t_after}

* pd rises at t_pd and falls at t_back with the clock running throughout. the pull-ups lift the
* bias lines and references within a few ns of entry; the slower drift of nodes held only by
* leakage is a longer run outside this bench

.control
set filetype=binary
let tmax = 1 / (16 * fin)
save all i(vcc) i(vddl)
tran $&tmax $&t_stop 0 $&tmax uic
write wake.raw
.endc
.end
