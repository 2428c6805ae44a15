* selquad top level, hand-written above the leaf cells
.include spice/biasing.spice
.include spice/qdet.spice
.include spice/wires.spice

.subckt selquad vcc vddl gnd clk_in i ib q qb pd cal_en code0 code1 code2 code3 code4 half cal_clk cmp ana_ok

* bias and trim
xbias vcc vddl gnd pd vbn vgp en en_div ana_ok biasing
xdac vcc vddl gnd vgp en code0 code1 code2 code3 code4 half ref_m ref_s trimdac

* clock path
xin vcc gnd vgp en clk_in ck ckb inbuf
xdiv vcc gnd ck ckb ref_m ref_s en_div il ilb ql qlb divider
xouti vcc gnd en il ilb i ib outbuf
xoutq vcc gnd en ql qlb q qb outbuf

* quadrature detector and comparator
xdet vcc gnd en vbn i ib q qb detp detn qdet
xcmp vddl gnd detp detn cal_clk cal_en cmp strongarm

* wire loads between blocks not drawn yet; the input buffer's ck and ckb meet the divider's
* clock lines at the drawn core's edge, whose wiring the extracted cells carry
xwbias gnd vbn vgp en en_div wires_bias
xwdac gnd ref_m ref_s wires_trimdac
xwdiv gnd il ilb ql qlb wires_divider
xwout gnd i ib q qb wires_outbuf
xwdet gnd detp detn wires_qdet
.ends
