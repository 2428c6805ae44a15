v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {divider: master-slave divide-by-two of the 16 GHz clock} -1000 -840 0 0 0.5 0.5 {}
T {master (i, ib) tracks while ck is high, slave (q, qb) while ckb is high
each upper pair sits on its own voltage-driven common-emitter device with its own degeneration
the drive emitters return to ret, lifted about 0.5 V and held by 10 pF to ground, so an off
drive device never sees its collector against a grounded emitter (vce under 1.5 V at fast_hot)
each latch's track drive follows its own reference and its hold drive the other latch's, so
the master-slave current skew moves each latch's switching threshold against the clock} -1000 -780 0 0 0.25 0.25 {}
T {references} -800 -560 0 0 0.4 0.4 {}
T {master latch} 300 -560 0 0 0.4 0.4 {}
T {slave latch} 1700 -560 0 0 0.4 0.4 {}
T {lifts the drive bases
in power-down} -740 -320 0 0 0.2 0.2 {}
T {lifts the drive bases
in power-down} -500 -320 0 0 0.2 0.2 {}
T {replica of the
drive device} -810 -135 0 1 0.2 0.2 {}
T {replica of the
drive device} -575 -135 0 1 0.2 0.2 {}
T {500 ohm, drive near
fifteen times the reference} -785 -30 0 1 0.2 0.2 {}
T {500 ohm, drive near
fifteen times the reference} -400 -30 0 0 0.2 0.2 {}
T {RLM1, RLM2: 68 ohm, 650 mVppd latch swing at tt} 340 -420 0 0 0.2 0.2 {}
T {QTM1, QTM2: 2 mA per
emitter near peak ft} 340 -215 0 0 0.2 0.2 {}
T {QHM1, QHM2: same as track pair} 760 -250 0 0 0.2 0.2 {}
T {1.5 mA per emitter
at the clock peak} 215 -125 0 0 0.2 0.2 {}
T {matches its
track partner} 545 -125 0 1 0.2 0.2 {}
T {33 ohm own
degeneration} 230 -35 0 0 0.2 0.2 {}
T {33 ohm own
degeneration} 530 -35 0 1 0.2 0.2 {}
T {0.5 pF: with the 2 kohm feed and the
reference diode a code step settles
with about 1.7 ns} -40 -150 0 1 0.2 0.2 {}
T {2 kohm, base current drop small
against the 33 ohm degeneration} 0 40 0 1 0.2 0.2 {}
T {0.5 pF: with the 2 kohm feed and the
reference diode a code step settles
with about 1.7 ns} 820 -40 0 0 0.2 0.2 {}
T {2 kohm, base current drop small
against the 33 ohm degeneration} 770 40 0 0 0.2 0.2 {}
T {RLS1, RLS2: 68 ohm, 650 mVppd latch swing at tt} 1740 -420 0 0 0.2 0.2 {}
T {QTS1, QTS2: 2 mA per
emitter near peak ft} 1740 -215 0 0 0.2 0.2 {}
T {QHS1, QHS2: same as track pair} 2160 -250 0 0 0.2 0.2 {}
T {1.5 mA per emitter
at the clock peak} 1615 -125 0 0 0.2 0.2 {}
T {matches its
track partner} 1945 -125 0 1 0.2 0.2 {}
T {33 ohm own
degeneration} 1630 -35 0 0 0.2 0.2 {}
T {33 ohm own
degeneration} 1930 -35 0 1 0.2 0.2 {}
T {0.5 pF: with the 2 kohm feed and the
reference diode a code step settles
with about 1.7 ns} 1360 -150 0 1 0.2 0.2 {}
T {2 kohm, base current drop small
against the 33 ohm degeneration} 1400 40 0 1 0.2 0.2 {}
T {0.5 pF: with the 2 kohm feed and the
reference diode a code step settles
with about 1.7 ns} 2220 -40 0 0 0.2 0.2 {}
T {2 kohm, base current drop small
against the 33 ohm degeneration} 2170 40 0 0 0.2 0.2 {}
T {CR1 to CR4: 2.4 pF each, ret stiff at 8 to 32 GHz} 1340 140 0 0 0.2 0.2 {}
T {60 ohm, lifts ret about 0.5 V at 8.4 mA} 2285 130 0 1 0.2 0.2 {}
T {about 5 ohm, 40 mV at 8.4 mA} 2380 235 0 0 0.2 0.2 {}
T {lifts gsw, and ret through 60 ohm, to vcc in
power-down, about 0.5 kohm on 9.6 pF; left to
the drive diodes ret creeps up for microseconds} 2600 120 0 0 0.2 0.2 {}
C {iopin.sym} -1000 -480 0 1 {name=p1 lab=vcc}
C {iopin.sym} -1000 300 0 1 {name=p2 lab=gnd}
C {ipin.sym} -1000 140 0 0 {name=p3 lab=ck}
C {ipin.sym} -1000 180 0 0 {name=p4 lab=ckb}
C {ipin.sym} -1000 -160 0 0 {name=p5 lab=ref_m}
C {ipin.sym} -1000 220 0 0 {name=p6 lab=ref_s}
C {ipin.sym} -1000 -240 0 0 {name=p7 lab=en_div}
C {opin.sym} 2680 -340 0 0 {name=p8 lab=i}
C {opin.sym} 2680 -300 0 0 {name=p9 lab=ib}
C {opin.sym} 2680 -260 0 0 {name=p10 lab=q}
C {opin.sym} 2680 -220 0 0 {name=p11 lab=qb}
C {sg13g2_pr/rppd.sym} 60 -400 0 0 {name=RLM1 model=rppd spiceprefix=X body=gnd w=4u l=0.78u m=1 b=0}
C {sg13g2_pr/rppd.sym} 240 -400 0 0 {name=RLM2 model=rppd spiceprefix=X body=gnd w=4u l=0.78u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} 260 -240 0 1 {name=QTM1 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 40 -240 0 0 {name=QTM2 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 720 -240 0 1 {name=QHM1 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 500 -240 0 0 {name=QHM2 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 130 -100 0 0 {name=QDMT model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 630 -100 0 1 {name=QDMH model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/rppd.sym} 150 -10 0 0 {name=REMT model=rppd spiceprefix=X body=gnd w=6u l=0.5u m=1 b=0}
C {sg13g2_pr/rppd.sym} 610 -10 0 1 {name=REMH model=rppd spiceprefix=X body=gnd w=6u l=0.5u m=1 b=0}
C {sg13g2_pr/cap_cmim.sym} 10 -100 3 0 {name=CCMT model=cap_cmim spiceprefix=X w=18.2u l=18.2u m=1}
C {sg13g2_pr/cap_cmim.sym} 750 -100 1 0 {name=CCMH model=cap_cmim spiceprefix=X w=18.2u l=18.2u m=1}
C {sg13g2_pr/rppd.sym} 70 -40 2 0 {name=RBMT model=rppd spiceprefix=X body=gnd w=0.5u l=3.67u m=1 b=0}
C {sg13g2_pr/rppd.sym} 690 -40 2 0 {name=RBMH model=rppd spiceprefix=X body=gnd w=0.5u l=3.67u m=1 b=0}
C {sg13g2_pr/rppd.sym} 1460 -400 0 0 {name=RLS1 model=rppd spiceprefix=X body=gnd w=4u l=0.78u m=1 b=0}
C {sg13g2_pr/rppd.sym} 1640 -400 0 0 {name=RLS2 model=rppd spiceprefix=X body=gnd w=4u l=0.78u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} 1660 -240 0 1 {name=QTS1 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1440 -240 0 0 {name=QTS2 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 2120 -240 0 1 {name=QHS1 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1900 -240 0 0 {name=QHS2 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1530 -100 0 0 {name=QDST model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 2030 -100 0 1 {name=QDSH model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/rppd.sym} 1550 -10 0 0 {name=REST model=rppd spiceprefix=X body=gnd w=6u l=0.5u m=1 b=0}
C {sg13g2_pr/rppd.sym} 2010 -10 0 1 {name=RESH model=rppd spiceprefix=X body=gnd w=6u l=0.5u m=1 b=0}
C {sg13g2_pr/cap_cmim.sym} 1410 -100 3 0 {name=CCST model=cap_cmim spiceprefix=X w=18.2u l=18.2u m=1}
C {sg13g2_pr/cap_cmim.sym} 2150 -100 1 0 {name=CCSH model=cap_cmim spiceprefix=X w=18.2u l=18.2u m=1}
C {sg13g2_pr/rppd.sym} 1470 -40 2 0 {name=RBST model=rppd spiceprefix=X body=gnd w=0.5u l=3.67u m=1 b=0}
C {sg13g2_pr/rppd.sym} 2090 -40 2 0 {name=RBSH model=rppd spiceprefix=X body=gnd w=0.5u l=3.67u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} -780 -100 0 0 {name=QRM model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -760 -10 0 0 {name=RRM model=rppd spiceprefix=X body=gnd w=0.5u l=0.7u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} -540 -100 0 0 {name=QRS model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -520 -10 0 0 {name=RRS model=rppd spiceprefix=X body=gnd w=0.5u l=0.7u m=1 b=0}
C {sg13g2_pr/rppd.sym} 2300 140 0 0 {name=RRET model=rppd spiceprefix=X body=gnd w=8u l=1.6u m=1 b=0}
C {sg13g2_pr/cap_cmim.sym} 900 150 0 0 {name=CR1 model=cap_cmim spiceprefix=X w=40u l=40u m=1}
C {sg13g2_pr/cap_cmim.sym} 1020 150 0 0 {name=CR2 model=cap_cmim spiceprefix=X w=40u l=40u m=1}
C {sg13g2_pr/cap_cmim.sym} 1140 150 0 0 {name=CR3 model=cap_cmim spiceprefix=X w=40u l=40u m=1}
C {sg13g2_pr/cap_cmim.sym} 1260 150 0 0 {name=CR4 model=cap_cmim spiceprefix=X w=40u l=40u m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 240 0 0 {name=MF model=sg13_hv_nmos spiceprefix=X w=300u l=0.45u ng=30 m=1 as=60p ad=57p ps=130u pd=122u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 140 0 0 {name=MPR model=sg13_hv_pmos spiceprefix=X w=16u l=0.45u ng=4 m=1 as=4.08p ad=2.72p ps=26.04u pd=17.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -780 -240 0 0 {name=MPM model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -540 -240 0 0 {name=MPS model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -1000 -480 -760 -480 {}
N -760 -480 -520 -480 {}
N -520 -480 60 -480 {}
N 60 -480 240 -480 {}
N 240 -480 1460 -480 {}
N 1460 -480 1640 -480 {}
N 1640 -480 2520 -480 {}
N -1000 300 900 300 {}
N 900 300 1020 300 {}
N 1020 300 1140 300 {}
N 1140 300 1260 300 {}
N 1260 300 2300 300 {}
N -760 80 -520 80 {}
N -520 80 150 80 {}
N 150 80 610 80 {}
N 610 80 900 80 {}
N 900 80 1020 80 {}
N 1020 80 1140 80 {}
N 1140 80 1260 80 {}
N 1260 80 1550 80 {}
N 1550 80 2010 80 {}
N 2010 80 2300 80 {}
C {lab_pin.sym} 2300 80 0 1 {name=l1 lab=ret}
N -760 -480 -760 -270 {}
N -760 -210 -760 -160 {}
N -760 -160 -760 -130 {}
N -800 -100 -800 -160 {}
N -800 -160 -760 -160 {}
N -1000 -160 -800 -160 {}
N -1000 -240 -800 -240 {}
N -760 -70 -760 -40 {}
N -760 20 -760 80 {}
C {lab_pin.sym} -760 -240 0 1 {name=l2 lab=vcc}
C {lab_pin.sym} -760 -100 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} -760 -55 0 1 {name=l4 lab=rm}
N -520 -480 -520 -270 {}
N -520 -210 -520 -160 {}
N -520 -160 -520 -130 {}
N -560 -100 -560 -160 {}
N -560 -160 -520 -160 {}
N -560 -240 -600 -240 {}
N -520 -70 -520 -40 {}
N -520 20 -520 80 {}
C {lab_pin.sym} -520 -240 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} -520 -100 0 1 {name=l6 lab=gnd}
C {lab_pin.sym} -520 -55 0 1 {name=l7 lab=rs}
C {lab_pin.sym} -560 -160 0 0 {name=l8 lab=ref_s}
C {lab_pin.sym} -600 -240 0 0 {name=l9 lab=en_div}
N 60 -480 60 -430 {}
N 240 -480 240 -430 {}
N 60 -370 60 -340 {}
N 60 -340 60 -270 {}
N 60 -340 520 -340 {}
N 520 -340 520 -270 {}
N 520 -340 740 -340 {}
N 740 -340 740 -240 {}
N 240 -370 240 -300 {}
N 240 -300 240 -270 {}
N 240 -300 480 -300 {}
N 480 -300 480 -240 {}
N 480 -300 700 -300 {}
N 700 -300 700 -270 {}
C {lab_pin.sym} 60 -340 0 0 {name=l10 lab=i}
C {lab_pin.sym} 240 -300 0 0 {name=l11 lab=ib}
N 20 -240 -20 -240 {}
N 280 -240 320 -240 {}
C {lab_pin.sym} -20 -240 0 0 {name=l12 lab=q}
C {lab_pin.sym} 320 -240 0 1 {name=l13 lab=qb}
C {lab_pin.sym} 60 -240 0 1 {name=l14 lab=gnd}
C {lab_pin.sym} 240 -240 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 520 -240 0 1 {name=l16 lab=gnd}
C {lab_pin.sym} 700 -240 0 0 {name=l17 lab=gnd}
N 60 -210 60 -180 {}
N 240 -210 240 -180 {}
N 60 -180 150 -180 {}
N 150 -180 240 -180 {}
N 150 -180 150 -130 {}
C {lab_pin.sym} 60 -180 0 0 {name=l18 lab=tm}
N 520 -210 520 -180 {}
N 700 -210 700 -180 {}
N 520 -180 610 -180 {}
N 610 -180 700 -180 {}
N 610 -180 610 -130 {}
C {lab_pin.sym} 700 -180 0 1 {name=l19 lab=hm}
C {lab_pin.sym} 150 -100 0 1 {name=l20 lab=gnd}
C {lab_pin.sym} 610 -100 0 0 {name=l21 lab=gnd}
N 40 -100 70 -100 {}
N 70 -100 110 -100 {}
N 70 -100 70 -70 {}
C {lab_wire.sym} 100 -100 0 0 {name=l22 lab=btm}
C {lab_pin.sym} -20 -100 0 0 {name=l23 lab=ck}
N 70 -10 70 10 {}
C {lab_pin.sym} 70 10 0 0 {name=l24 lab=ref_m}
N 150 -70 150 -40 {}
N 150 20 150 80 {}
C {lab_pin.sym} 150 -55 0 1 {name=l25 lab=emt}
N 650 -100 690 -100 {}
N 690 -100 720 -100 {}
N 690 -100 690 -70 {}
C {lab_wire.sym} 680 -100 0 0 {name=l26 lab=bhm}
C {lab_pin.sym} 780 -100 0 1 {name=l27 lab=ckb}
N 690 -10 690 10 {}
C {lab_pin.sym} 690 10 0 1 {name=l28 lab=ref_s}
N 610 -70 610 -40 {}
N 610 20 610 80 {}
C {lab_pin.sym} 610 -55 0 0 {name=l29 lab=emh}
N 1460 -480 1460 -430 {}
N 1640 -480 1640 -430 {}
N 1460 -370 1460 -340 {}
N 1460 -340 1460 -270 {}
N 1460 -340 1920 -340 {}
N 1920 -340 1920 -270 {}
N 1920 -340 2140 -340 {}
N 2140 -340 2140 -240 {}
N 1640 -370 1640 -300 {}
N 1640 -300 1640 -270 {}
N 1640 -300 1880 -300 {}
N 1880 -300 1880 -240 {}
N 1880 -300 2100 -300 {}
N 2100 -300 2100 -270 {}
C {lab_pin.sym} 1460 -340 0 0 {name=l30 lab=q}
C {lab_pin.sym} 1640 -300 0 0 {name=l31 lab=qb}
N 1420 -240 1380 -240 {}
N 1680 -240 1720 -240 {}
C {lab_pin.sym} 1380 -240 0 0 {name=l32 lab=ib}
C {lab_pin.sym} 1720 -240 0 1 {name=l33 lab=i}
C {lab_pin.sym} 1460 -240 0 1 {name=l34 lab=gnd}
C {lab_pin.sym} 1640 -240 0 0 {name=l35 lab=gnd}
C {lab_pin.sym} 1920 -240 0 1 {name=l36 lab=gnd}
C {lab_pin.sym} 2100 -240 0 0 {name=l37 lab=gnd}
N 1460 -210 1460 -180 {}
N 1640 -210 1640 -180 {}
N 1460 -180 1550 -180 {}
N 1550 -180 1640 -180 {}
N 1550 -180 1550 -130 {}
C {lab_pin.sym} 1460 -180 0 0 {name=l38 lab=ts}
N 1920 -210 1920 -180 {}
N 2100 -210 2100 -180 {}
N 1920 -180 2010 -180 {}
N 2010 -180 2100 -180 {}
N 2010 -180 2010 -130 {}
C {lab_pin.sym} 2100 -180 0 1 {name=l39 lab=hs}
C {lab_pin.sym} 1550 -100 0 1 {name=l40 lab=gnd}
C {lab_pin.sym} 2010 -100 0 0 {name=l41 lab=gnd}
N 1440 -100 1470 -100 {}
N 1470 -100 1510 -100 {}
N 1470 -100 1470 -70 {}
C {lab_wire.sym} 1500 -100 0 0 {name=l42 lab=bts}
C {lab_pin.sym} 1380 -100 0 0 {name=l43 lab=ckb}
N 1470 -10 1470 10 {}
C {lab_pin.sym} 1470 10 0 0 {name=l44 lab=ref_s}
N 1550 -70 1550 -40 {}
N 1550 20 1550 80 {}
C {lab_pin.sym} 1550 -55 0 1 {name=l45 lab=est}
N 2050 -100 2090 -100 {}
N 2090 -100 2120 -100 {}
N 2090 -100 2090 -70 {}
C {lab_wire.sym} 2080 -100 0 0 {name=l46 lab=bhs}
C {lab_pin.sym} 2180 -100 0 1 {name=l47 lab=ck}
N 2090 -10 2090 10 {}
C {lab_pin.sym} 2090 10 0 1 {name=l48 lab=ref_m}
N 2010 -70 2010 -40 {}
N 2010 20 2010 80 {}
C {lab_pin.sym} 2010 -55 0 0 {name=l49 lab=esh}
N 900 80 900 120 {}
N 1020 80 1020 120 {}
N 1140 80 1140 120 {}
N 1260 80 1260 120 {}
N 900 180 900 300 {}
N 1020 180 1020 300 {}
N 1140 180 1140 300 {}
N 1260 180 1260 300 {}
N 2300 80 2300 110 {}
N 2300 170 2300 190 {}
N 2300 190 2300 210 {}
N 2300 190 2520 190 {}
N 2520 190 2520 170 {}
N 2300 270 2300 300 {}
N 2260 240 2220 240 {}
N 2480 140 2450 140 {}
N 2520 110 2520 -480 {}
C {lab_pin.sym} 2300 190 0 0 {name=l50 lab=gsw}
C {lab_pin.sym} 2300 240 0 1 {name=l51 lab=gnd}
C {lab_pin.sym} 2220 240 0 0 {name=l52 lab=en_div}
C {lab_pin.sym} 2520 140 0 1 {name=l53 lab=vcc}
C {lab_pin.sym} 2450 140 0 0 {name=l54 lab=en_div}
