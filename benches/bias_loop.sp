bias feedback loops broken by injection across their series resistors
.include spice/wires.spice

* a current j across a series resistor r is a series voltage j*r in the loop (Middlebrook),
* so with the driving side at node a the loop gain is t = -v(a) / (v(a) + j*r)

.subckt sink_load vcc gnd vbn en
xmf foot en gnd gnd sg13_hv_nmos w=200u l=0.45u ng=20 as=41p ad=38p ps=90u pd=84u
xrc vcc col gnd rppd w=2u l=1.7u b=0
xq1 col vbn e1 gnd npn13G2 Nx=10
xr1 e1 foot gnd rppd w=10u l=7.5u b=0
xq2 col vbn e2 gnd npn13G2 Nx=10
xr2 e2 foot gnd rppd w=10u l=7.5u b=0
xq3 col vbn e3 gnd npn13G2 Nx=10
xr3 e3 foot gnd rppd w=10u l=7.5u b=0
xq4 col vbn e4 gnd npn13G2 Nx=10
xr4 e4 foot gnd rppd w=10u l=7.5u b=0
.ends

vs vcc 0 {vdd}
vl vddl 0 {vddl}
vpd pd 0 0
xb vcc vddl 0 pd vbn vgp en en_div ana_ok bias
xdac vcc vddl 0 vgp en 0 0 0 0 vddl 0 ref_m ref_s trimdac
xqm ref_m ref_m em 0 npn13G2 Nx=1
xrm em 0 0 rppd w=0.5u l=5.6u b=0
xqs ref_s ref_s es 0 npn13G2 Nx=1
xrs es 0 0 rppd w=0.5u l=5.6u b=0
xs1 vcc 0 vbn en sink_load
xs2 vcc 0 vbn en sink_load
xs3 vcc 0 vbn en sink_load
xs4 vcc 0 vbn en sink_load
xs5 vcc 0 vbn en sink_load
xs6 vcc 0 vbn en sink_load
xs7 vcc 0 vbn en sink_load
xs8 vcc 0 vbn en sink_load
xmd endiv_load en_div 0 0 sg13_hv_nmos w=300u l=0.45u ng=30 as=60p ad=57p ps=130u pd=122u
xrd vcc endiv_load 0 rppd w=1u l=7.5u b=0
xw 0 vbn vgp en en_div wires_bias

* the same resistor as the injection points, for its value
xrref rref 0 0 rppd w=1u l=2u b=0
vrref rref 0 0.1

* core loop at the rail to xp3, replica loop at vbn to the replica base
icore xb.rail xb.rail_p3 dc 0 ac {acore}
irep vbn xb.rep_b dc 0 ac {arep}
.param acore=1 arep=0

.nodeset v(vbn)=1.0 v(vgp)=0.65 v(en)={vdd} v(en_div)={vdd} v(ana_ok)={vddl}
.nodeset v(xb.vbg)=1.05 v(xb.rail)=1.27 v(xb.fol_b)=1.8 v(xb.win)=2.3 v(xb.start)=0.06 v(xb.err)=1.32 v(xb.mir)=1.3
.nodeset v(xb.ok_h)={vdd} v(xb.ok_l)=0 v(xb.kick)=0

.control
op
let rbr = -0.1 / i(vrref)
ac dec 50 10k 20g
let tc = -v(xb.rail) / (v(xb.rail) + op1.rbr)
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
