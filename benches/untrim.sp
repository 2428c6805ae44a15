selquad untrim: quadrature error at mid code, one mismatch sample a run
.include benches/chip.spice
.include benches/chip_op.spice
* read at 16 ns: sample 1 of the CI seeds at tt then reads within 0.015 deg of what it reads at
* 40 ns (doc/failures.md)
.param t_stop=16n
.csparam fin={fin}
.csparam t_stop={t_stop}

.control
set filetype=binary
* trapezoidal steps of at most 2 ps: the quadrature error of one untrim sample at tt read in 2 ns
* windows was -0.336 deg with these (reltol 1e-3), -0.338 deg with gear at 1 ps, -0.42 deg with gear
* at 2 ps and -0.39 deg with trapezoidal at 3.9 ps (doc/failures.md, whole-circuit benches). gear at
* 3.9 ps and reltol 1e-4 rejected steps on the edges and read windows 0.03 to 0.06 deg apart.
* KLU, from an operating point with no nodesets (benches/chip_op.spice). 10 Gohm shunts
* keep the sequencer's floating gates off a singular matrix in the operating point
option method=trap reltol=1e-3 rshunt=1e10 klu
let tmax = 2p
* the detector's summing node as well, its reading of the same phase
save v(i) v(ib) v(q) v(qb) v(xdut.xdet.sp) v(xdut.xdet.sn)
tran $&tmax $&t_stop 0 $&tmax
write untrim.raw
.endc
.end
