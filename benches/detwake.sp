qdet wake: power-up, power-down entered, held and released through the biasing cell
.include spice/biasing.spice
.include spice/qdet.spice
.include spice/wires.spice
.param step=3 theta=93 per=125p tr=10p sw=0.33
.param tq={per*theta/360} h={tr/2}
.param t_clock=10n t_pd=45n t_back=65n t_stop=105n
.csparam t_pd={t_pd}
.csparam t_back={t_back}
.csparam t_stop={t_stop}

* supplies from zero as the whole-circuit benches ramp them
vcc vcc 0 pwl(0 0 2n {vdd})
vl vddl 0 pwl(0 0 1n {vddl})
vlogic vlogic 0 pwl(0 0 1n {vddl})

* pd from a logic buffer on vddl
vpd pd_in 0 pwl(0 0 {t_pd} 0 {t_pd+50p} {vddl} {t_back} {vddl} {t_back+50p} 0)
xbpd pd pd_in vlogic 0 sg13g2_buf_2

* latch-level phases behind the divider's 68 ohm loads (benches/detrig.spice), hung from vcc
* each source is the drop below vcc, so the phases follow the supply ramp; they sit at mid swing
* until t_clock, as the divider's outputs do until the clock and en_div arrive
vi vcc si pwl(0 {sw/2} {h} {sw} {per/2-h} {sw} {per/2+h} 0 {per-h} 0 {per+h} {sw}) r={h} td={t_clock}
vib vcc sib pwl(0 {sw/2} {h} 0 {per/2-h} 0 {per/2+h} {sw} {per-h} {sw} {per+h} 0) r={h} td={t_clock}
vq vcc sq pwl(0 {sw/2} {h} {sw} {per/2-h} {sw} {per/2+h} 0 {per-h} 0 {per+h} {sw}) r={h} td={t_clock+tq}
vqb vcc sqb pwl(0 {sw/2} {h} 0 {per/2-h} 0 {per/2+h} {sw} {per-h} {sw} {per+h} 0) r={h} td={t_clock+tq}

.include benches/detrig.spice
.include benches/detloads.spice
xcmp vddl 0 outp outn 0 0 cmp strongarm

* saved in the netlist, since reset drops a save list
.save v(outp) v(outn) v(en) v(pd) v(vbn) v(vgp) v(vcc) v(xf.pt) v(xf.fp) v(xf.fn)
.save v(sp) v(sn) v(xf.sp) v(xf.sn) v(lg) v(i) v(ib) v(q) v(qb) v(il) v(ilb) v(ql) v(qlb)
.save v(xa.e1) v(xa.e2) v(xa.tail) v(xb.e1) v(xb.e2) v(xb.tail) v(xoi.gsw) v(xoq.gsw)
.save v(xa.es0) v(xa.es1) v(xa.es2) v(xa.es3) v(xa.es4) v(xa.es5) v(xa.es6) v(xa.es7) v(xa.es8) v(xa.es9)
.save v(xb.es0) v(xb.es1) v(xb.es2) v(xb.es3) v(xb.es4) v(xb.es5) v(xb.es6) v(xb.es7) v(xb.es8) v(xb.es9)
.save v(xa.es10) v(xa.es11) v(xa.es12) v(xa.es13) v(xa.es14) v(xa.es15) v(xa.es16) v(xa.es17) v(xa.es18) v(xa.es19)
.save v(xb.es10) v(xb.es11) v(xb.es12) v(xb.es13) v(xb.es14) v(xb.es15) v(xb.es16) v(xb.es17) v(xb.es18) v(xb.es19)
.save v(ap) v(an) v(bp) v(bn) v(ti) v(tib) v(tq) v(tqb)

.control
set filetype=binary
tran 2p $&t_stop 0 2p uic
write detwake.raw
.endc
.end
