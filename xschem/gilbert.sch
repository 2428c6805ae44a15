v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {gilbert: one I-times-Q multiplier, top quad over the bottom pair over twenty unit sinks} -1700 -820 0 0 0.5 0.5 {}
T {units run near peak ft, where a unit's delay barely moves with its area factor; the kit draws
one area factor per instance
no device of this cell sits on vcc: the loads are in detfilt; the substrate pins are on gnd} -1700 -750 0 0 0.25 0.25 {}
T {Q1A to Q1D: unit of four, 500 uA each when on; four units
hold the pair offset at the top port's slow edge} -1300 -320 0 0 0.2 0.2 {}
T {Q2, Q3, Q4 (A to D): same as q1, units of four} 100 -320 0 0 0.2 0.2 {}
T {Q5A, Q5B: unit of two, 1 mA each, near peak ft; the bottom
pair's offset only moves both edges apart
Q6A, Q6B: same as q5} 520 200 0 0 0.2 0.2 {}
T {twenty unit sinks, 2 mA, drawn apart so the two cells match in current
QS0 to QS19: unit sink; RS0 to RS19: unit emitter resistor} -1300 780 0 0 0.25 0.25 {}
C {iopin.sym} -1700 -500 0 1 {name=p1 lab=vcc}
C {iopin.sym} -1700 760 0 1 {name=p2 lab=gnd}
C {iopin.sym} -1700 680 0 1 {name=p3 lab=gsw}
C {ipin.sym} -1700 440 0 0 {name=p4 lab=vbn}
C {ipin.sym} -1700 -60 0 0 {name=p5 lab=tp}
C {ipin.sym} -1700 0 0 0 {name=p6 lab=tn}
C {ipin.sym} -1700 200 0 0 {name=p7 lab=bp}
C {ipin.sym} -1700 260 0 0 {name=p8 lab=bn}
C {opin.sym} 1500 -220 0 0 {name=p9 lab=outp}
C {opin.sym} 1500 -160 0 0 {name=p10 lab=outn}
C {sg13g2_pr/npn13G2.sym} -1300 0 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -1180 0 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -1060 0 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -940 0 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -660 0 0 1 {name=Q2A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -540 0 0 1 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -420 0 0 1 {name=Q2C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -300 0 0 1 {name=Q2D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 220 0 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 340 0 0 0 {name=Q3C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 460 0 0 0 {name=Q3D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 740 0 0 1 {name=Q4A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 860 0 0 1 {name=Q4B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 980 0 0 1 {name=Q4C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1100 0 0 1 {name=Q4D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -800 260 0 0 {name=Q5A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -680 260 0 0 {name=Q5B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 240 260 0 1 {name=Q6A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 360 260 0 1 {name=Q6B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -1300 500 0 0 {name=QS0 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -1280 590 0 0 {name=RS0 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} -1180 500 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -1160 590 0 0 {name=RS1 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} -1060 500 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -1040 590 0 0 {name=RS2 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} -940 500 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -920 590 0 0 {name=RS3 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} -820 500 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -800 590 0 0 {name=RS4 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} -700 500 0 0 {name=QS5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -680 590 0 0 {name=RS5 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} -580 500 0 0 {name=QS6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -560 590 0 0 {name=RS6 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} -460 500 0 0 {name=QS7 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -440 590 0 0 {name=RS7 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} -340 500 0 0 {name=QS8 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -320 590 0 0 {name=RS8 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} -220 500 0 0 {name=QS9 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -200 590 0 0 {name=RS9 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} -100 500 0 0 {name=QS10 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -80 590 0 0 {name=RS10 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} 20 500 0 0 {name=QS11 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 40 590 0 0 {name=RS11 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} 140 500 0 0 {name=QS12 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 160 590 0 0 {name=RS12 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} 260 500 0 0 {name=QS13 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 280 590 0 0 {name=RS13 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} 380 500 0 0 {name=QS14 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 400 590 0 0 {name=RS14 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} 500 500 0 0 {name=QS15 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 520 590 0 0 {name=RS15 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} 620 500 0 0 {name=QS16 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 640 590 0 0 {name=RS16 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} 740 500 0 0 {name=QS17 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 760 590 0 0 {name=RS17 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} 860 500 0 0 {name=QS18 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 880 590 0 0 {name=RS18 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} 980 500 0 0 {name=QS19 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1000 590 0 0 {name=RS19 model=rppd spiceprefix=X body=gnd w=1u l=7.5u m=1 b=0}
N -1280 -30 -1280 -100 {}
N -1280 30 -1280 80 {}
N -1320 0 -1340 0 {}
N -1340 0 -1340 -60 {}
N -1160 -30 -1160 -100 {}
N -1160 30 -1160 80 {}
N -1200 0 -1220 0 {}
N -1220 0 -1220 -60 {}
N -1040 -30 -1040 -100 {}
N -1040 30 -1040 80 {}
N -1080 0 -1100 0 {}
N -1100 0 -1100 -60 {}
N -920 -30 -920 -100 {}
N -920 30 -920 80 {}
N -960 0 -980 0 {}
N -980 0 -980 -60 {}
N -1280 -100 -920 -100 {}
N -1340 -60 -980 -60 {}
N -680 -30 -680 -100 {}
N -680 30 -680 80 {}
N -640 0 -620 0 {}
N -620 0 -620 -60 {}
N -560 -30 -560 -100 {}
N -560 30 -560 80 {}
N -520 0 -500 0 {}
N -500 0 -500 -60 {}
N -440 -30 -440 -100 {}
N -440 30 -440 80 {}
N -400 0 -380 0 {}
N -380 0 -380 -60 {}
N -320 -30 -320 -100 {}
N -320 30 -320 80 {}
N -280 0 -260 0 {}
N -260 0 -260 -60 {}
N -680 -100 -320 -100 {}
N -620 -60 -260 -60 {}
N 120 -30 120 -100 {}
N 120 30 120 80 {}
N 80 0 60 0 {}
N 60 0 60 -60 {}
N 240 -30 240 -100 {}
N 240 30 240 80 {}
N 200 0 180 0 {}
N 180 0 180 -60 {}
N 360 -30 360 -100 {}
N 360 30 360 80 {}
N 320 0 300 0 {}
N 300 0 300 -60 {}
N 480 -30 480 -100 {}
N 480 30 480 80 {}
N 440 0 420 0 {}
N 420 0 420 -60 {}
N 120 -100 480 -100 {}
N 60 -60 420 -60 {}
N 720 -30 720 -100 {}
N 720 30 720 80 {}
N 760 0 780 0 {}
N 780 0 780 -60 {}
N 840 -30 840 -100 {}
N 840 30 840 80 {}
N 880 0 900 0 {}
N 900 0 900 -60 {}
N 960 -30 960 -100 {}
N 960 30 960 80 {}
N 1000 0 1020 0 {}
N 1020 0 1020 -60 {}
N 1080 -30 1080 -100 {}
N 1080 30 1080 80 {}
N 1120 0 1140 0 {}
N 1140 0 1140 -60 {}
N 720 -100 1080 -100 {}
N 780 -60 1140 -60 {}
N -1280 80 -320 80 {}
N 120 80 1080 80 {}
N -780 230 -780 80 {}
N -780 290 -780 360 {}
N -820 260 -840 260 {}
N -840 260 -840 200 {}
N -660 230 -660 80 {}
N -660 290 -660 360 {}
N -700 260 -720 260 {}
N -720 260 -720 200 {}
N -780 80 -660 80 {}
N -840 200 -720 200 {}
N 220 230 220 80 {}
N 220 290 220 360 {}
N 260 260 280 260 {}
N 280 260 280 200 {}
N 340 230 340 80 {}
N 340 290 340 360 {}
N 380 260 400 260 {}
N 400 260 400 200 {}
N 220 80 340 80 {}
N 280 200 400 200 {}
N -1160 -100 -1160 -220 {}
N -1160 -220 1500 -220 {}
N 840 -100 840 -220 {}
N -560 -100 -560 -160 {}
N -560 -160 1500 -160 {}
N 240 -100 240 -160 {}
N -1700 -60 -1340 -60 {}
N -1700 0 -1600 0 {}
N -1700 200 -840 200 {}
N -1700 260 -1600 260 {}
N -780 360 340 360 {}
N -1280 470 -1280 420 {}
N -1320 500 -1340 500 {}
N -1340 500 -1340 440 {}
N -1280 530 -1280 560 {}
N -1280 620 -1280 680 {}
N -1160 470 -1160 420 {}
N -1200 500 -1220 500 {}
N -1220 500 -1220 440 {}
N -1160 530 -1160 560 {}
N -1160 620 -1160 680 {}
N -1040 470 -1040 420 {}
N -1080 500 -1100 500 {}
N -1100 500 -1100 440 {}
N -1040 530 -1040 560 {}
N -1040 620 -1040 680 {}
N -920 470 -920 420 {}
N -960 500 -980 500 {}
N -980 500 -980 440 {}
N -920 530 -920 560 {}
N -920 620 -920 680 {}
N -800 470 -800 420 {}
N -840 500 -860 500 {}
N -860 500 -860 440 {}
N -800 530 -800 560 {}
N -800 620 -800 680 {}
N -680 470 -680 420 {}
N -720 500 -740 500 {}
N -740 500 -740 440 {}
N -680 530 -680 560 {}
N -680 620 -680 680 {}
N -560 470 -560 420 {}
N -600 500 -620 500 {}
N -620 500 -620 440 {}
N -560 530 -560 560 {}
N -560 620 -560 680 {}
N -440 470 -440 420 {}
N -480 500 -500 500 {}
N -500 500 -500 440 {}
N -440 530 -440 560 {}
N -440 620 -440 680 {}
N -320 470 -320 420 {}
N -360 500 -380 500 {}
N -380 500 -380 440 {}
N -320 530 -320 560 {}
N -320 620 -320 680 {}
N -200 470 -200 420 {}
N -240 500 -260 500 {}
N -260 500 -260 440 {}
N -200 530 -200 560 {}
N -200 620 -200 680 {}
N -80 470 -80 420 {}
N -120 500 -140 500 {}
N -140 500 -140 440 {}
N -80 530 -80 560 {}
N -80 620 -80 680 {}
N 40 470 40 420 {}
N 0 500 -20 500 {}
N -20 500 -20 440 {}
N 40 530 40 560 {}
N 40 620 40 680 {}
N 160 470 160 420 {}
N 120 500 100 500 {}
N 100 500 100 440 {}
N 160 530 160 560 {}
N 160 620 160 680 {}
N 280 470 280 420 {}
N 240 500 220 500 {}
N 220 500 220 440 {}
N 280 530 280 560 {}
N 280 620 280 680 {}
N 400 470 400 420 {}
N 360 500 340 500 {}
N 340 500 340 440 {}
N 400 530 400 560 {}
N 400 620 400 680 {}
N 520 470 520 420 {}
N 480 500 460 500 {}
N 460 500 460 440 {}
N 520 530 520 560 {}
N 520 620 520 680 {}
N 640 470 640 420 {}
N 600 500 580 500 {}
N 580 500 580 440 {}
N 640 530 640 560 {}
N 640 620 640 680 {}
N 760 470 760 420 {}
N 720 500 700 500 {}
N 700 500 700 440 {}
N 760 530 760 560 {}
N 760 620 760 680 {}
N 880 470 880 420 {}
N 840 500 820 500 {}
N 820 500 820 440 {}
N 880 530 880 560 {}
N 880 620 880 680 {}
N 1000 470 1000 420 {}
N 960 500 940 500 {}
N 940 500 940 440 {}
N 1000 530 1000 560 {}
N 1000 620 1000 680 {}
N -1280 420 1000 420 {}
N -200 360 -200 420 {}
N -1700 440 940 440 {}
N -1700 680 1000 680 {}
C {lab_pin.sym} -1280 0 0 1 {name=l1 lab=gnd}
C {lab_pin.sym} -1160 0 0 1 {name=l2 lab=gnd}
C {lab_pin.sym} -1040 0 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} -920 0 0 1 {name=l4 lab=gnd}
C {lab_pin.sym} -680 0 0 0 {name=l5 lab=gnd}
C {lab_pin.sym} -560 0 0 0 {name=l6 lab=gnd}
C {lab_pin.sym} -440 0 0 0 {name=l7 lab=gnd}
C {lab_pin.sym} -320 0 0 0 {name=l8 lab=gnd}
C {lab_pin.sym} 120 0 0 1 {name=l9 lab=gnd}
C {lab_pin.sym} 240 0 0 1 {name=l10 lab=gnd}
C {lab_pin.sym} 360 0 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 480 0 0 1 {name=l12 lab=gnd}
C {lab_pin.sym} 720 0 0 0 {name=l13 lab=gnd}
C {lab_pin.sym} 840 0 0 0 {name=l14 lab=gnd}
C {lab_pin.sym} 960 0 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 1080 0 0 0 {name=l16 lab=gnd}
C {lab_wire.sym} -560 80 0 0 {name=l17 lab=e1}
C {lab_wire.sym} 480 80 0 0 {name=l18 lab=e2}
C {lab_pin.sym} -780 260 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} -660 260 0 1 {name=l20 lab=gnd}
C {lab_pin.sym} 220 260 0 0 {name=l21 lab=gnd}
C {lab_pin.sym} 340 260 0 0 {name=l22 lab=gnd}
C {lab_pin.sym} 60 -60 0 0 {name=l23 lab=tp}
C {lab_pin.sym} -620 -60 0 1 {name=l24 lab=tn}
C {lab_pin.sym} 1140 -60 0 1 {name=l25 lab=tn}
C {lab_pin.sym} -1600 0 0 1 {name=l26 lab=tn}
C {lab_pin.sym} -1600 260 0 1 {name=l27 lab=bn}
C {lab_pin.sym} 400 200 0 1 {name=l28 lab=bn}
C {lab_wire.sym} -200 360 0 0 {name=l29 lab=tail}
C {lab_wire.sym} -1280 545 0 1 {name=l30 lab=es0}
C {lab_pin.sym} -1280 500 0 1 {name=l31 lab=gnd}
C {lab_wire.sym} -1160 545 0 1 {name=l32 lab=es1}
C {lab_pin.sym} -1160 500 0 1 {name=l33 lab=gnd}
C {lab_wire.sym} -1040 545 0 1 {name=l34 lab=es2}
C {lab_pin.sym} -1040 500 0 1 {name=l35 lab=gnd}
C {lab_wire.sym} -920 545 0 1 {name=l36 lab=es3}
C {lab_pin.sym} -920 500 0 1 {name=l37 lab=gnd}
C {lab_wire.sym} -800 545 0 1 {name=l38 lab=es4}
C {lab_pin.sym} -800 500 0 1 {name=l39 lab=gnd}
C {lab_wire.sym} -680 545 0 1 {name=l40 lab=es5}
C {lab_pin.sym} -680 500 0 1 {name=l41 lab=gnd}
C {lab_wire.sym} -560 545 0 1 {name=l42 lab=es6}
C {lab_pin.sym} -560 500 0 1 {name=l43 lab=gnd}
C {lab_wire.sym} -440 545 0 1 {name=l44 lab=es7}
C {lab_pin.sym} -440 500 0 1 {name=l45 lab=gnd}
C {lab_wire.sym} -320 545 0 1 {name=l46 lab=es8}
C {lab_pin.sym} -320 500 0 1 {name=l47 lab=gnd}
C {lab_wire.sym} -200 545 0 1 {name=l48 lab=es9}
C {lab_pin.sym} -200 500 0 1 {name=l49 lab=gnd}
C {lab_wire.sym} -80 545 0 1 {name=l50 lab=es10}
C {lab_pin.sym} -80 500 0 1 {name=l51 lab=gnd}
C {lab_wire.sym} 40 545 0 1 {name=l52 lab=es11}
C {lab_pin.sym} 40 500 0 1 {name=l53 lab=gnd}
C {lab_wire.sym} 160 545 0 1 {name=l54 lab=es12}
C {lab_pin.sym} 160 500 0 1 {name=l55 lab=gnd}
C {lab_wire.sym} 280 545 0 1 {name=l56 lab=es13}
C {lab_pin.sym} 280 500 0 1 {name=l57 lab=gnd}
C {lab_wire.sym} 400 545 0 1 {name=l58 lab=es14}
C {lab_pin.sym} 400 500 0 1 {name=l59 lab=gnd}
C {lab_wire.sym} 520 545 0 1 {name=l60 lab=es15}
C {lab_pin.sym} 520 500 0 1 {name=l61 lab=gnd}
C {lab_wire.sym} 640 545 0 1 {name=l62 lab=es16}
C {lab_pin.sym} 640 500 0 1 {name=l63 lab=gnd}
C {lab_wire.sym} 760 545 0 1 {name=l64 lab=es17}
C {lab_pin.sym} 760 500 0 1 {name=l65 lab=gnd}
C {lab_wire.sym} 880 545 0 1 {name=l66 lab=es18}
C {lab_pin.sym} 880 500 0 1 {name=l67 lab=gnd}
C {lab_wire.sym} 1000 545 0 1 {name=l68 lab=es19}
C {lab_pin.sym} 1000 500 0 1 {name=l69 lab=gnd}
