bias feedback loops broken by injection across their series resistors
.include spice/biasing.spice
.include spice/qdet.spice
.include spice/wires.spice

* a current j across a series resistor r is a series voltage j*r in the loop (Middlebrook),
* so with the driving side at node a the loop gain is t = -v(a) / (v(a) + j*r)

vs vcc 0 {vdd}
vl vddl 0 {vddl}
vpd pd 0 0
xb vcc vddl 0 pd vbn vgp en en_div ana_ok biasing
xw 0 vbn vgp en en_div wires_bias

* the part's loads: the detector on vbn, the input buffer on vgp, the output buffers on en
vclk clk_src 0 0
rclk clk_src clk_in 50
xin vcc 0 vgp en clk_in ck ckb inbuf
xdet vcc 0 en vbn i ib q qb detp detn qdet
xouti vcc 0 en th th i ib outbuf
xoutq vcc 0 en th th q qb outbuf
xrh vcc th 0 rppd w=0.5u l=3.8u b=0
xrg th 0 0 rppd w=0.5u l=48u b=0

* the trim dac on vgp, the divider's references and footer on en_div
xdac vcc vddl 0 vgp en 0 0 0 0 vddl 0 ref_m ref_s trimdac
xqm ref_m ref_m em 0 npn13G2 Nx=1
xrm em rg 0 rppd w=0.5u l=5.6u b=0
xqs ref_s ref_s es 0 npn13G2 Nx=1
xrs es rg 0 rppd w=0.5u l=5.6u b=0
xmd rg en_div 0 0 sg13_hv_nmos w=300u l=0.45u ng=30 as=60p ad=57p ps=130u pd=122u
xpm ref_m en_div vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xps ref_s en_div vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the same resistor as the injection points, for its value
xrref rref 0 0 rppd w=1u l=2u b=0
vrref rref 0 0.1

* core loop at the rail to xp3, replica loop at vbn to the replica base
icore xb.xcore.rail xb.xcore.rail_p3 dc 0 ac {acore}
irep vbn xb.xcore.rep_b dc 0 ac {arep}
.param acore=1 arep=0

* 10 gohm from every node to ground: with none, the operating point at passive_bcs (res and cap
* bcs, hbt wcs, mos ss) ran into a NaN in the hbts' self-heating and did not converge; 0.1 nA/V moves
* no bias current
.option rshunt=1e10
* the divider's reference diodes take their dac current only from a start near their levels
.nodeset v(ref_m)=1.0 v(ref_s)=1.0 v(em)=0.2 v(es)=0.2 v(rg)=0.01 v(xdac.rail)=1.5
.nodeset v(vbn)=1.0 v(vgp)=0.65 v(en)={vdd} v(en_div)={vdd} v(ana_ok)={vddl}
.nodeset v(xb.xcore.vbg)=1.05 v(xb.xcore.rail)=1.29 v(xb.xcore.fol_b)=1.85 v(xb.xcore.rep_c)=1.05 v(xb.xcore.win)=2.49
.nodeset v(xb.start)=0.1 v(xb.xcore.err)=1.29 v(xb.xcore.mir)=1.17 v(xb.ready)={vdd}
.nodeset v(xb.xseq.ok_h)={vdd} v(xb.xseq.ok_l)=0 v(xb.xcore.kick)=0 v(xb.on_h)={vdd} v(xb.pd_h)=0

.control
op
let rbr = -0.1 / i(vrref)
let v_en = v(en)
echo "op: vbn $&v(vbn) en $&v_en"
ac dec 50 10k 20g
let tc = -v(xb.xcore.rail) / (v(xb.xcore.rail) + op1.rbr)
let magc = mag(tc)
let phc = 180 / pi * cph(tc)
meas ac fc when magc=1 fall=1
meas ac phase_c find phc at=fc
let pm_core_deg = 180 + phase_c
alterparam acore=0
alterparam arep=1
reset
ac dec 50 10k 20g
let tr = -v(vbn) / (v(vbn) + op1.rbr)
let magr = mag(tr)
let phr = 180 / pi * cph(tr)
meas ac fr when magr=1 fall=1
meas ac phase_r find phr at=fr
let pm_replica_deg = 180 + phase_r
let pm_deg = ac1.pm_core_deg
if pm_replica_deg < ac1.pm_core_deg
  let pm_deg = pm_replica_deg
end
echo "pm_deg = $&pm_deg"
let pm_core_deg = ac1.pm_core_deg
echo "pm_core_deg = $&pm_core_deg"
echo "pm_replica_deg = $&pm_replica_deg"
.endc
.end
