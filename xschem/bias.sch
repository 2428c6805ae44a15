v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {bias: bandgap core, replica and follower onto vbn, vgp mirror, vbn window detector, start-up and kick} -4400 -1500 0 0 0.5 0.5 {}
T {vbg over r3 sets the unit current, the replica and follower copy it onto vbn
in power-down every node is pulled to vcc and the footers are open} -4400 -1420 0 0 0.25 0.25 {}
T {footers} -4300 -100 0 0 0.3 0.3 {}
T {MF: core footer, about 5 mV at 1 mA
RF: 6.3 kohm, footer turns on after the kick
lowers the rails
MFD: 2 um, footer off on entry; MU4 is slower, so the
footer lets go before mir is lifted
MU1: pulls the core ground up in power-down} -4300 480 0 0 0.2 0.2 {}
T {bandgap core and error stage} -3700 -1200 0 0 0.3 0.3 {}
T {Q1: unit emitter of the delta-vbe pair
Q2A to Q2H: one of eight unit emitters, ln 8 gives 54 mV
R1: 1.08 kohm, 54 mV at 50 uA
R2: 2.5 kohm, sets the ptat share for a flat vbg
R3A, R3B: 10.6 kohm, vbg over r3 is the flat current;
40.7 um in all, as the split adds two heads
P1: 50 uA mirror output, low overdrive
P2: 50 uA mirror diode
P3: 100 uA into the bandgap node
RB1: 580 ohm, loop injection point
QC1: clamps the error node at wake, from the r3 tap
0.25 V under vbg, so xq1 stays under 1.5 V at -20 C
QC2: clamps the mirror rail at wake} -3700 0 0 0 0.2 0.2 {}
T {QN: error stage, 100 uA into the rail diode
RN: 5 kohm, lifts the error node for headroom on xq1
PD: rail diode, 100 uA
CCA: 265 fF of the 380 fF dominant pole
CCB: 115 fF to ground, so the supply ramp leaves comp
near its power-down level, not at vcc
RZ: 2.7 kohm zero for phase margin
PX: sub-microamp bleed keeps the error node off zero
MS: start-up follower onto the error node
MFL: floor follower, stops error-node windup at wake
MPD: 2 to 4 uA off err in power-down, so err waits about a vbe
under vbg for any length of power-down, not where leakage left it
MU4: weak, lifts mir only after the footer has let go on entry
MU5: power-down pull-up} -2400 0 0 0 0.2 0.2 {}
T {start-up, floor and kick} -1350 -1200 0 0 0.3 0.3 {}
T {PS: copy of the pair current for the start-up sense
MSQ: half-scale reference for the start-up sense
MSN: start-up release, needs the pair current;
strong for a fast let-go
MSN2: start-up release, needs the rail current;
strong for a fast let-go
MSP: weak start-up pull-up
MU9: power-down pull-up} -1350 0 0 0 0.2 0.2 {}
T {PF: floor reference current, off in power-down
MF1: matches the floor follower
QF: vbe of the floor
RFL: 25 kohm, floor sits about 0.2 V under the error node} -820 -200 0 0 0.2 0.2 {}
T {RK3: 6.5 kohm, kick pulls the rail near its final level
RK4: 13 kohm, kick for the mirror rail
RK5: 10 kohm, kick drains the compensation cap
from its power-down level
MK3, MK4, MK5: kick switch} -520 0 0 0 0.2 0.2 {}
T {replica of the unit sink, beta-helper follower onto vbn, vgp mirror} 200 -1200 0 0 0.3 0.3 {}
T {P4: 100 uA into the replica
QRD: diode drop keeps the replica vce near one vbe,
also with the replica nearly off
QR: replica of the unit sink
RB2: 580 ohm, loop injection point
RR: 2 kohm, same as the unit sink
MFR: replica ground, 2 mV at 0.4 mA
QC5: clamps the replica collector
CN: 290 fF replica loop pole
MS3: start-up follower onto the follower base
MU2, MU6, MU7: power-down pull-up} 150 0 0 0 0.2 0.2 {}
T {QE: beta-helper follower driving vbn
QD: drops one vbe so the follower vce stays under 1.5 V
MVD: bleed keeps the drop diode on
QC6, QC7: limits follower vce when vbn dips
RE: 3.7 kohm follower pull-down, about 0.27 mA} 800 -150 0 0 0.2 0.2 {}
T {P5: 105 uA into the vgp mirror
MV1: vgp mirror diode
MV2: sinks the vgp replica current
PGA to PGE: vgp replica, 20 uA unit
MU8: power-down pull-up} 1360 -150 0 0 0.2 0.2 {}
T {window detector: vbn between the 80 uA and 120 uA edges} 2440 -1200 0 0 0.3 0.3 {}
T {P6: 80 uA, low edge of the window
P7: 120 uA, high edge of the window
QK1, QK2: unit sink sensing vbn
RK1, RK2: 2 kohm, same as the unit sink
MK1, MK2: clamp diode, mirrored into the window
QC3: clamps the low detector collector
QC4: clamps the high detector collector
MFK: detector ground, 2 mV at 0.3 mA} 2440 0 0 0 0.2 0.2 {}
T {P8: 40 uA window pull-up
P9: 20 uA
MO1, MO2: four times the clamp current
MO3: high-edge veto
MOD: weak default low while the rail is off
MU10, MU11, MU12: power-down pull-up} 3140 0 0 0 0.2 0.2 {}
T {ready = nor(win held for the delay, start); kick on wake} 4100 -1200 0 0 0.3 0.3 {}
T {MG16N1, MG16N2, MG16P1, MG16P2, MG13N, MG13P, MG14N, MG14P, MG15N1, MG15N2,
MG15P1, MG15P2, MRP1: near-minimum logic gate, ns timing only
ROD: 5.3 kohm, window must hold before ok is set; COD: 54 fF
MRN1, MRN2: ready once the window holds and the start-up has let go
MRP2: small, keeps the start node light
RKD: 10.4 kohm, sets the kick length; CKD: 54 fF, to vcc so that the kick also fires at power-up} 4100 60 0 0 0.2 0.2 {}
C {iopin.sym} -4400 -1000 0 1 {name=p1 lab=vcc}
C {iopin.sym} -4400 400 0 1 {name=p2 lab=gnd}
C {ipin.sym} -4400 -300 0 0 {name=p3 lab=on_h}
C {ipin.sym} -4400 -240 0 0 {name=p4 lab=pd_h}
C {opin.sym} 5000 200 0 0 {name=p5 lab=vbn}
C {opin.sym} 5000 260 0 0 {name=p6 lab=vgp}
C {opin.sym} 5000 320 0 0 {name=p7 lab=ready}
C {opin.sym} 5000 380 0 0 {name=p8 lab=start}
C {sg13g2_pr/sg13_hv_nmos.sym} -3900 320 0 0 {name=MF model=sg13_hv_nmos spiceprefix=X w=200u l=0.45u ng=20 m=1 as=37.4p ad=34p ps=227.5u pd=206.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} -3960 210 0 0 {name=RF model=rppd spiceprefix=X body=gnd w=0.5u l=12u m=1 b=0}
C {sg13g2_pr/sg13_hv_nmos.sym} -4080 320 0 0 {name=MFD model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -180 0 0 {name=MFR model=sg13_hv_nmos spiceprefix=X w=40u l=0.45u ng=4 m=1 as=10.2p ad=6.8p ps=62.04u pd=41.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 -100 0 0 {name=MFK model=sg13_hv_nmos spiceprefix=X w=40u l=0.45u ng=4 m=1 as=10.2p ad=6.8p ps=62.04u pd=41.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/npn13G2.sym} -2500 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -3500 -400 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -3390 -400 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -3280 -400 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -3170 -400 0 0 {name=Q2D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -3060 -400 0 0 {name=Q2E model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -2950 -400 0 0 {name=Q2F model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -2840 -400 0 0 {name=Q2G model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -2730 -400 0 0 {name=Q2H model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -3100 -250 0 0 {name=R1 model=rppd spiceprefix=X body=gnd w=1u l=3.92u m=1 b=0}
C {sg13g2_pr/rppd.sym} -2480 -100 0 0 {name=R2 model=rppd spiceprefix=X body=gnd w=1u l=9.4u m=1 b=0}
C {sg13g2_pr/sg13_hv_pmos.sym} -2500 -880 0 0 {name=P1 model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=2 m=1 as=3.4p ad=1.7p ps=21.36u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -2800 -880 0 1 {name=P2 model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=2 m=1 as=3.4p ad=1.7p ps=21.36u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/npn13G2.sym} -1720 -400 0 0 {name=QN model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -1700 -300 0 0 {name=RN model=rppd spiceprefix=X body=gnd w=1u l=19.2u m=1 b=0}
C {sg13g2_pr/sg13_hv_pmos.sym} -1720 -880 0 0 {name=PD model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=5 m=1 as=4.08p ad=4.08p ps=26.04u pd=26.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -3720 -880 0 0 {name=P3 model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=5 m=1 as=4.08p ad=4.08p ps=26.04u pd=26.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} -3860 -790 0 0 {name=RB1 model=rppd spiceprefix=X body=gnd w=1u l=2u m=1 b=0}
C {sg13g2_pr/rppd.sym} -3700 -300 0 0 {name=R3A model=rppd spiceprefix=X body=gnd w=1u l=10u m=1 b=0}
C {sg13g2_pr/rppd.sym} -3700 -80 0 0 {name=R3B model=rppd spiceprefix=X body=gnd w=1u l=30.7u m=1 b=0}
C {sg13g2_pr/cap_cmim.sym} -1880 -760 0 0 {name=CCA model=cap_cmim spiceprefix=X w=13.3u l=13.3u m=1}
C {sg13g2_pr/cap_cmim.sym} -1820 -700 0 0 {name=CCB model=cap_cmim spiceprefix=X w=8.7u l=8.7u m=1}
C {sg13g2_pr/rppd.sym} -1880 -670 0 0 {name=RZ model=rppd spiceprefix=X body=gnd w=0.5u l=5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} -2620 -560 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} -3600 -560 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2500 -500 0 1 {name=QC3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3200 -500 0 1 {name=QC4 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 420 -480 0 0 {name=QC5 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/sg13_hv_pmos.sym} -1120 -880 0 0 {name=MSP model=sg13_hv_pmos spiceprefix=X w=0.3u l=1.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -2300 -880 0 0 {name=PX model=sg13_hv_pmos spiceprefix=X w=0.3u l=20u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -2300 -520 0 0 {name=MPD model=sg13_hv_nmos spiceprefix=X w=0.3u l=20u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -1320 -880 0 0 {name=PS model=sg13_hv_pmos spiceprefix=X w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -1320 -300 0 0 {name=MSQ model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -1120 -500 0 0 {name=MSN model=sg13_hv_nmos spiceprefix=X w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -1120 -300 0 0 {name=MSN2 model=sg13_hv_nmos spiceprefix=X w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -2160 -720 0 0 {name=MS model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -780 0 0 {name=MS3 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} -480 -560 0 0 {name=RK3 model=rppd spiceprefix=X body=gnd w=1u l=25u m=1 b=0}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -420 0 0 {name=MK3 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} -310 -560 0 0 {name=RK4 model=rppd spiceprefix=X body=gnd w=1u l=50u m=1 b=0}
C {sg13g2_pr/sg13_hv_nmos.sym} -330 -420 0 0 {name=MK4 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} -140 -560 0 0 {name=RK5 model=rppd spiceprefix=X body=gnd w=0.5u l=19u m=1 b=0}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -420 0 0 {name=MK5 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -720 -880 0 0 {name=PF model=sg13_hv_pmos spiceprefix=X w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 -700 0 0 {name=MF1 model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/npn13G2.sym} -720 -560 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -700 -430 0 0 {name=RFL model=rppd spiceprefix=X body=gnd w=0.5u l=48u m=1 b=0}
C {sg13g2_pr/sg13_hv_nmos.sym} -2020 -720 0 0 {name=MFL model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -3900 150 0 0 {name=MU1 model=sg13_hv_pmos spiceprefix=X w=16u l=0.45u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -280 0 0 {name=MU2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 -260 0 0 {name=MU12 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -3000 -880 0 0 {name=MU4 model=sg13_hv_pmos spiceprefix=X w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -1580 -880 0 0 {name=MU5 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -880 0 0 {name=MU6 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -380 0 0 {name=MU7 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -880 0 0 {name=MU8 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -980 -880 0 0 {name=MU9 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 -880 0 0 {name=MU10 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3440 -880 0 0 {name=MU11 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -880 0 0 {name=P4 model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=5 m=1 as=4.08p ad=4.08p ps=26.04u pd=26.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/npn13G2.sym} 280 -600 0 0 {name=QRD model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 280 -400 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 200 -400 3 0 {name=RB2 model=rppd spiceprefix=X body=gnd w=1u l=2u m=1 b=0}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=RR model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} 820 -560 0 0 {name=QE model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 820 -760 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -620 0 0 {name=MVD model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/npn13G2.sym} 1100 -560 0 0 {name=QC6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1100 -440 0 0 {name=QC7 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 840 -240 0 0 {name=RE model=rppd spiceprefix=X body=gnd w=1u l=14u m=1 b=0}
C {sg13g2_pr/cap_cmim.sym} 560 -820 0 0 {name=CN model=cap_cmim spiceprefix=X w=14u l=14u m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -880 0 0 {name=P5 model=sg13_hv_pmos spiceprefix=X w=21u l=1u ng=5 m=1 as=4.284p ad=4.284p ps=27.24u pd=27.24u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -300 0 1 {name=MV1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=2 m=1 as=3.4p ad=1.7p ps=21.36u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -300 0 0 {name=MV2 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=2 m=1 as=3.4p ad=1.7p ps=21.36u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -880 0 0 {name=PGA model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -880 0 0 {name=PGB model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -880 0 0 {name=PGC model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -880 0 0 {name=PGD model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -880 0 0 {name=PGE model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -880 0 0 {name=P6 model=sg13_hv_pmos spiceprefix=X w=16u l=1u ng=4 m=1 as=4.08p ad=2.72p ps=26.04u pd=17.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/npn13G2.sym} 2580 -400 0 0 {name=QK1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2600 -300 0 0 {name=RK1 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 -560 0 1 {name=MK1 model=sg13_hv_nmos spiceprefix=X w=6u l=1u ng=2 m=1 as=2.04p ad=1.02p ps=13.36u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 -880 0 0 {name=P7 model=sg13_hv_pmos spiceprefix=X w=24u l=1u ng=6 m=1 as=5.44p ad=4.08p ps=34.72u pd=26.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/npn13G2.sym} 3280 -400 0 0 {name=QK2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 3300 -300 0 0 {name=RK2 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/sg13_hv_nmos.sym} 3440 -560 0 1 {name=MK2 model=sg13_hv_nmos spiceprefix=X w=6u l=1u ng=2 m=1 as=2.04p ad=1.02p ps=13.36u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -880 0 0 {name=P8 model=sg13_hv_pmos spiceprefix=X w=8u l=1u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -560 0 0 {name=MO1 model=sg13_hv_nmos spiceprefix=X w=24u l=1u ng=6 m=1 as=5.44p ad=4.08p ps=34.72u pd=26.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -880 0 0 {name=P9 model=sg13_hv_pmos spiceprefix=X w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -560 0 0 {name=MO2 model=sg13_hv_nmos spiceprefix=X w=24u l=1u ng=6 m=1 as=5.44p ad=4.08p ps=34.72u pd=26.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 -700 0 0 {name=MO3 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 -700 0 0 {name=MOD model=sg13_hv_nmos spiceprefix=X w=0.3u l=20u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 4180 -760 0 0 {name=MG16N1 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 4180 -670 0 0 {name=MG16N2 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 -930 0 0 {name=MG16P1 model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 -930 0 0 {name=MG16P2 model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 4440 -810 3 0 {name=ROD model=rppd spiceprefix=X body=gnd w=0.5u l=10u m=1 b=0}
C {sg13g2_pr/cap_cmim.sym} 4520 -750 0 0 {name=COD model=cap_cmim spiceprefix=X w=6u l=6u m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4840 -690 0 0 {name=MRN1 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 -690 0 0 {name=MRN2 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -840 0 0 {name=MRP1 model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -930 0 0 {name=MRP2 model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 4140 -90 0 0 {name=MG13N model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4140 -330 0 0 {name=MG13P model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 4260 -210 3 0 {name=RKD model=rppd spiceprefix=X body=gnd w=0.5u l=20u m=1 b=0}
C {sg13g2_pr/cap_cmim.sym} 4340 -270 0 0 {name=CKD model=cap_cmim spiceprefix=X w=6u l=6u m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4440 -90 0 0 {name=MG14N model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4440 -330 0 0 {name=MG14P model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 4780 -90 0 0 {name=MG15N1 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 4640 -90 0 0 {name=MG15N2 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4640 -240 0 0 {name=MG15P1 model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4640 -330 0 0 {name=MG15P2 model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -4400 -300 -4320 -300 {}
N -4400 -240 -4320 -240 {}
N 4920 200 5000 200 {}
N 4920 260 5000 260 {}
N 4920 320 5000 320 {}
N 4920 380 5000 380 {}
N -4400 -1000 4900 -1000 {}
N -4400 400 -3700 400 {}
N -3880 350 -3880 400 {}
N -3960 240 -3960 320 {}
N -3960 320 -3920 320 {}
N -4060 350 -4060 400 {}
N -4060 290 -4060 270 {}
N -4060 270 -3960 270 {}
N -3880 290 -3880 250 {}
N -3880 250 -3800 250 {}
N -3880 180 -3880 250 {}
N -3700 -910 -3700 -1000 {}
N -3860 -760 -3860 -740 {}
N -3700 -850 -3700 -450 {}
N -3700 -450 -2540 -450 {}
N -2540 -450 -2540 -400 {}
N -3700 -450 -3700 -330 {}
N -3480 -430 -3480 -480 {}
N -3480 -370 -3480 -320 {}
N -3520 -400 -3540 -400 {}
N -3540 -400 -3540 -450 {}
N -3370 -430 -3370 -480 {}
N -3370 -370 -3370 -320 {}
N -3410 -400 -3430 -400 {}
N -3430 -400 -3430 -450 {}
N -3260 -430 -3260 -480 {}
N -3260 -370 -3260 -320 {}
N -3300 -400 -3320 -400 {}
N -3320 -400 -3320 -450 {}
N -3150 -430 -3150 -480 {}
N -3150 -370 -3150 -320 {}
N -3190 -400 -3210 -400 {}
N -3210 -400 -3210 -450 {}
N -3040 -430 -3040 -480 {}
N -3040 -370 -3040 -320 {}
N -3080 -400 -3100 -400 {}
N -3100 -400 -3100 -450 {}
N -2930 -430 -2930 -480 {}
N -2930 -370 -2930 -320 {}
N -2970 -400 -2990 -400 {}
N -2990 -400 -2990 -450 {}
N -2820 -430 -2820 -480 {}
N -2820 -370 -2820 -320 {}
N -2860 -400 -2880 -400 {}
N -2880 -400 -2880 -450 {}
N -2710 -430 -2710 -480 {}
N -2710 -370 -2710 -320 {}
N -2750 -400 -2770 -400 {}
N -2770 -400 -2770 -450 {}
N -3480 -480 -2710 -480 {}
N -3480 -320 -2710 -320 {}
N -2520 -400 -2540 -400 {}
N -3100 -320 -3100 -280 {}
N -3100 -220 -3100 -180 {}
N -3100 -180 -2480 -180 {}
N -2480 -180 -2480 -370 {}
N -2480 -180 -2480 -130 {}
N -2820 -910 -2820 -1000 {}
N -2480 -910 -2480 -1000 {}
N -2780 -880 -2520 -880 {}
N -2820 -850 -2820 -820 {}
N -2820 -820 -2760 -820 {}
N -2760 -820 -2760 -880 {}
N -2820 -820 -2820 -480 {}
N -2480 -850 -2480 -430 {}
N -2980 -910 -2980 -1000 {}
N -2980 -850 -2980 -480 {}
N -2600 -530 -2600 -140 {}
N -2600 -140 -3700 -140 {}
N -3700 -270 -3700 -140 {}
N -3700 -140 -3700 -110 {}
N -2640 -560 -2660 -560 {}
N -2660 -560 -2660 -620 {}
N -2660 -620 -2480 -620 {}
N -2600 -590 -2600 -620 {}
N -3580 -530 -3580 -450 {}
N -3620 -560 -3640 -560 {}
N -3640 -560 -3640 -620 {}
N -3640 -620 -3500 -620 {}
N -3500 -620 -3500 -480 {}
N -3500 -480 -3480 -480 {}
N -3580 -590 -3580 -620 {}
N -2480 -600 -1760 -600 {}
N -1760 -600 -1760 -400 {}
N -2280 -910 -2280 -1000 {}
N -2280 -850 -2280 -600 {}
N -2280 -600 -2280 -550 {}
N -2140 -750 -2140 -1000 {}
N -2140 -690 -2140 -600 {}
N -2000 -750 -2000 -1000 {}
N -2000 -690 -2000 -600 {}
N -1880 -790 -1880 -1000 {}
N -1880 -730 -1880 -700 {}
N -1880 -640 -1880 -600 {}
N -1880 -730 -1820 -730 {}
N -1740 -400 -1760 -400 {}
N -1700 -370 -1700 -330 {}
N -1700 -910 -1700 -1000 {}
N -1700 -850 -1700 -430 {}
N -1700 -820 -1760 -820 {}
N -1760 -820 -1760 -880 {}
N -1760 -880 -1740 -880 {}
N -1560 -910 -1560 -1000 {}
N -1560 -850 -1560 -780 {}
N -1560 -780 -1700 -780 {}
N -1300 -910 -1300 -1000 {}
N -1300 -850 -1300 -330 {}
N -1100 -910 -1100 -1000 {}
N -1100 -850 -1100 -530 {}
N -1300 -500 -1140 -500 {}
N -1100 -470 -1100 -330 {}
N -960 -910 -960 -1000 {}
N -960 -850 -960 -700 {}
N -960 -700 -1100 -700 {}
N -700 -910 -700 -1000 {}
N -700 -850 -700 -730 {}
N -700 -780 -760 -780 {}
N -760 -780 -760 -700 {}
N -760 -700 -740 -700 {}
N -700 -670 -700 -590 {}
N -700 -630 -760 -630 {}
N -760 -630 -760 -560 {}
N -760 -560 -740 -560 {}
N -700 -530 -700 -460 {}
N -480 -530 -480 -450 {}
N -310 -530 -310 -450 {}
N -140 -530 -140 -450 {}
N 300 -910 300 -1000 {}
N 300 -850 300 -630 {}
N 260 -600 240 -600 {}
N 240 -600 240 -700 {}
N 240 -700 300 -700 {}
N 300 -570 300 -430 {}
N 230 -400 260 -400 {}
N 300 -370 300 -330 {}
N 300 -270 300 -210 {}
N 440 -250 440 -240 {}
N 440 -240 300 -240 {}
N 400 -480 380 -480 {}
N 380 -480 380 -500 {}
N 380 -500 300 -500 {}
N 440 -510 440 -530 {}
N 440 -530 380 -530 {}
N 380 -530 380 -500 {}
N 440 -910 440 -1000 {}
N 440 -850 440 -760 {}
N 440 -760 300 -760 {}
N 560 -790 560 -740 {}
N 560 -740 300 -740 {}
N 680 -810 680 -1000 {}
N 680 -750 680 -720 {}
N 680 -720 300 -720 {}
N 680 -720 780 -720 {}
N 780 -720 780 -560 {}
N 780 -560 800 -560 {}
N 840 -790 840 -1000 {}
N 800 -760 800 -820 {}
N 800 -820 840 -820 {}
N 840 -730 840 -590 {}
N 840 -530 840 -270 {}
N 980 -650 980 -660 {}
N 980 -660 840 -660 {}
N 1080 -560 1060 -560 {}
N 1060 -560 1060 -600 {}
N 1060 -600 1120 -600 {}
N 1120 -590 1120 -680 {}
N 1120 -680 840 -680 {}
N 1120 -530 1120 -470 {}
N 1080 -440 1060 -440 {}
N 1060 -440 1060 -480 {}
N 1060 -480 1120 -480 {}
N 1120 -410 1120 -300 {}
N 1120 -300 840 -300 {}
N 640 -350 640 -320 {}
N 640 -320 840 -320 {}
N 1380 -910 1380 -1000 {}
N 1380 -850 1380 -330 {}
N 1420 -300 1580 -300 {}
N 1380 -360 1440 -360 {}
N 1440 -360 1440 -300 {}
N 1720 -910 1720 -1000 {}
N 1720 -850 1720 -800 {}
N 1680 -880 1660 -880 {}
N 1660 -880 1660 -820 {}
N 1840 -910 1840 -1000 {}
N 1840 -850 1840 -800 {}
N 1800 -880 1780 -880 {}
N 1780 -880 1780 -820 {}
N 1960 -910 1960 -1000 {}
N 1960 -850 1960 -800 {}
N 1920 -880 1900 -880 {}
N 1900 -880 1900 -820 {}
N 2080 -910 2080 -1000 {}
N 2080 -850 2080 -800 {}
N 2040 -880 2020 -880 {}
N 2020 -880 2020 -820 {}
N 2200 -910 2200 -1000 {}
N 2200 -850 2200 -800 {}
N 2160 -880 2140 -880 {}
N 2140 -880 2140 -820 {}
N 1660 -820 2140 -820 {}
N 1720 -800 2200 -800 {}
N 2140 -820 2140 -780 {}
N 2140 -780 2200 -780 {}
N 2200 -780 2200 -800 {}
N 1620 -800 1720 -800 {}
N 1620 -800 1620 -330 {}
N 1540 -910 1540 -1000 {}
N 1540 -850 1540 -800 {}
N 1540 -800 1620 -800 {}
N 2600 -910 2600 -1000 {}
N 2600 -850 2600 -430 {}
N 2600 -370 2600 -330 {}
N 2760 -560 2880 -560 {}
N 2720 -590 2720 -620 {}
N 2720 -620 2780 -620 {}
N 2780 -620 2780 -560 {}
N 2720 -620 2600 -620 {}
N 2920 -910 2920 -1000 {}
N 2920 -850 2920 -590 {}
N 2520 -500 2600 -500 {}
N 2480 -530 2480 -560 {}
N 2480 -560 2540 -560 {}
N 2540 -560 2540 -500 {}
N 2760 -910 2760 -1000 {}
N 2760 -850 2760 -780 {}
N 2760 -780 2600 -780 {}
N 3300 -910 3300 -1000 {}
N 3300 -850 3300 -430 {}
N 3300 -370 3300 -330 {}
N 3460 -560 3580 -560 {}
N 3420 -590 3420 -620 {}
N 3420 -620 3480 -620 {}
N 3480 -620 3480 -560 {}
N 3420 -620 3300 -620 {}
N 3620 -910 3620 -1000 {}
N 3620 -850 3620 -590 {}
N 3220 -500 3300 -500 {}
N 3180 -530 3180 -560 {}
N 3180 -560 3240 -560 {}
N 3240 -560 3240 -500 {}
N 3460 -910 3460 -1000 {}
N 3460 -850 3460 -780 {}
N 3460 -780 3300 -780 {}
N 2600 -270 2600 -200 {}
N 2600 -200 2860 -200 {}
N 2800 -200 2800 -130 {}
N 2860 -230 2860 -200 {}
N 2920 -760 3180 -760 {}
N 3180 -760 3180 -730 {}
N 3060 -730 3060 -760 {}
N 4000 -600 4900 -600 {}
N 4200 -960 4200 -1000 {}
N 4340 -960 4340 -1000 {}
N 4200 -640 4200 -600 {}
N 4200 -900 4200 -790 {}
N 4200 -850 4340 -850 {}
N 4340 -850 4340 -900 {}
N 4340 -850 4340 -810 {}
N 4200 -730 4200 -700 {}
N 4160 -930 4140 -930 {}
N 4140 -930 4140 -760 {}
N 4140 -760 4160 -760 {}
N 4340 -810 4410 -810 {}
N 4470 -810 4520 -810 {}
N 4520 -810 4520 -780 {}
N 4520 -720 4520 -600 {}
N 4720 -960 4720 -1000 {}
N 4720 -660 4720 -600 {}
N 4860 -660 4860 -600 {}
N 4720 -900 4720 -870 {}
N 4720 -810 4720 -720 {}
N 4720 -770 4860 -770 {}
N 4860 -770 4860 -720 {}
N 4680 -930 4660 -930 {}
N 4660 -930 4660 -690 {}
N 4660 -690 4680 -690 {}
N 4860 -770 4920 -770 {}
N 4000 -400 4900 -400 {}
N 4000 0 4900 0 {}
N 4160 -360 4160 -400 {}
N 4160 -60 4160 0 {}
N 4160 -300 4160 -120 {}
N 4120 -330 4100 -330 {}
N 4100 -330 4100 -90 {}
N 4100 -90 4120 -90 {}
N 4160 -210 4230 -210 {}
N 4340 -300 4340 -400 {}
N 4290 -210 4340 -210 {}
N 4340 -210 4340 -240 {}
N 4460 -360 4460 -400 {}
N 4460 -60 4460 0 {}
N 4460 -300 4460 -120 {}
N 4420 -330 4400 -330 {}
N 4400 -330 4400 -90 {}
N 4400 -90 4420 -90 {}
N 4340 -210 4400 -210 {}
N 4660 -360 4660 -400 {}
N 4660 -60 4660 0 {}
N 4800 -60 4800 0 {}
N 4660 -300 4660 -270 {}
N 4660 -210 4660 -120 {}
N 4660 -170 4800 -170 {}
N 4800 -170 4800 -120 {}
N 4620 -330 4600 -330 {}
N 4600 -330 4600 -90 {}
N 4600 -90 4620 -90 {}
N 4460 -170 4600 -170 {}
N 4800 -170 4880 -170 {}
C {lab_pin.sym} -4320 -300 0 1 {name=l1 lab=on_h}
C {lab_pin.sym} -4320 -240 0 1 {name=l2 lab=pd_h}
C {lab_pin.sym} 4920 200 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} 4920 260 0 0 {name=l4 lab=vgp}
C {lab_pin.sym} 4920 320 0 0 {name=l5 lab=ready}
C {lab_pin.sym} 4920 380 0 0 {name=l6 lab=start}
C {lab_pin.sym} -3960 180 0 0 {name=l7 lab=on_h}
C {lab_pin.sym} -4100 320 0 0 {name=l8 lab=pd_h}
C {lab_wire.sym} -3940 320 0 1 {name=l9 lab=foot_g}
C {lab_pin.sym} -3800 250 0 1 {name=l10 lab=gcore}
C {lab_pin.sym} -3880 120 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} -3920 150 0 0 {name=l12 lab=on_h}
C {lab_pin.sym} -3740 -880 0 0 {name=l13 lab=rail_p3}
C {lab_pin.sym} -3860 -820 0 0 {name=l14 lab=rail}
C {lab_pin.sym} -3860 -740 0 1 {name=l15 lab=rail_p3}
C {lab_wire.sym} -3700 -700 0 1 {name=l16 lab=vbg}
C {lab_pin.sym} -3700 -50 0 1 {name=l17 lab=gcore}
C {lab_wire.sym} -3200 -140 0 1 {name=l17a lab=vbg_tap}
C {lab_wire.sym} -3100 -480 0 1 {name=l18 lab=mir}
C {lab_wire.sym} -3000 -320 0 1 {name=l19 lab=ep8}
C {lab_wire.sym} -2800 -180 0 1 {name=l20 lab=ep}
C {lab_pin.sym} -2480 -70 0 1 {name=l21 lab=gcore}
C {lab_wire.sym} -2480 -760 0 1 {name=l22 lab=err}
C {lab_pin.sym} -3020 -880 0 0 {name=l23 lab=on_h}
C {lab_pin.sym} -2320 -880 0 0 {name=l24 lab=pd_h}
C {lab_pin.sym} -2180 -720 0 0 {name=l25 lab=start}
C {lab_pin.sym} -2040 -720 0 0 {name=l26 lab=floor_g}
C {lab_pin.sym} -1820 -670 0 1 {name=l27 lab=gnd}
C {lab_wire.sym} -1850 -730 0 1 {name=l28 lab=comp}
C {lab_pin.sym} -1700 -270 0 1 {name=l29 lab=gcore}
C {lab_wire.sym} -1700 -350 0 1 {name=l30 lab=drv_e}
C {lab_wire.sym} -1700 -700 0 1 {name=l31 lab=rail}
C {lab_pin.sym} -1600 -880 0 0 {name=l32 lab=on_h}
C {lab_pin.sym} -1340 -880 0 0 {name=l33 lab=mir}
C {lab_pin.sym} -1340 -300 0 0 {name=l34 lab=vgp_n}
C {lab_pin.sym} -1300 -270 0 1 {name=l35 lab=gcore}
C {lab_wire.sym} -1300 -700 0 1 {name=l36 lab=start_q}
C {lab_pin.sym} -1140 -880 0 0 {name=l37 lab=pd_h}
C {lab_pin.sym} -1140 -300 0 0 {name=l38 lab=vgp_n}
C {lab_pin.sym} -1100 -270 0 1 {name=l39 lab=gcore}
C {lab_wire.sym} -1100 -400 0 1 {name=l40 lab=start_x}
C {lab_wire.sym} -1100 -600 0 1 {name=l41 lab=start}
C {lab_pin.sym} -1000 -880 0 0 {name=l42 lab=on_h}
C {lab_pin.sym} -740 -880 0 0 {name=l43 lab=pd_h}
C {lab_wire.sym} -700 -820 0 1 {name=l44 lab=floor_g}
C {lab_wire.sym} -700 -610 0 1 {name=l45 lab=floor_b}
C {lab_pin.sym} -700 -400 0 1 {name=l46 lab=gcore}
C {lab_wire.sym} -700 -480 0 1 {name=l47 lab=floor_e}
C {lab_pin.sym} -480 -590 0 0 {name=l48 lab=rail}
C {lab_pin.sym} -520 -420 0 0 {name=l49 lab=kick}
C {lab_pin.sym} -480 -390 0 1 {name=l50 lab=gnd}
C {lab_wire.sym} -480 -500 0 1 {name=l51 lab=kick_r}
C {lab_pin.sym} -310 -590 0 0 {name=l52 lab=mir}
C {lab_pin.sym} -350 -420 0 0 {name=l53 lab=kick}
C {lab_pin.sym} -310 -390 0 1 {name=l54 lab=gnd}
C {lab_wire.sym} -310 -500 0 1 {name=l55 lab=kick_m}
C {lab_pin.sym} -140 -590 0 0 {name=l56 lab=comp}
C {lab_pin.sym} -180 -420 0 0 {name=l57 lab=kick}
C {lab_pin.sym} -140 -390 0 1 {name=l58 lab=gnd}
C {lab_wire.sym} -140 -500 0 1 {name=l59 lab=kick_c}
C {lab_pin.sym} 260 -880 0 0 {name=l60 lab=rail}
C {lab_wire.sym} 300 -800 0 1 {name=l61 lab=fol_b}
C {lab_wire.sym} 300 -540 0 0 {name=l62 lab=rep_c}
C {lab_pin.sym} 170 -400 0 0 {name=l63 lab=vbn}
C {lab_wire.sym} 245 -400 0 1 {name=l64 lab=rep_b}
C {lab_wire.sym} 300 -350 0 1 {name=l65 lab=rep_e}
C {lab_pin.sym} 260 -180 0 0 {name=l66 lab=on_h}
C {lab_pin.sym} 300 -150 0 1 {name=l67 lab=gnd}
C {lab_wire.sym} 300 -260 0 0 {name=l68 lab=grep}
C {lab_pin.sym} 440 -310 0 1 {name=l69 lab=vcc}
C {lab_pin.sym} 400 -280 0 0 {name=l70 lab=on_h}
C {lab_pin.sym} 440 -450 0 1 {name=l71 lab=vbn}
C {lab_pin.sym} 400 -880 0 0 {name=l72 lab=on_h}
C {lab_pin.sym} 560 -850 0 1 {name=l73 lab=vcc}
C {lab_pin.sym} 640 -780 0 0 {name=l74 lab=start}
C {lab_wire.sym} 840 -700 0 1 {name=l75 lab=fol_c}
C {lab_pin.sym} 840 -210 0 1 {name=l76 lab=gcore}
C {lab_wire.sym} 840 -450 0 0 {name=l77 lab=vbn}
C {lab_pin.sym} 940 -620 0 0 {name=l78 lab=vgp_n}
C {lab_pin.sym} 980 -590 0 1 {name=l79 lab=gcore}
C {lab_wire.sym} 1120 -505 0 1 {name=l80 lab=fol_m}
C {lab_pin.sym} 640 -410 0 1 {name=l81 lab=vcc}
C {lab_pin.sym} 600 -380 0 0 {name=l82 lab=on_h}
C {lab_pin.sym} 1340 -880 0 0 {name=l83 lab=rail}
C {lab_pin.sym} 1380 -270 0 0 {name=l84 lab=gcore}
C {lab_pin.sym} 1620 -270 0 1 {name=l85 lab=gcore}
C {lab_wire.sym} 1380 -600 0 1 {name=l86 lab=vgp_n}
C {lab_wire.sym} 1620 -600 0 1 {name=l87 lab=vgp}
C {lab_pin.sym} 1500 -880 0 0 {name=l88 lab=on_h}
C {lab_pin.sym} 2560 -880 0 0 {name=l89 lab=rail}
C {lab_pin.sym} 2560 -400 0 0 {name=l90 lab=vbn}
C {lab_wire.sym} 2600 -350 0 1 {name=l91 lab=det_lo_e}
C {lab_pin.sym} 2720 -530 0 0 {name=l92 lab=gcore}
C {lab_pin.sym} 2920 -530 0 1 {name=l93 lab=gcore}
C {lab_pin.sym} 2880 -880 0 0 {name=l94 lab=rail}
C {lab_wire.sym} 2920 -800 0 1 {name=l95 lab=win}
C {lab_pin.sym} 2480 -470 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} 2720 -880 0 0 {name=l97 lab=on_h}
C {lab_wire.sym} 2600 -700 0 1 {name=l98 lab=det_lo}
C {lab_pin.sym} 3260 -880 0 0 {name=l99 lab=rail}
C {lab_pin.sym} 3260 -400 0 0 {name=l100 lab=vbn}
C {lab_wire.sym} 3300 -350 0 1 {name=l101 lab=det_hi_e}
C {lab_pin.sym} 3420 -530 0 0 {name=l102 lab=gcore}
C {lab_pin.sym} 3620 -530 0 1 {name=l103 lab=gcore}
C {lab_pin.sym} 3580 -880 0 0 {name=l104 lab=rail}
C {lab_wire.sym} 3620 -800 0 1 {name=l105 lab=win_hi}
C {lab_pin.sym} 3180 -470 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 3420 -880 0 0 {name=l107 lab=on_h}
C {lab_wire.sym} 3300 -700 0 1 {name=l108 lab=det_hi}
C {lab_pin.sym} 3300 -270 0 1 {name=l109 lab=gdet}
C {lab_pin.sym} 2760 -100 0 0 {name=l110 lab=on_h}
C {lab_pin.sym} 2800 -70 0 1 {name=l111 lab=gnd}
C {lab_pin.sym} 2860 -290 0 1 {name=l112 lab=vcc}
C {lab_pin.sym} 2820 -260 0 0 {name=l113 lab=on_h}
C {lab_wire.sym} 2700 -200 0 1 {name=l114 lab=gdet}
C {lab_pin.sym} 3020 -700 0 0 {name=l115 lab=win_hi}
C {lab_pin.sym} 3060 -670 0 1 {name=l116 lab=gcore}
C {lab_pin.sym} 3140 -700 0 0 {name=l117 lab=on_h}
C {lab_pin.sym} 3180 -670 0 1 {name=l118 lab=gnd}
C {lab_pin.sym} 4000 -600 0 0 {name=l119 lab=gnd}
C {lab_wire.sym} 4200 -715 0 1 {name=l120 lab=win_n}
C {lab_pin.sym} 4300 -930 0 0 {name=l121 lab=on_h}
C {lab_pin.sym} 4160 -670 0 0 {name=l122 lab=on_h}
C {lab_wire.sym} 4270 -850 0 0 {name=l123 lab=win_d1}
C {lab_pin.sym} 4200 -930 0 1 {name=l124 lab=vcc}
C {lab_pin.sym} 4340 -930 0 1 {name=l125 lab=vcc}
C {lab_pin.sym} 4200 -760 0 1 {name=l126 lab=gnd}
C {lab_pin.sym} 4200 -670 0 1 {name=l127 lab=gnd}
C {lab_pin.sym} 4140 -850 0 0 {name=l128 lab=win}
C {lab_wire.sym} 4500 -810 0 0 {name=l129 lab=win_d2}
C {lab_wire.sym} 4720 -885 0 1 {name=l130 lab=rdy_p}
C {lab_pin.sym} 4660 -810 0 0 {name=l131 lab=start}
C {lab_pin.sym} 4680 -840 0 0 {name=l132 lab=win_d2}
C {lab_pin.sym} 4820 -690 0 0 {name=l133 lab=win_d2}
C {lab_wire.sym} 4790 -770 0 0 {name=l134 lab=ready}
C {lab_pin.sym} 4720 -930 0 1 {name=l135 lab=vcc}
C {lab_pin.sym} 4720 -840 0 1 {name=l136 lab=vcc}
C {lab_pin.sym} 4720 -690 0 1 {name=l137 lab=gnd}
C {lab_pin.sym} 4860 -690 0 1 {name=l138 lab=gnd}
C {lab_pin.sym} 4920 -770 0 1 {name=l139 lab=ready}
C {lab_pin.sym} 4000 -400 0 0 {name=l140 lab=vcc}
C {lab_pin.sym} 4000 0 0 0 {name=l141 lab=gnd}
C {lab_wire.sym} 4160 -250 0 1 {name=l142 lab=kick_d1}
C {lab_pin.sym} 4160 -330 0 1 {name=l143 lab=vcc}
C {lab_pin.sym} 4160 -90 0 1 {name=l144 lab=gnd}
C {lab_pin.sym} 4100 -210 0 0 {name=l145 lab=on_h}
C {lab_wire.sym} 4320 -210 0 0 {name=l146 lab=kick_d2}
C {lab_wire.sym} 4460 -250 0 1 {name=l147 lab=kick_d3}
C {lab_pin.sym} 4460 -330 0 1 {name=l148 lab=vcc}
C {lab_pin.sym} 4460 -90 0 1 {name=l149 lab=gnd}
C {lab_wire.sym} 4660 -285 0 1 {name=l150 lab=kick_p}
C {lab_pin.sym} 4620 -240 0 0 {name=l151 lab=pd_h}
C {lab_pin.sym} 4760 -90 0 0 {name=l152 lab=pd_h}
C {lab_wire.sym} 4730 -170 0 0 {name=l153 lab=kick}
C {lab_pin.sym} 4660 -330 0 1 {name=l154 lab=vcc}
C {lab_pin.sym} 4660 -240 0 1 {name=l155 lab=vcc}
C {lab_pin.sym} 4660 -90 0 1 {name=l156 lab=gnd}
C {lab_pin.sym} 4800 -90 0 1 {name=l157 lab=gnd}
C {lab_pin.sym} 4880 -170 0 1 {name=l158 lab=kick}
C {lab_pin.sym} -3880 320 0 1 {name=l159 lab=gnd}
C {lab_pin.sym} -4060 320 0 1 {name=l160 lab=gnd}
C {lab_pin.sym} 300 -180 0 1 {name=l161 lab=gnd}
C {lab_pin.sym} 2800 -100 0 1 {name=l162 lab=gnd}
C {lab_pin.sym} -2480 -400 0 1 {name=l163 lab=gnd}
C {lab_pin.sym} -3480 -400 0 1 {name=l164 lab=gnd}
C {lab_pin.sym} -3370 -400 0 1 {name=l165 lab=gnd}
C {lab_pin.sym} -3260 -400 0 1 {name=l166 lab=gnd}
C {lab_pin.sym} -3150 -400 0 1 {name=l167 lab=gnd}
C {lab_pin.sym} -3040 -400 0 1 {name=l168 lab=gnd}
C {lab_pin.sym} -2930 -400 0 1 {name=l169 lab=gnd}
C {lab_pin.sym} -2820 -400 0 1 {name=l170 lab=gnd}
C {lab_pin.sym} -2710 -400 0 1 {name=l171 lab=gnd}
C {lab_pin.sym} -2480 -880 0 1 {name=l172 lab=vcc}
C {lab_pin.sym} -2820 -880 0 0 {name=l173 lab=vcc}
C {lab_pin.sym} -1700 -400 0 1 {name=l174 lab=gnd}
C {lab_pin.sym} -1700 -880 0 1 {name=l175 lab=vcc}
C {lab_pin.sym} -3700 -880 0 1 {name=l176 lab=vcc}
C {lab_pin.sym} -2600 -560 0 1 {name=l177 lab=gnd}
C {lab_pin.sym} -3580 -560 0 1 {name=l178 lab=gnd}
C {lab_pin.sym} 2480 -500 0 0 {name=l179 lab=gnd}
C {lab_pin.sym} 3180 -500 0 0 {name=l180 lab=gnd}
C {lab_pin.sym} 440 -480 0 1 {name=l181 lab=gnd}
C {lab_pin.sym} -1100 -880 0 1 {name=l182 lab=vcc}
C {lab_pin.sym} -2280 -880 0 1 {name=l183 lab=vcc}
C {lab_pin.sym} -1300 -880 0 1 {name=l184 lab=vcc}
C {lab_pin.sym} -1300 -300 0 1 {name=l185 lab=gnd}
C {lab_pin.sym} -1100 -500 0 1 {name=l186 lab=gnd}
C {lab_pin.sym} -1100 -300 0 1 {name=l187 lab=gnd}
C {lab_pin.sym} -2140 -720 0 1 {name=l188 lab=gnd}
C {lab_pin.sym} 680 -780 0 1 {name=l189 lab=gnd}
C {lab_pin.sym} -480 -420 0 1 {name=l190 lab=gnd}
C {lab_pin.sym} -310 -420 0 1 {name=l191 lab=gnd}
C {lab_pin.sym} -140 -420 0 1 {name=l192 lab=gnd}
C {lab_pin.sym} -700 -880 0 1 {name=l193 lab=vcc}
C {lab_pin.sym} -700 -700 0 1 {name=l194 lab=gnd}
C {lab_pin.sym} -700 -560 0 1 {name=l195 lab=gnd}
C {lab_pin.sym} -2000 -720 0 1 {name=l196 lab=gnd}
C {lab_pin.sym} -3880 150 0 1 {name=l197 lab=vcc}
C {lab_pin.sym} 440 -280 0 1 {name=l198 lab=vcc}
C {lab_pin.sym} 2860 -260 0 1 {name=l199 lab=vcc}
C {lab_pin.sym} -2980 -880 0 1 {name=l200 lab=vcc}
C {lab_pin.sym} -1560 -880 0 1 {name=l201 lab=vcc}
C {lab_pin.sym} 440 -880 0 1 {name=l202 lab=vcc}
C {lab_pin.sym} 640 -380 0 1 {name=l203 lab=vcc}
C {lab_pin.sym} 1540 -880 0 1 {name=l204 lab=vcc}
C {lab_pin.sym} -960 -880 0 1 {name=l205 lab=vcc}
C {lab_pin.sym} 2760 -880 0 1 {name=l206 lab=vcc}
C {lab_pin.sym} 3460 -880 0 1 {name=l207 lab=vcc}
C {lab_pin.sym} 300 -880 0 1 {name=l208 lab=vcc}
C {lab_pin.sym} 300 -600 0 1 {name=l209 lab=gnd}
C {lab_pin.sym} 300 -400 0 1 {name=l210 lab=gnd}
C {lab_pin.sym} 840 -560 0 1 {name=l211 lab=gnd}
C {lab_pin.sym} 840 -760 0 1 {name=l212 lab=gnd}
C {lab_pin.sym} 980 -620 0 1 {name=l213 lab=gnd}
C {lab_pin.sym} 1120 -560 0 1 {name=l214 lab=gnd}
C {lab_pin.sym} 1120 -440 0 1 {name=l215 lab=gnd}
C {lab_pin.sym} 1380 -880 0 1 {name=l216 lab=vcc}
C {lab_pin.sym} 1380 -300 0 0 {name=l217 lab=gnd}
C {lab_pin.sym} 1620 -300 0 1 {name=l218 lab=gnd}
C {lab_pin.sym} 1720 -880 0 1 {name=l219 lab=vcc}
C {lab_pin.sym} 1840 -880 0 1 {name=l220 lab=vcc}
C {lab_pin.sym} 1960 -880 0 1 {name=l221 lab=vcc}
C {lab_pin.sym} 2080 -880 0 1 {name=l222 lab=vcc}
C {lab_pin.sym} 2200 -880 0 1 {name=l223 lab=vcc}
C {lab_pin.sym} 2600 -880 0 1 {name=l224 lab=vcc}
C {lab_pin.sym} 2600 -400 0 1 {name=l225 lab=gnd}
C {lab_pin.sym} 2720 -560 0 0 {name=l226 lab=gnd}
C {lab_pin.sym} 3300 -880 0 1 {name=l227 lab=vcc}
C {lab_pin.sym} 3300 -400 0 1 {name=l228 lab=gnd}
C {lab_pin.sym} 3420 -560 0 0 {name=l229 lab=gnd}
C {lab_pin.sym} 2920 -880 0 1 {name=l230 lab=vcc}
C {lab_pin.sym} 2920 -560 0 1 {name=l231 lab=gnd}
C {lab_pin.sym} 3620 -880 0 1 {name=l232 lab=vcc}
C {lab_pin.sym} 3620 -560 0 1 {name=l233 lab=gnd}
C {lab_pin.sym} 3060 -700 0 1 {name=l234 lab=gnd}
C {lab_pin.sym} 3180 -700 0 1 {name=l235 lab=gnd}
C {lab_pin.sym} -2320 -520 0 0 {name=l236 lab=pd_h}
C {lab_pin.sym} -2280 -490 0 1 {name=l237 lab=gnd}
C {lab_pin.sym} -2280 -520 0 1 {name=l238 lab=gnd}
