selquad core: input buffer and divider with their loads, bias and references from the bench
.include spice/qdet.spice
.include spice/wires.spice
.param fin=16e9 vin=0.2 skew=0 iref=200u
.param t_off=0 t_on=12n t_div=3n t_edge=300p
.csparam fin={fin}
.csparam t_off={t_off}
.csparam t_on={t_on}

* each block on its own supply feed, so its current can be read
vcc vcc 0 {vdd}
vin_feed vcc_in 0 {vdd}
vdiv_feed vcc_div 0 {vdd}

* the bias cell's current is a flat voltage over an rppd, so every bench current follows rsense
vsense sense 0 1.06
xrsense sense 0 0 rppd w=1u l=41u b=0

* bias stand-in: a unit-sink replica behind a beta helper, as the bias cell's output stage
fref vr vcc vsense 1
xqr vr vbn er 0 npn13G2 Nx=1
xrr er 0 0 rppd w=1u l=7.5u b=0
xqh vcc vr vbn 0 npn13G2 Nx=1
xrh vbn 0 0 rppd w=1u l=20u b=0

* enables with the bias cell's edges; with t_off above 0 the part enters power-down at t_off
* (en_div 1 ns first), stays off until t_on, and en_div follows en by t_div at the release
.param t_stay={t_off > 0 ? t_on : 1} off={t_off > 0 ? 0 : vdd}
ven en_src 0 pwl(0 {vdd} {t_off+1.5n} {vdd} {t_off+1.5n+t_edge} {off} {t_stay} {off} {t_stay+t_edge} {vdd})
ren en_src en 100
vdv div_src 0 pwl(0 {vdd} {t_off+0.5n} {vdd} {t_off+0.5n+t_edge} {off} {t_stay+t_div} {off} {t_stay+t_div+t_edge} {vdd})
rdv div_src en_div 100

* the bias cell lifts vbn in power-down and has it back before en rises
xmu vbn en vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* master and slave references as the trim dac sources them
fm ref_m vcc vsense {(iref+skew)/100u}
fs ref_s vcc vsense {(iref-skew)/100u}

* pll clock from 50 ohm
vclk clk_src 0 dc 0 sin(0 {vin/2} {fin} 0)
rclk clk_src clk_in 50

xin vcc_in 0 vbn en clk_in ck ckb inbuf
xdiv vcc_div 0 ck ckb ref_m ref_s en_div il ilb ql qlb divider
xouti vcc 0 en il ilb i ib outbuf
xoutq vcc 0 en ql qlb q qb outbuf
xdet vcc 0 en vbn il ilb ql qlb i ib q qb detp detn qdet
xloadi vcc 0 en i ib sampler_load
xloadq vcc 0 en q qb sampler_load

xwdac 0 ref_m ref_s wires_trimdac
xwin 0 ck ckb wires_inbuf
xwdiv 0 il ilb ql qlb wires_divider
xwout 0 i ib q qb wires_outbuf
xwdet 0 detp detn wires_qdet

.control
set filetype=binary
let period = 2 / fin
let tmax = 1 / (32 * fin)
if tmax > 4p
  let tmax = 4p
end
let tstop = 6n + 30 * period
if t_off > 0
  let tstop = t_on + 16n
end
save all i(vsense) i(vin_feed) i(vdiv_feed) i(vcc) @q.xdiv.xqdmt.qnpn13g2[ie] @q.xdiv.xqdmh.qnpn13g2[ie] @q.xdiv.xqdst.qnpn13g2[ie] @q.xdiv.xqdsh.qnpn13g2[ie]
tran $&tmax $&tstop 0 $&tmax
write core_blk.raw
.endc
.end
