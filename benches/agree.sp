selquad agree: quadrature error of the whole circuit at eight codes, for the model's comparison
.include benches/chip.spice
.include benches/chip_op.spice
* mid code first from the operating point, then the codes in an order that keeps each step short.
* the drive bases follow a code step with about 1.7 ns (2 kohm feed, 0.5 pF), so a step of seven
* codes (about 5.5 deg) gets 10.5 ns, the sixteen from 31 to 15 12.5 ns; the carries 23 to 24 and
* 8 to 7 (0.8 deg) get 8 ns, since the dac's own nodes settle with them. window k ends at t(k+1),
* the last at t_stop
.param n_codes=8 c1=16 c2=23 c3=24 c4=31 c5=15 c6=8 c7=7 c8=0
.param t2=10n t3=20.5n t4=28.5n t5=39n t6=51.5n t7=62n t8=70n t_stop=80.5n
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
