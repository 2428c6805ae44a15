selquad core: bias, trim dac, input buffer and divider with their loads
.include spice/biasing.spice
.include spice/qdet.spice
.include spice/wires.spice

* code = -1 runs the trim codes in turn; code >= 0 runs that code alone
.param fin=16e9 vin=0.2 code=-1 run_code=16
.param t_off=0 t_on=30n t_end=30n
.csparam fin={fin}
.csparam code={code}
.csparam t_off={t_off}
.csparam t_on={t_on}
.csparam t_end={t_end}

* supplies from zero on a rounded ramp (a sharp corner stalls the bias at fast_hot), each block on its own feed so its current can be read
vcc vcc 0 pwl(0 0 0.4n {0.05*vdd} 0.8n {0.2*vdd} 1.2n {0.5*vdd} 1.6n {0.8*vdd} 2n {0.95*vdd} 2.4n {vdd})
vin_feed vcc_in 0 pwl(0 0 0.4n {0.05*vdd} 0.8n {0.2*vdd} 1.2n {0.5*vdd} 1.6n {0.8*vdd} 2n {0.95*vdd} 2.4n {vdd})
vdiv_feed vcc_div 0 pwl(0 0 0.4n {0.05*vdd} 0.8n {0.2*vdd} 1.2n {0.5*vdd} 1.6n {0.8*vdd} 2n {0.95*vdd} 2.4n {vdd})
vsampler vs 0 pwl(0 0 0.4n {0.05*vdd} 0.8n {0.2*vdd} 1.2n {0.5*vdd} 1.6n {0.8*vdd} 2n {0.95*vdd} 2.4n {vdd})
vddl vddl 0 pwl(0 0 1n {vddl})
vlogic vlogic 0 pwl(0 0 1n {vddl})

* power-down and code pins through the kit's buffers; with t_off above 0 the part enters
* power-down at t_off and is released at t_on
.param pd_hi={t_off > 0 ? vddl : 0}
vpd pd_in 0 pwl(0 0 {t_off+1n} 0 {t_off+1n+50p} {pd_hi} {t_on} {pd_hi} {t_on+50p} 0)
vcode0 code0_in 0 {vddl*(run_code - 2*floor(run_code/2))}
vcode1 code1_in 0 {vddl*(floor(run_code/2) - 2*floor(run_code/4))}
vcode2 code2_in 0 {vddl*(floor(run_code/4) - 2*floor(run_code/8))}
vcode3 code3_in 0 {vddl*(floor(run_code/8) - 2*floor(run_code/16))}
vcode4 code4_in 0 {vddl*floor(run_code/16)}
vhalf half_in 0 0
xbpd pd pd_in vlogic 0 sg13g2_buf_2
xbcode0 code0 code0_in vlogic 0 sg13g2_buf_2
xbcode1 code1 code1_in vlogic 0 sg13g2_buf_2
xbcode2 code2 code2_in vlogic 0 sg13g2_buf_2
xbcode3 code3 code3_in vlogic 0 sg13g2_buf_2
xbcode4 code4 code4_in vlogic 0 sg13g2_buf_2
xbhalf half half_in vlogic 0 sg13g2_buf_2

* bias and trim as in the part; the references reach the divider through ammeters
xbias vcc vddl 0 pd vbn vgp en en_div ana_ok biasing
xdac vcc vddl 0 vgp en code0 code1 code2 code3 code4 half dac_m dac_s trimdac
vrm dac_m ref_m 0
vrs dac_s ref_s 0
xloadok ana_ok_n ana_ok vlogic 0 sg13g2_inv_1

* pll clock from 50 ohm
vclk clk_src 0 dc 0 sin(0 {vin/2} {fin} 0)
rclk clk_src clk_in 50

xin vcc_in 0 vgp en clk_in ck ckb inbuf
xdiv vcc_div 0 ck ckb ref_m ref_s en_div il ilb ql qlb divider
xouti vcc 0 en il ilb i ib outbuf
xoutq vcc 0 en ql qlb q qb outbuf
xdet vcc 0 en vbn i ib q qb detp detn qdet
xloadi vs 0 en i ib sampler_load
xloadq vs 0 en q qb sampler_load

xwbias 0 vbn vgp en en_div wires_bias
xwdac 0 ref_m ref_s wires_trimdac
xwdiv 0 il ilb ql qlb wires_divider
xwout 0 i ib q qb wires_outbuf
xwdet 0 detp detn wires_qdet

* reset drops the saves of the control section, so they are cards
.save i(vin_feed) i(vdiv_feed) i(vcc) i(vddl) i(vrm) i(vrs) v(pd) v(en) v(en_div) v(vbn)
+ v(vcc) v(vcc_in) v(vcc_div) v(ck) v(ckb) v(il) v(ilb) v(ql) v(qlb) v(i) v(ib) v(q) v(qb) v(ref_m) v(ref_s)
+ v(xin.ng) v(xin.inp) v(xin.inn) v(xin.vb1) v(xin.o1n) v(xin.o1p) v(xin.t1) v(xin.o2n) v(xin.o2p) v(xin.t2) v(xin.gsw)
+ v(xdiv.tm) v(xdiv.hm) v(xdiv.ts) v(xdiv.hs) v(xdiv.btm) v(xdiv.bhm) v(xdiv.bts) v(xdiv.bhs)
+ v(xdiv.emt) v(xdiv.emh) v(xdiv.est) v(xdiv.esh) v(xdiv.rm) v(xdiv.rs) v(xdiv.ret) v(xdiv.gsw)
+ @q.xdiv.xqdmt.qnpn13g2[ie] @q.xdiv.xqdmh.qnpn13g2[ie] @q.xdiv.xqdst.qnpn13g2[ie] @q.xdiv.xqdsh.qnpn13g2[ie]

.control
set filetype=binary
let period = 2 / fin
let tmax = 1 / (32 * fin)
if tmax > 4p
  let tmax = 4p
end
let tstop = t_end + 40 * period
if t_off > 0
  let tstop = t_on + 20n
end
if code >= 0
  set codes = ( $&code )
else
  set codes = ( 0 15 16 17 31 )
end
if t_off > 0
  set codes = ( 16 )
end
foreach c $codes
  alterparam run_code = $c
  reset
  tran $&tmax $&tstop 0 $&tmax uic
  write core_blk_code{$c}.raw
end
.endc
.end
