v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {gilbert: one I-times-Q multiplier, top quad over the bottom pair over five sinks} -1700 -820 0 0 0.5 0.5 {}
T {units run near peak ft, where a unit's delay barely moves with its area factor; the kit draws
one area factor per instance
no device of this cell sits on vcc: the loads are in detfilt; the substrate pins are on gnd} -1700 -750 0 0 0.25 0.25 {}
T {Q1A to Q1D: unit of four, 500 uA each when on; four units
hold the pair offset at the top port's slow edge} -1300 -320 0 0 0.2 0.2 {}
T {Q2, Q3, Q4 (A to D): same as q1, units of four} 100 -320 0 0 0.2 0.2 {}
T {Q5A, Q5B: unit of two, 1 mA each, near peak ft; the bottom
pair's offset only moves both edges apart
Q6A, Q6B: same as q5} 520 200 0 0 0.2 0.2 {}
T {five sinks of 390 uA, 2 mA: few collectors keep the tail light, since the tail dips at every
bottom crossing and a heavy tail's charging current made the trip follow the outputs' shape
QS0 to QS4: sink; RS0 to RS4: a quarter of the unit sink's resistor, less its 36 mV more vbe} -1300 780 0 0 0.25 0.25 {}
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
C {sg13g2_pr/rppd.sym} -1280 590 0 0 {name=RS0 model=rppd spiceprefix=X body=gnd w=4u l=5.6u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} -1180 500 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -1160 590 0 0 {name=RS1 model=rppd spiceprefix=X body=gnd w=4u l=5.6u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} -1060 500 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -1040 590 0 0 {name=RS2 model=rppd spiceprefix=X body=gnd w=4u l=5.6u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} -940 500 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -920 590 0 0 {name=RS3 model=rppd spiceprefix=X body=gnd w=4u l=5.6u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} -820 500 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -800 590 0 0 {name=RS4 model=rppd spiceprefix=X body=gnd w=4u l=5.6u m=1 b=0}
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
N -1280 420 -200 420 {}
N -200 360 -200 420 {}
N -1700 440 -860 440 {}
N -1700 680 -800 680 {}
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
