v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {strongarm: StrongARM comparator and SR latch, strobed by cal_clk while cal_en} -1100 -800 0 0 0.5 0.5 {}
T {cmp = 1 when inp is above inn at the strobe} -1100 -730 0 0 0.25 0.25 {}
T {strobe gate} -940 60 0 0 0.3 0.3 {}
T {StrongARM} -200 -620 0 0 0.3 0.3 {}
T {buffers} 420 -620 0 0 0.3 0.3 {}
T {SR latch} 860 -620 0 0 0.3 0.3 {}
T {MGN1, MGN2: strobe gate, series pair
MGP1, MGP2: strobe gate} -1040 480 0 0 0.2 0.2 {}
T {MCN, MCP: drives the tail
and four reset gates} -460 300 0 0 0.2 0.2 {}
T {tail, fast pull-down of the pair source} 60 50 0 0 0.2 0.2 {}
T {M1, M2: 144 um2, the pair
sets most of the offset} -440 -20 0 0 0.2 0.2 {}
T {M3, M4: latch nmos, 4 um2, its offset
is divided by the pair gain} 160 -200 0 0 0.2 0.2 {}
T {M5, M6: latch pmos, 2.4 um2,
acts late in the decision} -60 -470 0 0 0.2 0.2 {}
T {MR1, MR2: output reset} -360 -470 0 1 0.2 0.2 {}
T {MR3, MR4: inner reset,
small to limit the clock kick} -640 -280 0 0 0.2 0.2 {}
T {MIN1, MIP1, MIN2, MIP2: buffer, same load
on both outputs in any latch state} 660 180 0 0 0.2 0.2 {}
T {MSN1 to MSN4: sr latch nor, minimum
MSP1 to MSP4: sr latch nor, series pmos} 760 0 0 0 0.2 0.2 {}
C {iopin.sym} -1100 -500 0 1 {name=p1 lab=vddl}
C {iopin.sym} -1100 600 0 1 {name=p2 lab=gnd}
C {ipin.sym} -1100 -80 0 0 {name=p3 lab=inp}
C {ipin.sym} -1100 -20 0 0 {name=p4 lab=inn}
C {ipin.sym} -1100 240 0 0 {name=p5 lab=cal_clk}
C {ipin.sym} -1100 440 0 0 {name=p6 lab=cal_en}
C {opin.sym} 1600 0 0 0 {name=p7 lab=cmp}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 290 0 0 {name=MGN1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 390 0 0 {name=MGN2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 150 0 0 {name=MGP1 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 150 0 0 {name=MGP2 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 290 0 0 {name=MCN model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 150 0 0 {name=MCP model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 40 0 0 {name=MT model=sg13_lv_nmos spiceprefix=X w=32u l=0.13u ng=4 m=1 as=8.16p ad=5.44p ps=50.04u pd=33.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -80 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=144u l=1u ng=16 m=1 as=27.54p ad=24.48p ps=168.1u pd=149.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -80 0 1 {name=M2 model=sg13_lv_nmos spiceprefix=X w=144u l=1u ng=16 m=1 as=27.54p ad=24.48p ps=168.1u pd=149.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -220 0 1 {name=M3 model=sg13_lv_nmos spiceprefix=X w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -220 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -380 0 1 {name=M5 model=sg13_lv_pmos spiceprefix=X w=8u l=0.3u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -380 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X w=8u l=0.3u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -380 0 0 {name=MR1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -380 0 1 {name=MR2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -180 0 0 {name=MR3 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -180 0 1 {name=MR4 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 130 0 0 {name=MIN1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 0 0 {name=MIP1 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -200 0 0 {name=MIN2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -330 0 0 {name=MIP2 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -100 0 0 {name=MSN1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -100 0 1 {name=MSN2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -380 0 0 {name=MSP1 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -280 0 1 {name=MSP2 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 1 {name=MSN3 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MSN4 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -380 0 1 {name=MSP3 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -280 0 0 {name=MSP4 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -1100 -500 1380 -500 {}
N -120 -410 -120 -500 {}
N 120 -410 120 -500 {}
N -280 -410 -280 -500 {}
N 280 -410 280 -500 {}
N 600 -360 600 -500 {}
N 800 -410 800 -500 {}
N 1380 -410 1380 -500 {}
N -1100 600 600 600 {}
N -860 420 -860 600 {}
N -500 320 -500 600 {}
N 0 70 0 600 {}
N 600 160 600 600 {}
N -1100 240 -920 240 {}
N -900 150 -920 150 {}
N -920 150 -920 290 {}
N -920 290 -900 290 {}
N -1100 440 -920 440 {}
N -920 440 -920 390 {}
N -920 390 -900 390 {}
N -860 180 -860 210 {}
N -860 210 -700 210 {}
N -700 210 -700 180 {}
N -860 210 -860 260 {}
N -860 320 -860 360 {}
N -700 210 -560 210 {}
N -540 150 -560 150 {}
N -560 150 -560 290 {}
N -560 290 -540 290 {}
N -500 180 -500 260 {}
N -500 220 -440 220 {}
N -440 220 -440 40 {}
N -440 40 -40 40 {}
N -120 -50 -120 0 {}
N -120 0 120 0 {}
N 120 0 120 -50 {}
N 0 0 0 10 {}
N -1100 -80 -160 -80 {}
N -1100 -20 -1000 -20 {}
N 160 -80 200 -80 {}
N -120 -110 -120 -190 {}
N 120 -110 120 -190 {}
N -120 -350 -120 -250 {}
N 120 -350 120 -250 {}
N -80 -380 -60 -380 {}
N -60 -380 -60 -220 {}
N -60 -220 -80 -220 {}
N 80 -380 60 -380 {}
N 60 -380 60 -220 {}
N 60 -220 80 -220 {}
N -60 -300 120 -300 {}
N 60 -280 -120 -280 {}
N -280 -350 -120 -350 {}
N 280 -350 120 -350 {}
N -400 -150 -120 -150 {}
N 400 -150 120 -150 {}
N 120 -265 560 -265 {}
N 560 -330 560 -200 {}
N 600 -300 600 -230 {}
N 560 0 540 0 {}
N 540 0 540 130 {}
N 540 130 560 130 {}
N 600 30 600 100 {}
N 600 65 660 65 {}
N 600 -265 740 -265 {}
N 760 -380 740 -380 {}
N 740 -380 740 -100 {}
N 740 -100 760 -100 {}
N 800 -350 800 -310 {}
N 800 -250 800 -160 {}
N 800 -160 960 -160 {}
N 960 -160 960 -130 {}
N 800 -160 800 -130 {}
N 840 -280 1040 -280 {}
N 1040 -280 1040 -100 {}
N 1040 -100 1000 -100 {}
N 1420 -380 1440 -380 {}
N 1440 -380 1440 -100 {}
N 1440 -100 1420 -100 {}
N 1440 -240 1500 -240 {}
N 1380 -350 1380 -310 {}
N 1380 -250 1380 -160 {}
N 1380 -160 1220 -160 {}
N 1220 -160 1220 -130 {}
N 1380 -160 1380 -130 {}
N 1220 -160 1220 -200 {}
N 1220 -200 1040 -200 {}
N 1340 -280 1160 -280 {}
N 1160 -280 1160 -100 {}
N 1160 -100 1180 -100 {}
N 960 -160 1160 -160 {}
N 1160 -100 1160 0 {}
N 1160 0 1600 0 {}
C {lab_pin.sym} -860 120 0 0 {name=l1 lab=vddl}
C {lab_pin.sym} -700 120 0 0 {name=l2 lab=vddl}
C {lab_pin.sym} -500 120 0 0 {name=l3 lab=vddl}
C {lab_pin.sym} -400 -210 0 0 {name=l4 lab=vddl}
C {lab_pin.sym} 400 -210 0 1 {name=l5 lab=vddl}
C {lab_pin.sym} 600 -30 0 0 {name=l6 lab=vddl}
C {lab_pin.sym} -860 150 0 1 {name=l7 lab=vddl}
C {lab_pin.sym} -700 150 0 1 {name=l8 lab=vddl}
C {lab_pin.sym} -500 150 0 1 {name=l9 lab=vddl}
C {lab_pin.sym} -120 -380 0 0 {name=l10 lab=vddl}
C {lab_pin.sym} 120 -380 0 1 {name=l11 lab=vddl}
C {lab_pin.sym} -280 -380 0 1 {name=l12 lab=vddl}
C {lab_pin.sym} 280 -380 0 0 {name=l13 lab=vddl}
C {lab_pin.sym} -400 -180 0 1 {name=l14 lab=vddl}
C {lab_pin.sym} 400 -180 0 0 {name=l15 lab=vddl}
C {lab_pin.sym} 600 0 0 1 {name=l16 lab=vddl}
C {lab_pin.sym} 600 -330 0 1 {name=l17 lab=vddl}
C {lab_pin.sym} 800 -380 0 1 {name=l18 lab=vddl}
C {lab_pin.sym} 800 -280 0 0 {name=l19 lab=vddl}
C {lab_pin.sym} 1380 -380 0 0 {name=l20 lab=vddl}
C {lab_pin.sym} 1380 -280 0 1 {name=l21 lab=vddl}
C {lab_pin.sym} -860 290 0 1 {name=l22 lab=gnd}
C {lab_pin.sym} -860 390 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} -500 290 0 1 {name=l24 lab=gnd}
C {lab_pin.sym} 0 40 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} -120 -80 0 1 {name=l26 lab=gnd}
C {lab_pin.sym} 120 -80 0 0 {name=l27 lab=gnd}
C {lab_pin.sym} -120 -220 0 0 {name=l28 lab=gnd}
C {lab_pin.sym} 120 -220 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 600 130 0 1 {name=l30 lab=gnd}
C {lab_pin.sym} 600 -200 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 800 -100 0 1 {name=l32 lab=gnd}
C {lab_pin.sym} 960 -100 0 0 {name=l33 lab=gnd}
C {lab_pin.sym} 1380 -100 0 0 {name=l34 lab=gnd}
C {lab_pin.sym} 1220 -100 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 600 -170 0 1 {name=l36 lab=gnd}
C {lab_pin.sym} 800 -70 0 1 {name=l37 lab=gnd}
C {lab_pin.sym} 960 -70 0 0 {name=l38 lab=gnd}
C {lab_pin.sym} 1380 -70 0 0 {name=l39 lab=gnd}
C {lab_pin.sym} 1220 -70 0 1 {name=l40 lab=gnd}
C {lab_pin.sym} -740 150 0 0 {name=l41 lab=cal_en}
C {lab_wire.sym} -780 210 0 0 {name=l42 lab=nck}
C {lab_wire.sym} -860 340 0 1 {name=l43 lab=gx}
C {lab_wire.sym} -470 220 0 0 {name=l44 lab=ck}
C {lab_wire.sym} 60 0 0 0 {name=l45 lab=s}
C {lab_pin.sym} -1000 -20 0 1 {name=l46 lab=inn}
C {lab_pin.sym} 200 -80 0 1 {name=l47 lab=inn}
C {lab_wire.sym} -120 -330 0 0 {name=l48 lab=on}
C {lab_wire.sym} 120 -330 0 1 {name=l49 lab=op}
C {lab_wire.sym} -120 -130 0 0 {name=l50 lab=d1}
C {lab_wire.sym} 120 -130 0 1 {name=l51 lab=d2}
C {lab_pin.sym} -320 -380 0 0 {name=l52 lab=ck}
C {lab_pin.sym} -440 -180 0 0 {name=l53 lab=ck}
C {lab_pin.sym} 320 -380 0 1 {name=l54 lab=ck}
C {lab_pin.sym} 440 -180 0 1 {name=l55 lab=ck}
C {lab_pin.sym} 540 65 0 0 {name=l56 lab=on}
C {lab_pin.sym} 660 65 0 1 {name=l57 lab=ss}
C {lab_wire.sym} 600 -250 0 1 {name=l58 lab=rs}
C {lab_wire.sym} 800 -330 0 1 {name=l59 lab=sx1}
C {lab_pin.sym} 1500 -240 0 1 {name=l60 lab=ss}
C {lab_wire.sym} 1380 -330 0 0 {name=l61 lab=sx2}
C {lab_wire.sym} 880 -160 0 0 {name=l62 lab=cmp}
C {lab_wire.sym} 1300 -160 0 1 {name=l63 lab=cmpb}
