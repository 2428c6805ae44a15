.subckt bias vcc gnd on_h pd_h vbn vgp ready start
*.pininfo vcc:b gnd:b on_h:i pd_h:i vbn:o vgp:o ready:o start:o
* vbg over r3 sets the unit current, the replica and follower copy it onto vbn
* in power-down every node is pulled to vcc and the footers are open
XMF gcore foot_g gnd gnd sg13_hv_nmos w=200u l=0.45u ng=20 as=37.4p ad=34p ps=227.5u pd=206.8u ; core footer, about 5 mV at 1 mA
XRF on_h foot_g gnd rppd w=0.5u l=12u b=0 ; 6.3 kohm, footer turns on after the kick lowers the rails
XMFD foot_g pd_h gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fast footer turn-off on entry
XMFR grep on_h gnd gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u ; replica ground, 2 mV at 0.4 mA
XMFK gdet on_h gnd gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u ; detector ground, 2 mV at 0.3 mA
XQ1 err vbg ep gnd npn13G2 Nx=1 ; unit emitter of the delta-vbe pair
XQ2A mir vbg ep8 gnd npn13G2 Nx=1 ; one of eight unit emitters, ln 8 gives 54 mV
XQ2B mir vbg ep8 gnd npn13G2 Nx=1 ; one of eight unit emitters, ln 8 gives 54 mV
XQ2C mir vbg ep8 gnd npn13G2 Nx=1 ; one of eight unit emitters, ln 8 gives 54 mV
XQ2D mir vbg ep8 gnd npn13G2 Nx=1 ; one of eight unit emitters, ln 8 gives 54 mV
XQ2E mir vbg ep8 gnd npn13G2 Nx=1 ; one of eight unit emitters, ln 8 gives 54 mV
XQ2F mir vbg ep8 gnd npn13G2 Nx=1 ; one of eight unit emitters, ln 8 gives 54 mV
XQ2G mir vbg ep8 gnd npn13G2 Nx=1 ; one of eight unit emitters, ln 8 gives 54 mV
XQ2H mir vbg ep8 gnd npn13G2 Nx=1 ; one of eight unit emitters, ln 8 gives 54 mV
XR1 ep8 ep gnd rppd w=1u l=3.92u b=0 ; 1.08 kohm, 54 mV at 50 uA
XR2 ep gcore gnd rppd w=1u l=9.4u b=0 ; 2.5 kohm, sets the ptat share for a flat vbg
XP1 err mir vcc vcc sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u ; 50 uA mirror output, low overdrive
XP2 mir mir vcc vcc sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u ; 50 uA mirror diode
XQN rail err drv_e gnd npn13G2 Nx=1 ; error stage, 100 uA into the rail diode
XRN drv_e gcore gnd rppd w=1u l=19.2u b=0 ; 5 kohm, lifts the error node for headroom on xq1
XPD rail rail vcc vcc sg13_hv_pmos w=20u l=1u ng=5 as=4.08p ad=4.08p ps=26.04u pd=26.04u ; rail diode, 100 uA
XP3 vbg rail_p3 vcc vcc sg13_hv_pmos w=20u l=1u ng=5 as=4.08p ad=4.08p ps=26.04u pd=26.04u ; 100 uA into the bandgap node
XRB1 rail rail_p3 gnd rppd w=1u l=2u b=0 ; 580 ohm, loop injection point
XR3 vbg gcore gnd rppd w=1u l=41u b=0 ; 10.6 kohm, vbg over r3 is the flat current
XCCA vcc comp cap_cmim w=13.3u l=13.3u ; 265 fF of the 380 fF dominant pole
XCCB comp gnd cap_cmim w=8.7u l=8.7u ; 115 fF to ground, so the supply ramp leaves comp near its power-down level, not at vcc
XRZ comp err gnd rppd w=0.5u l=5u b=0 ; 2.7 kohm zero for phase margin
XQC1 err err vbg gnd npn13G2 Nx=4 ; clamps the error node at wake
XQC2 mir mir vbg gnd npn13G2 Nx=1 ; clamps the mirror rail at wake
XQC3 det_lo det_lo vbn gnd npn13G2 Nx=1 ; clamps the low detector collector
XQC4 det_hi det_hi vbn gnd npn13G2 Nx=4 ; clamps the high detector collector
XQC5 rep_c rep_c vbn gnd npn13G2 Nx=4 ; clamps the replica collector
XMSP start pd_h vcc vcc sg13_hv_pmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak start-up pull-up
XPX err pd_h vcc vcc sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; sub-microamp bleed keeps the error node off zero
XPS start_q mir vcc vcc sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of the pair current for the start-up sense
XMSQ start_q vgp_n gcore gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half-scale reference for the start-up sense
XMSN start start_q start_x gnd sg13_hv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; start-up release, needs the pair current; strong for a fast let-go
XMSN2 start_x vgp_n gcore gnd sg13_hv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; start-up release, needs the rail current; strong for a fast let-go
XMS vcc start err gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; start-up follower onto the error node
XMS3 vcc start fol_b gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; start-up follower onto the follower base
XRK3 rail kick_r gnd rppd w=1u l=25u b=0 ; 6.5 kohm, kick pulls the rail near its final level
XMK3 kick_r kick gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; kick switch
XRK4 mir kick_m gnd rppd w=1u l=50u b=0 ; 13 kohm, kick for the mirror rail
XMK4 kick_m kick gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; kick switch
XRK5 comp kick_c gnd rppd w=0.5u l=19u b=0 ; 10 kohm, kick drains the compensation cap from its power-down level
XMK5 kick_c kick gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; kick switch
XPF floor_g pd_h vcc vcc sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; floor reference current, off in power-down
XMF1 floor_g floor_g floor_b gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the floor follower
XQF floor_b floor_b floor_e gnd npn13G2 Nx=1 ; vbe of the floor
XRFL floor_e gcore gnd rppd w=0.5u l=48u b=0 ; 25 kohm, floor sits about 0.2 V under the error node
XMFL vcc floor_g err gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; floor follower, stops error-node windup at wake
XMU1 gcore on_h vcc vcc sg13_hv_pmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; pulls the core ground up in power-down
XMU2 grep on_h vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; power-down pull-up
XMU12 gdet on_h vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; power-down pull-up
XMU4 mir on_h vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; power-down pull-up
XMU5 rail on_h vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; power-down pull-up
XMU6 fol_b on_h vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; power-down pull-up
XMU7 vbn on_h vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; power-down pull-up
XMU8 vgp on_h vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; power-down pull-up
XMU9 start on_h vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; power-down pull-up
XMU10 det_lo on_h vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; power-down pull-up
XMU11 det_hi on_h vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; power-down pull-up
XP4 fol_b rail vcc vcc sg13_hv_pmos w=20u l=1u ng=5 as=4.08p ad=4.08p ps=26.04u pd=26.04u ; 100 uA into the replica
XQRD fol_b fol_b rep_c gnd npn13G2 Nx=1 ; diode drop keeps the replica vce near one vbe, also with the replica nearly off
XQR rep_c rep_b rep_e gnd npn13G2 Nx=1 ; replica of the unit sink
XRB2 vbn rep_b gnd rppd w=1u l=2u b=0 ; 580 ohm, loop injection point
XRR rep_e grep gnd rppd w=1u l=7.5u b=0 ; 2 kohm, same as the unit sink
XQE fol_c fol_b vbn gnd npn13G2 Nx=2 ; beta-helper follower driving vbn
XQD vcc vcc fol_c gnd npn13G2 Nx=2 ; drops one vbe so the follower vce stays under 1.5 V
XMVD fol_c vgp_n gcore gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bleed keeps the drop diode on
XQC6 fol_c fol_c fol_m gnd npn13G2 Nx=1 ; limits follower vce when vbn dips
XQC7 fol_m fol_m vbn gnd npn13G2 Nx=1 ; limits follower vce when vbn dips
XRE vbn gcore gnd rppd w=1u l=14u b=0 ; 3.7 kohm follower pull-down, about 0.27 mA
XCN vcc fol_b cap_cmim w=14u l=14u ; 290 fF replica loop pole
XP5 vgp_n rail vcc vcc sg13_hv_pmos w=21u l=1u ng=5 as=4.284p ad=4.284p ps=27.24u pd=27.24u ; 105 uA into the vgp mirror
XMV1 vgp_n vgp_n gcore gnd sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u ; vgp mirror diode
XMV2 vgp vgp_n gcore gnd sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u ; sinks the vgp replica current
XPGA vgp vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vgp replica, 20 uA unit
XPGB vgp vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vgp replica, 20 uA unit
XPGC vgp vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vgp replica, 20 uA unit
XPGD vgp vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vgp replica, 20 uA unit
XPGE vgp vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vgp replica, 20 uA unit
XP6 det_lo rail vcc vcc sg13_hv_pmos w=16u l=1u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u ; 80 uA, low edge of the window
XQK1 det_lo vbn det_lo_e gnd npn13G2 Nx=1 ; unit sink sensing vbn
XRK1 det_lo_e gdet gnd rppd w=1u l=7.5u b=0 ; 2 kohm, same as the unit sink
XMK1 det_lo det_lo gcore gnd sg13_hv_nmos w=6u l=1u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u ; clamp diode, mirrored into the window
XP7 det_hi rail vcc vcc sg13_hv_pmos w=24u l=1u ng=6 as=5.44p ad=4.08p ps=34.72u pd=26.04u ; 120 uA, high edge of the window
XQK2 det_hi vbn det_hi_e gnd npn13G2 Nx=1 ; unit sink sensing vbn
XRK2 det_hi_e gdet gnd rppd w=1u l=7.5u b=0 ; 2 kohm, same as the unit sink
XMK2 det_hi det_hi gcore gnd sg13_hv_nmos w=6u l=1u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u ; clamp diode, mirrored into the window
XP8 win rail vcc vcc sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; 40 uA window pull-up
XMO1 win det_lo gcore gnd sg13_hv_nmos w=24u l=1u ng=6 as=5.44p ad=4.08p ps=34.72u pd=26.04u ; four times the clamp current
XP9 win_hi rail vcc vcc sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA
XMO2 win_hi det_hi gcore gnd sg13_hv_nmos w=24u l=1u ng=6 as=5.44p ad=4.08p ps=34.72u pd=26.04u ; four times the clamp current
XMO3 win win_hi gcore gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; high-edge veto
XMOD win on_h gnd gnd sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak default low while the rail is off
XMG16N1 win_d1 win win_n gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; near-minimum logic gate, ns timing only
XMG16N2 win_n on_h gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; near-minimum logic gate, ns timing only
XMG16P1 win_d1 win vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; near-minimum logic gate, ns timing only
XMG16P2 win_d1 on_h vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; near-minimum logic gate, ns timing only
XROD win_d1 win_d2 gnd rppd w=0.5u l=10u b=0 ; 5.3 kohm, window must hold before ok is set
XCOD win_d2 gnd cap_cmim w=6u l=6u ; 54 fF
XMRN1 ready win_d2 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ready once the window holds and the start-up has let go
XMRN2 ready start gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ready once the window holds and the start-up has let go
XMRP1 ready win_d2 rdy_p vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; near-minimum logic gate, ns timing only
XMRP2 rdy_p start vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small, keeps the start node light
XMG13N kick_d1 on_h gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; near-minimum logic gate, ns timing only
XMG13P kick_d1 on_h vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; near-minimum logic gate, ns timing only
XRKD kick_d1 kick_d2 gnd rppd w=0.5u l=20u b=0 ; 10.4 kohm, sets the kick length
XCKD vcc kick_d2 cap_cmim w=6u l=6u ; 54 fF, to vcc so that the kick also fires at power-up
XMG14N kick_d3 kick_d2 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; near-minimum logic gate, ns timing only
XMG14P kick_d3 kick_d2 vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; near-minimum logic gate, ns timing only
XMG15N1 kick pd_h gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; near-minimum logic gate, ns timing only
XMG15N2 kick kick_d3 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; near-minimum logic gate, ns timing only
XMG15P1 kick pd_h kick_p vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; near-minimum logic gate, ns timing only
XMG15P2 kick_p kick_d3 vcc vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; near-minimum logic gate, ns timing only
.ends
