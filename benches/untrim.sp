selquad untrim: quadrature error at mid code, one mismatch sample a run
.include benches/chip.spice
.csparam fin={fin}
.csparam t_clock={t_clock}

.control
set filetype=binary
let period = 2 / fin
let tstop = t_clock + 4n + 24 * period
let tmax = 1 / (16 * fin)
save v(i) v(ib) v(q) v(qb)
tran $&tmax $&tstop 0 $&tmax uic
write untrim.raw
.endc
.end
