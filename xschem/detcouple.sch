v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {detcouple: the top quads' taps on the followers, and their dc level} -900 -860 0 0 0.5 0.5 {}
T {the top quads read the followers through these, so both ports of each cell see one tap} -900 -790 0 0 0.25 0.25 {}
T {the top quads' dc level from a divider on the switched return: no device holds vcc in power-down} -900 -760 0 0 0.25 0.25 {}
T {vbn: no device on it since the divider took the replica tail sink's place;
kept so the symbol and its instances keep their ports} -880 -500 0 0 0.2 0.2 {}
T {1 pF, the top port's swing within 1 % of the follower's} -880 -280 0 0 0.2 0.2 {}
T {1 pF, as CIP} -880 -120 0 0 0.2 0.2 {}
T {1 pF, as CIP} -880 40 0 0 0.2 0.2 {}
T {1 pF, as CIP} -880 200 0 0 0.2 0.2 {}
T {2 kohm, 2 ns with the coupling cap} -230 -255 0 1 0.2 0.2 {}
T {2 kohm, as RIP} -230 -95 0 1 0.2 0.2 {}
T {2 kohm, as RIP} -230 65 0 1 0.2 0.2 {}
T {2 kohm, as RIP} -230 225 0 1 0.2 0.2 {}
T {0.31 V below vcc at tt} 480 -595 0 1 0.2 0.2 {}
T {about 100 uA through the divider} 480 -475 0 1 0.2 0.2 {}
T {0.5 pF} 960 -595 0 0 0.2 0.2 {}
C {iopin.sym} -900 -640 0 1 {name=p1 lab=vcc}
C {iopin.sym} 1060 -400 0 0 {name=p2 lab=gsw}
C {ipin.sym} -900 -460 0 0 {name=p3 lab=vbn}
C {ipin.sym} -900 -300 0 0 {name=p4 lab=inp}
C {ipin.sym} -900 -140 0 0 {name=p5 lab=inn}
C {ipin.sym} -900 20 0 0 {name=p6 lab=outp}
C {ipin.sym} -900 180 0 0 {name=p7 lab=outn}
C {opin.sym} 1060 -300 0 0 {name=p8 lab=tinp}
C {opin.sym} 1060 -140 0 0 {name=p9 lab=tinn}
C {opin.sym} 1060 20 0 0 {name=p10 lab=toutp}
C {opin.sym} 1060 180 0 0 {name=p11 lab=toutn}
C {sg13g2_pr/cap_cmim.sym} -500 -300 3 0 {name=CIP model=cap_cmim spiceprefix=X w=26u l=26u m=1}
C {sg13g2_pr/cap_cmim.sym} -500 -140 3 0 {name=CIN model=cap_cmim spiceprefix=X w=26u l=26u m=1}
C {sg13g2_pr/cap_cmim.sym} -500 20 3 0 {name=CQP model=cap_cmim spiceprefix=X w=26u l=26u m=1}
C {sg13g2_pr/cap_cmim.sym} -500 180 3 0 {name=CQN model=cap_cmim spiceprefix=X w=26u l=26u m=1}
C {sg13g2_pr/rppd.sym} -200 -240 0 0 {name=RIP model=rppd spiceprefix=X body=gnd w=0.5u l=3.67u m=1 b=0}
C {sg13g2_pr/rppd.sym} -200 -80 0 0 {name=RIN model=rppd spiceprefix=X body=gnd w=0.5u l=3.67u m=1 b=0}
C {sg13g2_pr/rppd.sym} -200 80 0 0 {name=RQP model=rppd spiceprefix=X body=gnd w=0.5u l=3.67u m=1 b=0}
C {sg13g2_pr/rppd.sym} -200 240 0 0 {name=RQN model=rppd spiceprefix=X body=gnd w=0.5u l=3.67u m=1 b=0}
C {sg13g2_pr/rppd.sym} 500 -580 0 0 {name=RR model=rppd spiceprefix=X body=gnd w=1u l=7.7u m=1 b=0}
C {sg13g2_pr/rppd.sym} 500 -460 0 0 {name=RB model=rppd spiceprefix=X body=gnd w=1u l=67u m=1 b=0}
C {sg13g2_pr/cap_cmim.sym} 860 -580 2 0 {name=CR model=cap_cmim spiceprefix=X w=18u l=18u m=1}
N -900 -640 500 -640 {}
N 500 -640 860 -640 {}
N 500 -640 500 -610 {}
N 860 -640 860 -610 {}
N 500 -550 500 -520 {}
N 860 -550 860 -520 {}
N 100 -520 500 -520 {}
N 500 -520 860 -520 {}
N 500 -520 500 -490 {}
N 500 -430 500 -400 {}
N 500 -400 1060 -400 {}
N 100 -520 100 -190 {}
N 100 -190 100 -30 {}
N 100 -30 100 130 {}
N 100 130 100 290 {}
N -900 -300 -530 -300 {}
N -470 -300 -200 -300 {}
N -200 -300 1060 -300 {}
N -200 -300 -200 -270 {}
N -200 -210 -200 -190 {}
N -200 -190 100 -190 {}
N -900 -140 -530 -140 {}
N -470 -140 -200 -140 {}
N -200 -140 1060 -140 {}
N -200 -140 -200 -110 {}
N -200 -50 -200 -30 {}
N -200 -30 100 -30 {}
N -900 20 -530 20 {}
N -470 20 -200 20 {}
N -200 20 1060 20 {}
N -200 20 -200 50 {}
N -200 110 -200 130 {}
N -200 130 100 130 {}
N -900 180 -530 180 {}
N -470 180 -200 180 {}
N -200 180 1060 180 {}
N -200 180 -200 210 {}
N -200 270 -200 290 {}
N -200 290 100 290 {}
C {lab_wire.sym} 300 -520 0 0 {name=l1 lab=vt}
