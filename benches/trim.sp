selquad trim: quadrature error from code 0 to code 31 across the carries of the binary array
.include benches/chip.spice
.param t_first=22n t_far=16n t_near=8n
.param c1=0 c2=7 c3=8 c4=15 c5=16 c6=23 c7=24 c8=31
.param t2={t_first} t3={t2+t_far} t4={t3+t_near} t5={t4+t_far} t6={t5+t_near} t7={t6+t_far}
+ t8={t7+t_near}
.csparam fin={fin}
.csparam tstop={t8+t_far}

* one run steps through the codes; each code's window ends where the next code starts. the
* drive bases settle with a time constant of about 1.7 ns after a code step (2 kohm feed, 0.5 pF),
* so seven codes get 16 ns and one code 8 ns
.control
set filetype=binary
* trapezoidal steps of at most 2 ps: the quadrature error of one untrim sample at tt read in 2 ns
* windows was -0.336 deg with these (reltol 1e-3), -0.338 deg with gear at 1 ps, -0.42 deg with gear
* at 2 ps and -0.39 deg with trapezoidal at 3.9 ps (doc/failures.md, whole-circuit benches). gear at
* 3.9 ps and reltol 1e-4 rejected steps on the edges and read windows 0.03 to 0.06 deg apart
option klu method=trap reltol=1e-3
let tmax = 2p
save v(i) v(ib) v(q) v(qb)
tran $&tmax $&tstop 0 $&tmax uic
write trim.raw
.endc
.end
