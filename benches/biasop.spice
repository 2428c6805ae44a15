* starting guesses for an operating point of a biasing instance named xbias on the top-level lines
* vbn, vgp, en, en_div and ana_ok: its core has a zero-current state, so the guess is the running one
.nodeset v(vbn)=1.0 v(vgp)=0.65 v(en)={vdd} v(en_div)={vdd} v(ana_ok)={vddl}
.nodeset v(xbias.xcore.vbg)=1.05 v(xbias.xcore.rail)=1.29 v(xbias.xcore.fol_b)=1.85
.nodeset v(xbias.xcore.rep_c)=1.05 v(xbias.xcore.win)=2.49 v(xbias.start)=0.1
.nodeset v(xbias.xcore.err)=1.29 v(xbias.xcore.mir)=1.17 v(xbias.ready)={vdd}
.nodeset v(xbias.xseq.ok_h)={vdd} v(xbias.xseq.ok_l)=0 v(xbias.xcore.kick)=0 v(xbias.on_h)={vdd}
.nodeset v(xbias.pd_h)=0
