selquad trimsteps: quadrature error from code 0 to code 31 across the carries of the binary array
.include benches/chip.spice
.include benches/chip_op.spice
* outside CI (make trimsteps). code 0 from the operating point for 32 ns, since ret and the trim
* references settle with 7.3 ns from there and code 0 carries that at full size (doc/failures.md);
* then each code's window ends where the next code starts. the drive bases follow a code step with
* about 1.7 ns (2 kohm feed, 0.5 pF), so steps of seven codes get 16 ns and single-code steps 8 ns
.param n_codes=8 c1=0 c2=7 c3=8 c4=15 c5=16 c6=23 c7=24 c8=31
.param t2=32n t3=48n t4=56n t5=72n t6=80n t7=96n t8=104n t_stop=120n
.csparam fin={fin}
.csparam t_stop={t_stop}

.control
set filetype=binary
* the steps and options of trim.sp
option method=trap reltol=1e-3 rshunt=1e10 klu
let tmax = 2p
save v(i) v(ib) v(q) v(qb)
tran $&tmax $&t_stop 0 $&tmax
write trim.raw
.endc
.end
