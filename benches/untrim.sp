selquad untrim: quadrature error at mid code, one mismatch sample a run
.include benches/chip.spice
* read at 24 ns: samples 1, 2 and 19 of the CI seeds at tt read within 0.005 deg of what they read
* at 26 ns (0.012 deg at 22 ns), since the references still settle slowly from power-up
.param t_stop=24n
.csparam fin={fin}
.csparam t_stop={t_stop}

.control
set filetype=binary
* trapezoidal steps of at most 2 ps: the quadrature error of one untrim sample at tt read in 2 ns
* windows was -0.336 deg with these (reltol 1e-3), -0.338 deg with gear at 1 ps, -0.42 deg with gear
* at 2 ps and -0.39 deg with trapezoidal at 3.9 ps (doc/failures.md, whole-circuit benches). gear at
* 3.9 ps and reltol 1e-4 rejected steps on the edges and read windows 0.03 to 0.06 deg apart
option klu method=trap reltol=1e-3
let tmax = 2p
save v(i) v(ib) v(q) v(qb)
tran $&tmax $&t_stop 0 $&tmax uic
write untrim.raw
.endc
.end
