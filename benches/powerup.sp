selquad power-up awake: both supplies rise from zero in 2 ns with pd low, the clock from 8 ns
.include benches/chip.spice
.param t_clock=8n t_run=40n lin=1
.csparam fin={fin}
.csparam t_stop={t_run}

* the part comes up awake, as when vcc returns with pd low. the divider's references and emitter
* drive settle while the bias core starts, and the clock's first edges land on them. two runs: the
* supplies along a straight ramp, then along the raised cosine of the other whole-circuit benches
.save v(i) v(ib) v(q) v(qb) i(vcc) i(vddl) v(xdut.en) v(xdut.en_div) v(ana_ok) v(xdut.ref_m) v(xdut.ref_s)
.include build/benches/part_saves.spice

.control
set filetype=binary
* at most 4 ps a step, as in the wake bench
let tmax = 1 / (16 * fin)
if tmax > 4p
  let tmax = 4p
end
option klu reltol=1e-3
tran $&tmax $&t_stop 0 $&tmax uic
write powerup_straight.raw
alterparam lin=0
reset
tran $&tmax $&t_stop 0 $&tmax uic
write powerup_cosine.raw
.endc
.end
