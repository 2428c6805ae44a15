selquad untrim: quadrature error at mid code, one mismatch sample a run
.include benches/chip.spice
.param t_stop=26n
.csparam fin={fin}
.csparam t_stop={t_stop}

.control
set filetype=binary
* at most 4 ps a step: with 8 ps a sampler load's HBT stalls as it first turns on (fast_hot)
let tmax = 1 / (16 * fin)
if tmax > 4p
  let tmax = 4p
end
save v(i) v(ib) v(q) v(qb)
tran $&tmax $&t_stop 0 $&tmax uic
write untrim.raw
.endc
.end
