* starting guesses for an operating point of a biasing instance named xbias on the top-level lines
* vbn, vgp, en, en_div and ana_ok: its core has a zero-current state, so the guess is the running
* one (tt). fol_b is left to the solver, since a guess there can lead the bias core's HBTs into NaN
* on the way (doc/failures.md, CI of the detector in the part)
.nodeset v(vbn)=0.99 v(vgp)=0.66 v(en)={vdd} v(en_div)={vdd} v(ana_ok)={vddl}
.nodeset v(xbias.xcore.vbg)=1.04 v(xbias.xcore.vbg_tap)=0.79 v(xbias.xcore.rail)=1.29
.nodeset v(xbias.xcore.rep_c)=0.99 v(xbias.xcore.err)=1.29 v(xbias.xcore.mir)=1.27 v(xbias.xcore.comp)=1.29
.nodeset v(xbias.xcore.ep)=0.27 v(xbias.xcore.ep8)=0.33 v(xbias.xcore.drv_e)=0.5 v(xbias.xcore.gcore)=0.007
.nodeset v(xbias.start)=0.02 v(xbias.ready)={vdd} v(xbias.on_h)={vdd} v(xbias.pd_h)=0
.nodeset v(xbias.xseq.ok_h)={vdd} v(xbias.xseq.ok_l)=0 v(xbias.xcore.kick)=0
