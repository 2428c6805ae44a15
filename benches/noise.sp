selquad noise: added noise of the input buffer, emitter drive and latch, an estimate from .noise
.include spice/biasing.spice
.include spice/wires.spice
.include benches/divider_tail.spice
.param fin=16e9 code=16
.csparam fin={fin}
.func codebit(c, w) {floor(c/w) - 2*floor(c/(2*w))}

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* logic pins from the kit's buffers: pd low, trim code on pins
vpd pd_in 0 0
xbpd pd pd_in vddl 0 sg13g2_buf_2
vcode0 code0_in 0 {vddl*codebit(code,1)}
vcode1 code1_in 0 {vddl*codebit(code,2)}
vcode2 code2_in 0 {vddl*codebit(code,4)}
vcode3 code3_in 0 {vddl*codebit(code,8)}
vcode4 code4_in 0 {vddl*codebit(code,16)}
xbc0 code0 code0_in vddl 0 sg13g2_buf_2
xbc1 code1 code1_in vddl 0 sg13g2_buf_2
xbc2 code2 code2_in vddl 0 sg13g2_buf_2
xbc3 code3 code3_in vddl 0 sg13g2_buf_2
xbc4 code4 code4_in vddl 0 sg13g2_buf_2
vhalf half 0 0

* pll clock from 50 ohm into each copy; at its zero crossing the buffer, drive and latches sit
* balanced, which is the operating point of .noise
vclk clk_src 0 dc 0 ac 1 sin(0 0.1 {fin})
rclk clk_src clk_in 50
rclk_t clk_src clk_in_t 50

* the part's clock path with its own bias, trim references and loads
xbias vcc vddl 0 pd vbn vgp en en_div ana_ok biasing
xdac vcc vddl 0 vgp en code0 code1 code2 code3 code4 half ref_m ref_s trimdac
xin vcc 0 vgp en clk_in ck ckb inbuf
xdiv vcc 0 ck ckb ref_m ref_s en_div il ilb ql qlb divider
xouti vcc 0 en il ilb i ib outbuf
xoutq vcc 0 en ql qlb q qb outbuf
xloadi vcc 0 en i ib sampler_load
xloadq vcc 0 en q qb sampler_load
xwbias 0 vbn vgp en en_div wires_bias
xwdac 0 ref_m ref_s wires_trimdac
xwdiv 0 il ilb ql qlb wires_divider
xwout 0 i ib q qb wires_outbuf

* the same latches on a clock pair and tail current source, with the same buffer, bias and loads
xbias_t vcc vddl 0 pd vbn_t vgp_t en_t en_div_t ana_ok_t biasing
xin_t vcc 0 vgp_t en_t clk_in_t ck_t ckb_t inbuf
xdiv_t vcc 0 ck_t ckb_t vbn_t il_t ilb_t ql_t qlb_t divider_tail
xouti_t vcc 0 en_t il_t ilb_t i_t ib_t outbuf
xoutq_t vcc 0 en_t ql_t qlb_t q_t qb_t outbuf
xloadi_t vcc 0 en_t i_t ib_t sampler_load
xloadq_t vcc 0 en_t q_t qb_t sampler_load
xwbias_t 0 vbn_t vgp_t en_t en_div_t wires_bias
xwin_t 0 ck_t ckb_t wires_inbuf
xwdiv_t 0 il_t ilb_t ql_t qlb_t wires_divider
xwout_t 0 i_t ib_t q_t qb_t wires_outbuf

* poly resistor check: two equal rppd in series, so the midpoint shows the 4kTR of half of one
vpoly poly_top 0 dc 1 ac 1
xrpoly1 poly_top poly_mid 0 rppd w=0.5u l=5u b=0
xrpoly2 poly_mid 0 0 rppd w=0.5u l=5u b=0

* the bias core has a zero-current state: start the operating point from the running one, and
* the latches from their balanced point
.nodeset v(ref_m)=1.0 v(ref_s)=1.0 v(xdac.rail)=1.5
.nodeset v(vbn)=1.0 v(vgp)=0.65 v(en)={vdd} v(en_div)={vdd} v(ana_ok)={vddl}
.nodeset v(xbias.xcore.vbg)=1.05 v(xbias.xcore.rail)=1.29 v(xbias.xcore.fol_b)=1.85
.nodeset v(xbias.xcore.rep_c)=1.05 v(xbias.xcore.win)=2.49 v(xbias.start)=0.1
.nodeset v(xbias.xcore.err)=1.29 v(xbias.xcore.mir)=1.17 v(xbias.ready)={vdd}
.nodeset v(xbias.xseq.ok_h)={vdd} v(xbias.xseq.ok_l)=0 v(xbias.xcore.kick)=0 v(xbias.on_h)={vdd}
.nodeset v(xbias.pd_h)=0
.nodeset v(vbn_t)=1.0 v(vgp_t)=0.65 v(en_t)={vdd} v(en_div_t)={vdd} v(ana_ok_t)={vddl}
.nodeset v(xbias_t.xcore.vbg)=1.05 v(xbias_t.xcore.rail)=1.29 v(xbias_t.xcore.fol_b)=1.85
.nodeset v(xbias_t.xcore.rep_c)=1.05 v(xbias_t.xcore.win)=2.49 v(xbias_t.start)=0.1
.nodeset v(xbias_t.xcore.err)=1.29 v(xbias_t.xcore.mir)=1.17 v(xbias_t.ready)={vdd}
.nodeset v(xbias_t.xseq.ok_h)={vdd} v(xbias_t.xseq.ok_l)=0 v(xbias_t.xcore.kick)=0
.nodeset v(xbias_t.on_h)={vdd} v(xbias_t.pd_h)=0
.nodeset v(il)={vdd-0.17} v(ilb)={vdd-0.17} v(ql)={vdd-0.17} v(qlb)={vdd-0.17}
.nodeset v(il_t)={vdd-0.17} v(ilb_t)={vdd-0.17} v(ql_t)={vdd-0.17} v(qlb_t)={vdd-0.17}

* the crossing slope comes from a transient that starts from the operating point with the
* latches set one way
.ic v(il)={vdd} v(ilb)={vdd-0.3} v(ql)={vdd} v(qlb)={vdd-0.3}
.ic v(il_t)={vdd} v(ilb_t)={vdd-0.3} v(ql_t)={vdd} v(qlb_t)={vdd-0.3}

.control
set filetype=binary
op
let poly_ohm = 0.5 / abs(i(vpoly))
echo "poly_ohm = $&poly_ohm"
let balance_mv = 1000 * (v(il) - v(ilb))
echo "latch output at the operating point: $&balance_mv mV"

noise v(poly_mid) vpoly lin 11 1e6 11e6
let poly_density = mean(noise1.onoise_spectrum)
echo "poly_density = $&poly_density"

* integrated from 1 MHz to 64 GHz, four times the input
noise v(il, ilb) vclk dec 20 1e6 64e9
setplot noise3
write noise.raw frequency onoise_spectrum
noise v(il_t, ilb_t) vclk dec 20 1e6 64e9
setplot noise5
write noise_tail.raw frequency onoise_spectrum

let tmax = 1 / (16 * fin)
tran $&tmax 4n 0 $&tmax
write noise_tran.raw v(il) v(ilb)
write noise_tail_tran.raw v(il_t) v(ilb_t)
.endc
.end
