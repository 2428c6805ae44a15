qdet wake: power-down entered, held and released through the bias cell
.include spice/qdet.spice
.include spice/wires.spice
.param step=3 theta=93 per=125p tr=10p sw=0.33
.param tq={per*theta/360} hi={vdd} lo={vdd-sw} mid={vdd-sw/2} h={tr/2}
.param t_pd=4n t_back=14n t_stop=64n
.csparam t_pd={t_pd}
.csparam t_back={t_back}
.csparam t_stop={t_stop}

vcc vcc 0 {vdd}
vl vddl 0 {vddl}

* pd from a vddl gate, 300 ps edges
vpd pds 0 pwl(0 0 {t_pd} 0 {t_pd+0.3n} {vddl} {t_back} {vddl} {t_back+0.3n} 0)
xrpd pds pd 0 rppd w=1u l=3u b=0
xb vcc vddl 0 pd vbn vgp en en_div ana_ok bias
xwb 0 vbn vgp en en_div wires_bias

* the other blocks' unit sinks on vbn, four units a line
xql0 vcc vbn el0 0 npn13G2 Nx=4
xrl0 el0 gl 0 rppd w=4u l=7.5u b=0
xql1 vcc vbn el1 0 npn13G2 Nx=4
xrl1 el1 gl 0 rppd w=4u l=7.5u b=0
xql2 vcc vbn el2 0 npn13G2 Nx=4
xrl2 el2 gl 0 rppd w=4u l=7.5u b=0
xql3 vcc vbn el3 0 npn13G2 Nx=4
xrl3 el3 gl 0 rppd w=4u l=7.5u b=0
xql4 vcc vbn el4 0 npn13G2 Nx=4
xrl4 el4 gl 0 rppd w=4u l=7.5u b=0
xql5 vcc vbn el5 0 npn13G2 Nx=4
xrl5 el5 gl 0 rppd w=4u l=7.5u b=0
xql6 vcc vbn el6 0 npn13G2 Nx=4
xrl6 el6 gl 0 rppd w=4u l=7.5u b=0
xql7 vcc vbn el7 0 npn13G2 Nx=4
xrl7 el7 gl 0 rppd w=4u l=7.5u b=0
xql8 vcc vbn el8 0 npn13G2 Nx=4
xrl8 el8 gl 0 rppd w=4u l=7.5u b=0
xql9 vcc vbn el9 0 npn13G2 Nx=4
xrl9 el9 gl 0 rppd w=4u l=7.5u b=0
xmfl gl en 0 0 sg13_hv_nmos w=200u l=0.45u ng=20 as=41p ad=38p ps=90u pd=84u

* latch-level phases behind the divider's 82 ohm loads
vi si 0 pwl(0 {mid} {h} {lo} {per/2-h} {lo} {per/2+h} {hi} {per-h} {hi} {per+h} {lo}) r={h}
vib sib 0 pwl(0 {mid} {h} {hi} {per/2-h} {hi} {per/2+h} {lo} {per-h} {lo} {per+h} {hi}) r={h}
vq sq 0 pwl(0 {mid} {h} {lo} {per/2-h} {lo} {per/2+h} {hi} {per-h} {hi} {per+h} {lo}) r={h} td={tq}
vqb sqb 0 pwl(0 {mid} {h} {hi} {per/2-h} {hi} {per/2+h} {lo} {per-h} {lo} {per+h} {hi}) r={h} td={tq}
xri si il 0 rppd w=4u l=1u b=0
xrib sib ilb 0 rppd w=4u l=1u b=0
xrq sq ql 0 rppd w=4u l=1u b=0
xrqb sqb qlb 0 rppd w=4u l=1u b=0

* the part around the detector: output buffers, their sampler loads, the idle comparator
xoi vcc 0 en il ilb ie ieb outbuf
xoq vcc 0 en ql qlb qe qeb outbuf
xsi vcc 0 en ie ieb sampler_load
xsq vcc 0 en qe qeb sampler_load
xdut vcc 0 en vbn vgp il ilb ql qlb ie ieb qe qeb detp detn qdet
xwl 0 il ilb ql qlb wires_divider
xwf 0 ie ieb qe qeb wires_outbuf
xwd 0 detp detn wires_qdet
xcmp vddl 0 detp detn 0 0 cmp strongarm

.control
set filetype=binary
save v(detp) v(detn) v(en) v(pd) v(vbn) v(vgp) v(xdut.xf.pt) v(xdut.xf.fp) v(xdut.xf.fn) v(xdut.sp) v(xdut.sn)
save v(ie) v(ieb) v(qe) v(qeb) v(il) v(ilb) v(ql) v(qlb) v(xdut.lg) v(xdut.xf.lg) v(xdut.xf.sp) v(xdut.xf.sn)
save v(xdut.xa.e1) v(xdut.xa.e2) v(xdut.xa.tail) v(xdut.xa.es0) v(xdut.xb.e1) v(xdut.xb.e2) v(xdut.xb.tail) v(xdut.xb.es0)
save v(xoi.gsw) v(xoq.gsw) v(vcc)
save v(xdut.xa.es1) v(xdut.xa.es2) v(xdut.xa.es3) v(xdut.xa.es4) v(xdut.xa.es5) v(xdut.xa.es6) v(xdut.xa.es7) v(xdut.xa.es8) v(xdut.xa.es9) v(xdut.xb.es1) v(xdut.xb.es2) v(xdut.xb.es3) v(xdut.xb.es4) v(xdut.xb.es5) v(xdut.xb.es6) v(xdut.xb.es7) v(xdut.xb.es8) v(xdut.xb.es9)
alterparam theta = {90+step}
reset
tran 2p $&t_stop 0 2p
write detwake_up.raw
alterparam theta = {90-step}
reset
tran 2p $&t_stop 0 2p
write detwake_down.raw
.endc
.end
