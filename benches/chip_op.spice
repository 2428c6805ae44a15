* the whole circuit from its operating point: supplies at full value from time zero, the clock
* from time zero, and starting guesses for the bias core and sequencer, from the noise bench
* (without them four of the 20 CI samples of untrim at tt found no operating point)
.param up=1 t_clock=0
.nodeset v(xdut.ref_m)=1.38 v(xdut.ref_s)=1.38 v(xdut.vbn)=1.0 v(xdut.vgp)=0.65
.nodeset v(xdut.en)={vdd} v(xdut.en_div)={vdd} v(ana_ok)={vddl}
.nodeset v(xdut.xbias.xcore.vbg)=1.05 v(xdut.xbias.xcore.rail)=1.29 v(xdut.xbias.xcore.fol_b)=1.85
.nodeset v(xdut.xbias.xcore.rep_c)=1.05 v(xdut.xbias.xcore.win)=2.49 v(xdut.xbias.start)=0.1
.nodeset v(xdut.xbias.xcore.err)=1.29 v(xdut.xbias.xcore.mir)=1.17 v(xdut.xbias.ready)={vdd}
.nodeset v(xdut.xbias.xseq.ok_h)={vdd} v(xdut.xbias.xseq.ok_l)=0 v(xdut.xbias.xcore.kick)=0
.nodeset v(xdut.xbias.on_h)={vdd} v(xdut.xbias.pd_h)=0
