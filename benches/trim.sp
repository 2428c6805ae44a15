selquad trim: quadrature error at codes 0, 16 and 31, the trim reach down and up from mid code
.include benches/chip.spice
.include benches/chip_op.spice
* mid code from the operating point, then 0 and 31. from the operating point ret and the trim
* references settle with 7.3 ns, which the end codes carry at full size (doc/failures.md), so the
* end codes come after 16 ns at mid code, where untrim reads within 0.015 deg of its 40 ns figure.
* the drive bases follow a code step with about 1.7 ns (2 kohm feed, 0.5 pF), so each code gets
* 16 ns. window k ends at t(k+1), the last at t_stop; the carries of the binary array are read by
* trimsteps, outside CI. the unused steps of benches/chip.spice stay beyond the run
.param n_codes=3 c1=16 c2=0 c3=31 c4=31 c5=31 c6=31 c7=31 c8=31
.param t2=16n t3=32n t_stop=48n t4=1 t5=2 t6=3 t7=4 t8=5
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
save v(i) v(ib) v(q) v(qb)
tran $&tmax $&t_stop 0 $&tmax
write trim.raw
.endc
.end
