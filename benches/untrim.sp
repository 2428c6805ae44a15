selquad untrim: quadrature error at mid code, one mismatch sample a run
.include benches/chip.spice
.param t_stop=26n
.csparam fin={fin}
.csparam t_stop={t_stop}

.control
set filetype=binary
let tmax = 1 / (16 * fin)
save v(i) v(ib) v(q) v(qb)
tran $&tmax $&t_stop 0 $&tmax uic
write untrim.raw
.endc
.end
