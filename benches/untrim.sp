selquad untrim: quadrature error at mid code, one mismatch sample a run
.include benches/chip.spice
* from the whole circuit's operating point, the clock from time zero. read at 16 ns: sample 1 of
* the CI seeds at tt then reads within 0.015 deg of what it reads at 40 ns (doc/failures.md)
.param up=1 t_clock=0 t_stop=16n
.csparam fin={fin}
.csparam t_stop={t_stop}

* starting guesses for the bias core and sequencer, from the noise bench: without them four of the
* 20 CI samples at tt found no operating point
.nodeset v(xdut.ref_m)=1.38 v(xdut.ref_s)=1.38 v(xdut.vbn)=1.0 v(xdut.vgp)=0.65
.nodeset v(xdut.en)={vdd} v(xdut.en_div)={vdd} v(ana_ok)={vddl}
.nodeset v(xdut.xbias.xcore.vbg)=1.05 v(xdut.xbias.xcore.rail)=1.29 v(xdut.xbias.xcore.fol_b)=1.85
.nodeset v(xdut.xbias.xcore.rep_c)=1.05 v(xdut.xbias.xcore.win)=2.49 v(xdut.xbias.start)=0.1
.nodeset v(xdut.xbias.xcore.err)=1.29 v(xdut.xbias.xcore.mir)=1.17 v(xdut.xbias.ready)={vdd}
.nodeset v(xdut.xbias.xseq.ok_h)={vdd} v(xdut.xbias.xseq.ok_l)=0 v(xdut.xbias.xcore.kick)=0
.nodeset v(xdut.xbias.on_h)={vdd} v(xdut.xbias.pd_h)=0

.control
set filetype=binary
* trapezoidal steps of at most 2 ps: the quadrature error of one untrim sample at tt read in 2 ns
* windows was -0.336 deg with these (reltol 1e-3), -0.338 deg with gear at 1 ps, -0.42 deg with gear
* at 2 ps and -0.39 deg with trapezoidal at 3.9 ps (doc/failures.md, whole-circuit benches). gear at
* 3.9 ps and reltol 1e-4 rejected steps on the edges and read windows 0.03 to 0.06 deg apart.
* no KLU: its gmin stepping stops with "out of memory" where nodesets are given. 10 Gohm shunts
* keep the sequencer's floating gates off a singular matrix in the operating point
option method=trap reltol=1e-3 rshunt=1e10
let tmax = 2p
* the detector's summing node as well, its reading of the same phase
save v(i) v(ib) v(q) v(qb) v(xdut.xdet.sp) v(xdut.xdet.sn)
tran $&tmax $&t_stop 0 $&tmax
write untrim.raw
.endc
.end
