bias and sequencer: power-up from zero, power-down entry, hold, release and wake
.include spice/biasing.spice
.include spice/qdet.spice
.include spice/wires.spice

* entry at 25 ns: the probe current holds within 5 % from 8.4 ns on at every corner (bias_wake, 49d2dd8)
.param t_pd=25n t_back=45n t_stop=75n
.csparam t_pd={t_pd}
.csparam t_back={t_back}
.csparam t_stop={t_stop}
.csparam v_half={vdd/2}
.csparam vl_half={vddl/2}

* supplies from zero along the raised cosine of the whole-circuit benches; the block has its own ammeters
.param t_ramp=2n
.func rise(x) {0.5 - 0.5*cos(3.14159265*x)}
vcc vcc 0 pwl(0 0 {1*t_ramp/8} {vdd*rise(1/8)} {2*t_ramp/8} {vdd*rise(2/8)} {3*t_ramp/8} {vdd*rise(3/8)}
+ {4*t_ramp/8} {vdd*rise(4/8)} {5*t_ramp/8} {vdd*rise(5/8)} {6*t_ramp/8} {vdd*rise(6/8)}
+ {7*t_ramp/8} {vdd*rise(7/8)} {t_ramp} {vdd})
vddl vddl 0 pwl(0 0 {1*t_ramp/4} {vddl*rise(1/4)} {2*t_ramp/4} {vddl*rise(2/4)}
+ {3*t_ramp/4} {vddl*rise(3/4)} {t_ramp} {vddl})
vlogic vlogic 0 pwl(0 0 {1*t_ramp/4} {vddl*rise(1/4)} {2*t_ramp/4} {vddl*rise(2/4)}
+ {3*t_ramp/4} {vddl*rise(3/4)} {t_ramp} {vddl})
vab vcc vcc_b 0
vlb vddl vddl_b 0
vpd pd_in 0 pwl(0 0 {t_pd} 0 {t_pd+50p} {vddl} {t_back} {vddl} {t_back+50p} 0)
xbpd pd pd_in vlogic 0 sg13g2_buf_2

xb vcc_b vddl_b 0 pd vbn vgp en en_div ana_ok biasing
xw 0 vbn vgp en en_div wires_bias

* the part's loads on vbn and vgp: the detector, the input buffer (no clock)
vclk clk_src 0 0
rclk clk_src clk_in 50
xin vcc 0 vgp en clk_in ck ckb inbuf
xdet vcc 0 en vbn i ib q qb detp detn qdet
xouti vcc 0 en th th i ib outbuf
xoutq vcc 0 en th th q qb outbuf

* balanced latch levels for the detector and buffer inputs
xrh vcc th 0 rppd w=0.5u l=3.8u b=0
xrg th 0 0 rppd w=0.5u l=48u b=0

* the trim dac on vgp at code 16, the divider's references and footer on en_div
xdac vcc vddl 0 vgp en 0 0 0 0 vddl 0 ref_m ref_s trimdac
xqm ref_m ref_m em 0 npn13G2 Nx=1
xrm em rg 0 rppd w=0.5u l=5.6u b=0
xqs ref_s ref_s es 0 npn13G2 Nx=1
xrs es rg 0 rppd w=0.5u l=5.6u b=0
xmd rg en_div 0 0 sg13_hv_nmos w=300u l=0.45u ng=30 as=60p ad=57p ps=130u pd=122u
xpm ref_m en_div vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xps ref_s en_div vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadok ana_ok_n ana_ok vlogic 0 sg13g2_inv_1

* probe: one unit sink on the unswitched ground
xqp probe vbn pe 0 npn13G2 Nx=1
xrp pe 0 0 rppd w=1u l=7.5u b=0
vprobe vcc probe 0

.control
set filetype=binary
save v(vcc) v(vddl) v(pd) v(vbn) v(vgp) v(en) v(en_div) v(ana_ok) i(vab) i(vlb) i(vprobe) all
* klu gives sparse's figures for less cpu
option klu
tran 8p $&t_stop 0 8p uic
write bias_wake.raw
let t_rel = t_back + 25p
let iprobe = i(vprobe)
meas tran i_end find iprobe at=$&t_stop
let outside = abs(iprobe - i_end) gt 0.05 * i_end
meas tran t_in when outside=0.5 cross=last from=$&t_back to=$&t_stop
meas tran t_en when v(en)=$&v_half rise=last from=$&t_back to=$&t_stop
meas tran t_endiv when v(en_div)=$&v_half rise=last from=$&t_back to=$&t_stop
meas tran t_ok when v(ana_ok)=$&vl_half rise=last from=$&t_back to=$&t_stop
let t_start_ns = (t_in - t_rel) * 1e9
let t_en_ns = (t_en - t_rel) * 1e9
let t_endiv_ns = (t_endiv - t_rel) * 1e9
let t_ok_ns = (t_ok - t_rel) * 1e9
meas tran e_en when v(en)=$&v_half fall=last from=$&t_pd to=$&t_back
meas tran e_endiv when v(en_div)=$&v_half fall=last from=$&t_pd to=$&t_back
meas tran e_ok when v(ana_ok)=$&vl_half fall=last from=$&t_pd to=$&t_back
let entry_en_ns = (e_en - t_pd) * 1e9
let entry_endiv_ns = (e_endiv - t_pd) * 1e9
let entry_ok_ns = (e_ok - t_pd) * 1e9
let ivcc = i(vab)
let ivddl = i(vlb)
let t_h0 = t_back - 5n
let t_s0 = t_stop - 5n
meas tran i_pd_vcc avg ivcc from=$&t_h0 to=$&t_back
meas tran i_pd_vddl avg ivddl from=$&t_h0 to=$&t_back
meas tran i_on_vcc avg ivcc from=$&t_s0 to=$&t_stop
let i_pd_vcc_ua = i_pd_vcc * 1e6
let i_pd_vddl_ua = i_pd_vddl * 1e6
let i_on_vcc_ma = i_on_vcc * 1e3
let i_unit_ua = i_end * 1e6
echo "t_start_ns = $&t_start_ns"
echo "t_en_ns = $&t_en_ns"
echo "t_endiv_ns = $&t_endiv_ns"
echo "t_ok_ns = $&t_ok_ns"
echo "entry_endiv_ns = $&entry_endiv_ns"
echo "entry_en_ns = $&entry_en_ns"
echo "entry_ok_ns = $&entry_ok_ns"
echo "i_unit_ua = $&i_unit_ua"
echo "i_pd_vcc_ua = $&i_pd_vcc_ua"
echo "i_pd_vddl_ua = $&i_pd_vddl_ua"
echo "i_on_vcc_ma = $&i_on_vcc_ma"
.endc
.end
