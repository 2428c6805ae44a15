selquad wake: power-down entered while running, held, then released
.include benches/chip.spice
.param pd_from=0 pd_to=1 t_pd=22n t_back=40n
.csparam fin={fin}
.csparam t_back={t_back}

* pd rises at t_pd and falls at t_back with the clock running throughout. the pull-ups lift the
* bias lines and references within a few ns of entry; the slower drift of nodes held only by
* leakage is not simulated

.control
set filetype=binary
let tmax = 1 / (16 * fin)
let tstop = t_back + 30n
save all i(vcc) i(vddl)
tran $&tmax $&tstop 0 $&tmax uic
write wake.raw
.endc
.end
