v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {sequencer: pd level shift from vddl, the order of en and en_div, ana_ok on the vddl side} -1800 -1700 0 0 0.5 0.5 {}
T {release: on_h, then en once the bias is ready, then en_div; entry in reverse} -1800 -1630 0 0 0.25 0.25 {}
T {pd shifted onto vcc; on_x = nand(ls, en_b), so the bias stays on until en has fallen; pd_h and on_h} -1640 -1470 0 0 0.3 0.3 {}
T {MI1N, MI1P: minimum
logic inverter on vddl} -1560 -980 0 0 0.2 0.2 {}
T {MLN1, MLN2: wide, pulls against the weak pair at
1.08 V gate drive; MLP1, MLP2: weak cross-coupled
pair, no static current} -1260 -980 0 0 0.2 0.2 {}
T {MON1, MON2: bias stays on until en has
fallen; MOP1, MOP2: near-minimum logic
gate, ns timing only} -700 -980 0 0 0.2 0.2 {}
T {MPHN, MPHP: drives the start-up
gates and on_h} -330 -980 0 0 0.2 0.2 {}
T {MOHN, MOHP: drives the bias
footers and pull-ups} -30 -980 0 0 0.2 0.2 {}
T {ok latch: ok_h reset by ls or start, ok_l set by ready; en_b = nor(ok_h, en_div), so en stays on until en_div has fallen} -1640 -870 0 0 0.3 0.3 {}
T {MK1N, MK2N: reset side of the ok latch; MK3N: holds the latch
reset until the start-up lets go, also through a slow vcc ramp;
MK1P, MK2P: wide, sets ok_h quickly at wake} -1560 -380 0 0 0.2 0.2 {}
T {ML1N, ML2N: set side of the ok latch;
ML1P, ML2P: near-minimum logic gate,
ns timing only} -960 -380 0 0 0.2 0.2 {}
T {MEBN1, MEBN2: en stays on until en_div
has fallen; MEBP1, MEBP2: near-minimum
logic gate, ns timing only} -540 -380 0 0 0.2 0.2 {}
T {ME1, ME2: taper by four; ME3: drives
about 2 pF of footer gates} -100 -380 0 0 0.2 0.2 {}
T {div_b = nand(en delayed by two gates and an rc, ok_h), tapered to en_div; ana_ok on vddl, low without vcc} -1640 -270 0 0 0.3 0.3 {}
T {MD1, MD3, MDBN1, MDBN2, MDBP1,
MDBP2: near-minimum logic gate,
ns timing only
RDL: 20 kohm, CDL: 120 fF to vcc: en_div rises
3 to 4 ns after en, once the trim dac's current
has mostly come up: sooner, the divider's
references sag as its footer closes; later,
they start high and the output followers peak;
en_div still falls at once, through ok_h} -1460 220 0 0 0.2 0.2 {}
T {MV1, MV2: taper by four;
MV3: drives the divider footer} -640 220 0 0 0.2 0.2 {}
T {MA: pulls the vddl node low once
the divider runs; PA: weak pull-up,
ana_ok low without vcc} -20 220 0 0 0.2 0.2 {}
T {MAN, MAP: minimum
inverter on vddl} 330 220 0 0 0.2 0.2 {}
C {iopin.sym} -1800 -1500 0 1 {name=p1 lab=vcc}
C {iopin.sym} -1800 -1440 0 1 {name=p2 lab=vddl}
C {iopin.sym} -1800 300 0 1 {name=p3 lab=gnd}
C {ipin.sym} -1800 -1210 0 0 {name=p4 lab=pd}
C {ipin.sym} -1800 -660 0 0 {name=p5 lab=ready}
C {ipin.sym} -1800 -600 0 0 {name=p6 lab=start}
C {opin.sym} 1000 -1210 0 0 {name=p7 lab=on_h}
C {opin.sym} 1000 -1150 0 0 {name=p8 lab=pd_h}
C {opin.sym} 1000 -610 0 0 {name=p9 lab=en}
C {opin.sym} 1000 -10 0 0 {name=p10 lab=en_div}
C {opin.sym} 1000 50 0 0 {name=p11 lab=ana_ok}
C {sg13g2_pr/sg13_lv_nmos.sym} -1420 -1090 0 0 {name=MI1N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -1420 -1330 0 0 {name=MI1P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -1140 -1090 0 0 {name=MLN1 model=sg13_hv_nmos spiceprefix=X w=8u l=0.45u ng=4 m=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -1090 0 1 {name=MLN2 model=sg13_hv_nmos spiceprefix=X w=8u l=0.45u ng=4 m=1 as=2.04p ad=1.36p ps=14.04u pd=9.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -1140 -1330 0 0 {name=MLP1 model=sg13_hv_pmos spiceprefix=X w=0.6u l=0.8u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -1330 0 1 {name=MLP2 model=sg13_hv_pmos spiceprefix=X w=0.6u l=0.8u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 -1160 0 0 {name=MON1 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 -1070 0 0 {name=MON2 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 -1330 0 0 {name=MOP1 model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -480 -1330 0 0 {name=MOP2 model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 -1090 0 0 {name=MPHN model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=2 m=1 as=1.36p ad=0.68p ps=9.36u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 -1330 0 0 {name=MPHP model=sg13_hv_pmos spiceprefix=X w=8u l=0.4u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -1090 0 0 {name=MOHN model=sg13_hv_nmos spiceprefix=X w=12u l=0.45u ng=4 m=1 as=3.06p ad=2.04p ps=18.52u pd=12.34u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -1330 0 0 {name=MOHP model=sg13_hv_pmos spiceprefix=X w=24u l=0.4u ng=4 m=1 as=6.12p ad=4.08p ps=37.04u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -1280 -490 0 0 {name=MK1N model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -1140 -490 0 0 {name=MK3N model=sg13_hv_nmos spiceprefix=X w=6u l=0.45u ng=2 m=1 as=2.04p ad=1.02p ps=13.36u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -1420 -490 0 0 {name=MK2N model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -1420 -640 0 0 {name=MK1P model=sg13_hv_pmos spiceprefix=X w=8u l=0.4u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -1420 -730 0 0 {name=MK2P model=sg13_hv_pmos spiceprefix=X w=8u l=0.4u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -780 -490 0 0 {name=ML1N model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -920 -490 0 0 {name=ML2N model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -920 -640 0 0 {name=ML1P model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -920 -730 0 0 {name=ML2P model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -490 0 0 {name=MEBN1 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 -490 0 0 {name=MEBN2 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -440 -640 0 0 {name=MEBP1 model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -440 -730 0 0 {name=MEBP2 model=sg13_hv_pmos spiceprefix=X w=4u l=0.4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -490 0 0 {name=ME1N model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -730 0 0 {name=ME1P model=sg13_hv_pmos spiceprefix=X w=6u l=0.4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -490 0 0 {name=ME2N model=sg13_hv_nmos spiceprefix=X w=8u l=0.45u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -730 0 0 {name=ME2P model=sg13_hv_pmos spiceprefix=X w=24u l=0.4u ng=4 m=1 as=6.12p ad=4.08p ps=37.04u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -490 0 0 {name=ME3N model=sg13_hv_nmos spiceprefix=X w=40u l=0.45u ng=8 m=1 as=9.52p ad=6.8p ps=59.36u pd=41.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -730 0 0 {name=ME3P model=sg13_hv_pmos spiceprefix=X w=120u l=0.4u ng=12 m=1 as=27.2p ad=20.4p ps=163u pd=122.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -1420 110 0 0 {name=MD1N model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -1420 -130 0 0 {name=MD1P model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -1220 110 0 0 {name=MD3N model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -1220 -130 0 0 {name=MD3P model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} -1330 -10 3 0 {name=RDL model=rppd spiceprefix=X body=gnd w=0.5u l=38u m=1 b=0}
C {sg13g2_pr/cap_cmim.sym} -1300 -80 0 0 {name=CDL model=cap_cmim spiceprefix=X w=8.9u l=8.9u m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -960 40 0 0 {name=MDBN1 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -960 130 0 0 {name=MDBN2 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -960 -130 0 0 {name=MDBP1 model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 -130 0 0 {name=MDBP2 model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 110 0 0 {name=MV1N model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 -130 0 0 {name=MV1P model=sg13_hv_pmos spiceprefix=X w=6u l=0.4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 110 0 0 {name=MV2N model=sg13_hv_nmos spiceprefix=X w=8u l=0.45u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -130 0 0 {name=MV2P model=sg13_hv_pmos spiceprefix=X w=24u l=0.4u ng=4 m=1 as=6.12p ad=4.08p ps=37.04u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 110 0 0 {name=MV3N model=sg13_hv_nmos spiceprefix=X w=20u l=0.45u ng=4 m=1 as=5.1p ad=3.4p ps=30.2u pd=20.26u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 -130 0 0 {name=MV3P model=sg13_hv_pmos spiceprefix=X w=120u l=0.4u ng=12 m=1 as=27.2p ad=20.4p ps=163u pd=122.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 110 0 0 {name=MA model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -130 0 0 {name=PA model=sg13_lv_pmos spiceprefix=X w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 110 0 0 {name=MAN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -130 0 0 {name=MAP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -1700 -1400 800 -1400 {}
N -1700 -1000 800 -1000 {}
N -1800 -1500 -1700 -1500 {}
N -1700 -1500 -1700 -1400 {}
N -1800 -1440 -1740 -1440 {}
N -1400 -1060 -1400 -1000 {}
N -1400 -1300 -1400 -1120 {}
N -1440 -1330 -1460 -1330 {}
N -1460 -1330 -1460 -1090 {}
N -1460 -1090 -1440 -1090 {}
N -1800 -1210 -1460 -1210 {}
N -1120 -1360 -1120 -1400 {}
N -920 -1360 -920 -1400 {}
N -1120 -1300 -1120 -1120 {}
N -920 -1300 -920 -1120 {}
N -1160 -1330 -1180 -1330 {}
N -1180 -1330 -1180 -1260 {}
N -1180 -1260 -920 -1260 {}
N -880 -1330 -840 -1330 {}
N -840 -1330 -840 -1240 {}
N -840 -1240 -1120 -1240 {}
N -1400 -1210 -1340 -1210 {}
N -1340 -1210 -1340 -1020 {}
N -1340 -1020 -840 -1020 {}
N -840 -1020 -840 -1090 {}
N -840 -1090 -880 -1090 {}
N -600 -1360 -600 -1400 {}
N -460 -1360 -460 -1400 {}
N -600 -1040 -600 -1000 {}
N -600 -1300 -600 -1190 {}
N -600 -1250 -460 -1250 {}
N -460 -1250 -460 -1300 {}
N -460 -1250 -460 -1210 {}
N -600 -1130 -600 -1100 {}
N -640 -1330 -660 -1330 {}
N -660 -1330 -660 -1160 {}
N -660 -1160 -640 -1160 {}
N -920 -1200 -660 -1200 {}
N -260 -1360 -260 -1400 {}
N -260 -1060 -260 -1000 {}
N -260 -1300 -260 -1120 {}
N -300 -1330 -320 -1330 {}
N -320 -1330 -320 -1090 {}
N -320 -1090 -300 -1090 {}
N -460 -1210 -320 -1210 {}
N 0 -1360 0 -1400 {}
N 0 -1060 0 -1000 {}
N 0 -1300 0 -1120 {}
N -40 -1330 -60 -1330 {}
N -60 -1330 -60 -1090 {}
N -60 -1090 -40 -1090 {}
N -260 -1210 -60 -1210 {}
N 0 -1210 1000 -1210 {}
N 920 -1150 1000 -1150 {}
N -1700 -800 800 -800 {}
N -1700 -400 800 -400 {}
N -1400 -760 -1400 -800 {}
N -1400 -460 -1400 -400 {}
N -1260 -460 -1260 -400 {}
N -1400 -700 -1400 -670 {}
N -1400 -610 -1400 -520 {}
N -1400 -570 -1260 -570 {}
N -1260 -570 -1260 -520 {}
N -1440 -730 -1460 -730 {}
N -1460 -730 -1460 -490 {}
N -1460 -490 -1440 -490 {}
N -1120 -460 -1120 -400 {}
N -1260 -570 -1120 -570 {}
N -1120 -570 -1120 -520 {}
N -900 -760 -900 -800 {}
N -900 -460 -900 -400 {}
N -760 -460 -760 -400 {}
N -900 -700 -900 -670 {}
N -900 -610 -900 -520 {}
N -900 -570 -760 -570 {}
N -760 -570 -760 -520 {}
N -940 -730 -960 -730 {}
N -960 -730 -960 -490 {}
N -960 -490 -940 -490 {}
N -1120 -570 -960 -570 {}
N -760 -570 -640 -570 {}
N -1800 -660 -1740 -660 {}
N -1800 -600 -1740 -600 {}
N -420 -760 -420 -800 {}
N -420 -460 -420 -400 {}
N -280 -460 -280 -400 {}
N -420 -700 -420 -670 {}
N -420 -610 -420 -520 {}
N -420 -570 -280 -570 {}
N -280 -570 -280 -520 {}
N -460 -730 -480 -730 {}
N -480 -730 -480 -490 {}
N -480 -490 -460 -490 {}
N -80 -760 -80 -800 {}
N -80 -460 -80 -400 {}
N -80 -700 -80 -520 {}
N -120 -730 -140 -730 {}
N -140 -730 -140 -490 {}
N -140 -490 -120 -490 {}
N -280 -570 -140 -570 {}
N 160 -760 160 -800 {}
N 160 -460 160 -400 {}
N 160 -700 160 -520 {}
N 120 -730 100 -730 {}
N 100 -730 100 -490 {}
N 100 -490 120 -490 {}
N -80 -610 100 -610 {}
N 400 -760 400 -800 {}
N 400 -460 400 -400 {}
N 400 -700 400 -520 {}
N 360 -730 340 -730 {}
N 340 -730 340 -490 {}
N 340 -490 360 -490 {}
N 160 -610 340 -610 {}
N 400 -610 1000 -610 {}
N -1700 -200 800 -200 {}
N -1700 200 800 200 {}
N -1800 300 -1700 300 {}
N -1700 300 -1700 200 {}
N -1400 -160 -1400 -200 {}
N -1400 140 -1400 200 {}
N -1400 -100 -1400 80 {}
N -1440 -130 -1460 -130 {}
N -1460 -130 -1460 110 {}
N -1460 110 -1440 110 {}
N -1200 -160 -1200 -200 {}
N -1200 140 -1200 200 {}
N -1200 -100 -1200 80 {}
N -1240 -130 -1260 -130 {}
N -1260 -130 -1260 110 {}
N -1260 110 -1240 110 {}
N -1400 -10 -1360 -10 {}
N -1300 -10 -1260 -10 {}
N -1300 -50 -1300 -10 {}
N -940 -160 -940 -200 {}
N -800 -160 -800 -200 {}
N -940 160 -940 200 {}
N -940 -100 -940 10 {}
N -940 -50 -800 -50 {}
N -800 -50 -800 -100 {}
N -800 -50 -800 -10 {}
N -940 70 -940 100 {}
N -980 -130 -1000 -130 {}
N -1000 -130 -1000 40 {}
N -1000 40 -980 40 {}
N -1200 -10 -1000 -10 {}
N -600 -160 -600 -200 {}
N -600 140 -600 200 {}
N -600 -100 -600 80 {}
N -640 -130 -660 -130 {}
N -660 -130 -660 110 {}
N -660 110 -640 110 {}
N -800 -10 -660 -10 {}
N -380 -160 -380 -200 {}
N -380 140 -380 200 {}
N -380 -100 -380 80 {}
N -420 -130 -440 -130 {}
N -440 -130 -440 110 {}
N -440 110 -420 110 {}
N -600 -10 -440 -10 {}
N -160 -160 -160 -200 {}
N -160 140 -160 200 {}
N -160 -100 -160 80 {}
N -200 -130 -220 -130 {}
N -220 -130 -220 110 {}
N -220 110 -200 110 {}
N -380 -10 -220 -10 {}
N 120 -100 120 80 {}
N 120 140 120 200 {}
N -160 -10 60 -10 {}
N 60 -10 60 110 {}
N 60 110 80 110 {}
N 400 140 400 200 {}
N 400 -100 400 80 {}
N 360 -130 340 -130 {}
N 340 -130 340 110 {}
N 340 110 360 110 {}
N 120 -10 340 -10 {}
N 400 -10 400 50 {}
N 400 50 1000 50 {}
N 920 -10 1000 -10 {}
C {lab_pin.sym} -1700 -1400 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -1700 -1000 0 0 {name=l2 lab=gnd}
C {lab_pin.sym} -1740 -1440 0 1 {name=l3 lab=vddl}
C {lab_pin.sym} -1400 -1360 0 1 {name=l4 lab=vddl}
C {lab_wire.sym} -1400 -1250 0 1 {name=l5 lab=pdb_l}
C {lab_pin.sym} -1400 -1330 0 1 {name=l6 lab=vddl}
C {lab_pin.sym} -1400 -1090 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} -1120 -1060 0 1 {name=l8 lab=gnd}
C {lab_pin.sym} -920 -1060 0 0 {name=l9 lab=gnd}
C {lab_pin.sym} -1120 -1330 0 1 {name=l10 lab=vcc}
C {lab_pin.sym} -920 -1330 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} -1120 -1090 0 1 {name=l12 lab=gnd}
C {lab_pin.sym} -920 -1090 0 0 {name=l13 lab=gnd}
C {lab_wire.sym} -1120 -1170 0 1 {name=l14 lab=lsb}
C {lab_wire.sym} -920 -1170 0 0 {name=l15 lab=ls}
C {lab_pin.sym} -1160 -1090 0 0 {name=l16 lab=pd}
C {lab_wire.sym} -600 -1115 0 1 {name=l17 lab=on_n}
C {lab_pin.sym} -500 -1330 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} -640 -1070 0 0 {name=l19 lab=en_b}
C {lab_wire.sym} -530 -1250 0 0 {name=l20 lab=on_x}
C {lab_pin.sym} -600 -1330 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} -460 -1330 0 1 {name=l22 lab=vcc}
C {lab_pin.sym} -600 -1160 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} -600 -1070 0 1 {name=l24 lab=gnd}
C {lab_wire.sym} -260 -1250 0 1 {name=l25 lab=pd_h}
C {lab_pin.sym} -260 -1330 0 1 {name=l26 lab=vcc}
C {lab_pin.sym} -260 -1090 0 1 {name=l27 lab=gnd}
C {lab_wire.sym} 0 -1250 0 1 {name=l28 lab=on_h}
C {lab_pin.sym} 0 -1330 0 1 {name=l29 lab=vcc}
C {lab_pin.sym} 0 -1090 0 1 {name=l30 lab=gnd}
C {lab_pin.sym} 920 -1150 0 0 {name=l31 lab=pd_h}
C {lab_pin.sym} -1700 -800 0 0 {name=l32 lab=vcc}
C {lab_pin.sym} -1700 -400 0 0 {name=l33 lab=gnd}
C {lab_wire.sym} -1400 -685 0 1 {name=l34 lab=okh_p}
C {lab_pin.sym} -1460 -610 0 0 {name=l35 lab=ok_l}
C {lab_pin.sym} -1440 -640 0 0 {name=l36 lab=ls}
C {lab_pin.sym} -1300 -490 0 0 {name=l37 lab=ls}
C {lab_pin.sym} -1160 -490 0 0 {name=l38 lab=start}
C {lab_wire.sym} -1330 -570 0 0 {name=l39 lab=ok_h}
C {lab_pin.sym} -1400 -730 0 1 {name=l40 lab=vcc}
C {lab_pin.sym} -1400 -640 0 1 {name=l41 lab=vcc}
C {lab_pin.sym} -1400 -490 0 1 {name=l42 lab=gnd}
C {lab_pin.sym} -1260 -490 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} -1120 -490 0 1 {name=l44 lab=gnd}
C {lab_wire.sym} -900 -685 0 1 {name=l45 lab=okl_p}
C {lab_pin.sym} -940 -640 0 0 {name=l46 lab=ready}
C {lab_pin.sym} -800 -490 0 0 {name=l47 lab=ready}
C {lab_wire.sym} -830 -570 0 0 {name=l48 lab=ok_l}
C {lab_pin.sym} -900 -730 0 1 {name=l49 lab=vcc}
C {lab_pin.sym} -900 -640 0 1 {name=l50 lab=vcc}
C {lab_pin.sym} -900 -490 0 1 {name=l51 lab=gnd}
C {lab_pin.sym} -760 -490 0 1 {name=l52 lab=gnd}
C {lab_pin.sym} -640 -570 0 1 {name=l53 lab=ok_l}
C {lab_pin.sym} -1740 -660 0 1 {name=l54 lab=ready}
C {lab_pin.sym} -1740 -600 0 1 {name=l55 lab=start}
C {lab_wire.sym} -420 -685 0 1 {name=l56 lab=en_p}
C {lab_pin.sym} -480 -610 0 0 {name=l57 lab=en_div}
C {lab_pin.sym} -460 -640 0 0 {name=l58 lab=ok_h}
C {lab_pin.sym} -320 -490 0 0 {name=l59 lab=ok_h}
C {lab_wire.sym} -350 -570 0 0 {name=l60 lab=en_b}
C {lab_pin.sym} -420 -730 0 1 {name=l61 lab=vcc}
C {lab_pin.sym} -420 -640 0 1 {name=l62 lab=vcc}
C {lab_pin.sym} -420 -490 0 1 {name=l63 lab=gnd}
C {lab_pin.sym} -280 -490 0 1 {name=l64 lab=gnd}
C {lab_wire.sym} -80 -650 0 1 {name=l65 lab=en_1}
C {lab_pin.sym} -80 -730 0 1 {name=l66 lab=vcc}
C {lab_pin.sym} -80 -490 0 1 {name=l67 lab=gnd}
C {lab_wire.sym} 160 -650 0 1 {name=l68 lab=en_2}
C {lab_pin.sym} 160 -730 0 1 {name=l69 lab=vcc}
C {lab_pin.sym} 160 -490 0 1 {name=l70 lab=gnd}
C {lab_wire.sym} 400 -650 0 1 {name=l71 lab=en}
C {lab_pin.sym} 400 -730 0 1 {name=l72 lab=vcc}
C {lab_pin.sym} 400 -490 0 1 {name=l73 lab=gnd}
C {lab_pin.sym} -1700 -200 0 0 {name=l74 lab=vcc}
C {lab_pin.sym} -1700 200 0 0 {name=l75 lab=gnd}
C {lab_wire.sym} -1400 -50 0 1 {name=l76 lab=div_d1}
C {lab_pin.sym} -1400 -130 0 1 {name=l77 lab=vcc}
C {lab_pin.sym} -1400 110 0 1 {name=l78 lab=gnd}
C {lab_pin.sym} -1460 -10 0 0 {name=l79 lab=en}
C {lab_wire.sym} -1200 -50 0 1 {name=l80 lab=div_d3}
C {lab_pin.sym} -1200 -130 0 1 {name=l81 lab=vcc}
C {lab_pin.sym} -1200 110 0 1 {name=l82 lab=gnd}
C {lab_wire.sym} -940 85 0 1 {name=l83 lab=div_n}
C {lab_pin.sym} -840 -130 0 0 {name=l84 lab=ok_h}
C {lab_pin.sym} -980 130 0 0 {name=l85 lab=ok_h}
C {lab_wire.sym} -870 -50 0 0 {name=l86 lab=div_b}
C {lab_pin.sym} -940 -130 0 1 {name=l87 lab=vcc}
C {lab_pin.sym} -800 -130 0 1 {name=l88 lab=vcc}
C {lab_pin.sym} -940 40 0 1 {name=l89 lab=gnd}
C {lab_pin.sym} -940 130 0 1 {name=l90 lab=gnd}
C {lab_wire.sym} -600 -50 0 1 {name=l91 lab=div_1}
C {lab_pin.sym} -600 -130 0 1 {name=l92 lab=vcc}
C {lab_pin.sym} -600 110 0 1 {name=l93 lab=gnd}
C {lab_wire.sym} -380 -50 0 1 {name=l94 lab=div_2}
C {lab_pin.sym} -380 -130 0 1 {name=l95 lab=vcc}
C {lab_pin.sym} -380 110 0 1 {name=l96 lab=gnd}
C {lab_wire.sym} -160 -50 0 1 {name=l97 lab=en_div}
C {lab_pin.sym} -160 -130 0 1 {name=l98 lab=vcc}
C {lab_pin.sym} -160 110 0 1 {name=l99 lab=gnd}
C {lab_pin.sym} 120 -160 0 1 {name=l100 lab=vddl}
C {lab_pin.sym} 120 -130 0 1 {name=l101 lab=vddl}
C {lab_pin.sym} 80 -130 0 0 {name=l102 lab=gnd}
C {lab_pin.sym} 120 110 0 1 {name=l103 lab=gnd}
C {lab_wire.sym} 120 -50 0 1 {name=l104 lab=ok_vddl}
C {lab_pin.sym} 400 -160 0 1 {name=l105 lab=vddl}
C {lab_wire.sym} 400 -50 0 1 {name=l106 lab=ana_ok}
C {lab_pin.sym} 400 -130 0 1 {name=l107 lab=vddl}
C {lab_pin.sym} 400 110 0 1 {name=l108 lab=gnd}
C {lab_pin.sym} 920 -10 0 0 {name=l109 lab=en_div}
C {lab_pin.sym} -1300 -110 0 1 {name=l110 lab=vcc}
C {lab_wire.sym} -1280 -10 0 1 {name=l111 lab=div_d1r}
