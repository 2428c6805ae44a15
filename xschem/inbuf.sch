v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {inbuf: two-stage limiting input buffer for the 16 GHz clock} -1000 -660 0 0 0.5 0.5 {}
T {the second stage's tail is an nmos mirror fed from the bias cell's pmos line vgp: no hbt in the
reference path, so none sees its collector high while its emitter falls at wake, and the
reference current falls, not rises, when the bias lines are pulled up on entry} -1000 -600 0 0 0.25 0.25 {}
T {input coupling and bias} -960 -480 0 0 0.3 0.3 {}
T {first limiter stage} -20 -480 0 0 0.3 0.3 {}
T {second limiter stage} 500 -480 0 0 0.3 0.3 {}
T {followers} 1020 -480 0 0 0.3 0.3 {}
T {footer and power-down} 1150 500 0 0 0.3 0.3 {}
T {400 fF, corner near 100 MHz
with 4 kohm, 1.6 ns to wake} -960 30 0 0 0.2 0.2 {}
T {4 kohm dc feed} -505 -85 0 0 0.2 0.2 {}
T {equal base-current drop
on both sides} -325 -85 0 0 0.2 0.2 {}
T {400 fF, same time constant as the
input side, unswitched so wake
does not kick it} -300 180 0 0 0.2 0.2 {}
T {5 kohm, vb1 at 0.8 vcc
keeps q1 under 1.5 V} -740 -350 0 1 0.2 0.2 {}
T {20 kohm,
100 uA divider} -740 -160 0 1 0.2 0.2 {}
T {300 fF, quiet divider tap,
unswitched so wake does
not kick it} -960 -150 0 0 0.2 0.2 {}
T {Q1, Q2: 1 mA each at balance} 0 45 0 1 0.2 0.2 {}
T {RL1N, RL1P: 200 ohm, 400 mV,
switches the second stage fully} 200 -400 0 0 0.2 0.2 {}
T {550 ohm tail, 2 mA; a resistor
because an hbt sink here
sees 1.5 V at wake} 85 250 0 1 0.2 0.2 {}
T {Q3, Q4: second limiter
stage, dc coupled} 760 65 0 0 0.2 0.2 {}
T {RL2N, RL2P: 250 ohm, 500 mV limited
swing for the emitter drive} 760 -400 0 0 0.2 0.2 {}
T {1.81 mA sets the limited swing;
an nmos takes the 1.9 V that
an hbt sink sees at wake} 710 130 0 0 0.2 0.2 {}
T {eight vgp units of 2u/2u,
170 uA at tt; off in power-down,
where vgp is at vcc} 290 115 0 1 0.2 0.2 {}
T {mirror diode, one finger against
the tail's twelve of 8u: 1.82 mA
at tt, 1.81 with the former
hbt reference} 200 340 0 0 0.2 0.2 {}
T {the open footer's node grounds
the mirror gate in power-down
and holds the tail off until
the footer closes at wake} 540 335 0 0 0.2 0.2 {}
T {QFP, QFN: follower
into four coupling caps} 1000 -300 0 0 0.2 0.2 {}
T {RFP, RFN: 740 ohm, 2 mA sink slews
the coupling caps at 16 GHz} 965 200 0 1 0.2 0.2 {}
T {5 kohm, slows the footer edge
so the tails follow gsw down} 900 420 0 0 0.2 0.2 {}
T {lifts the switched ground to vcc
in power-down, about 1 kohm:
through 25 kohm the 4 pF of coupling
caps settle for 100 ns} 1480 260 0 0 0.2 0.2 {}
T {about 8 ohm, 50 mV at 7 mA} 1400 400 0 0 0.2 0.2 {}
C {iopin.sym} -1000 -420 0 1 {name=p1 lab=vcc}
C {iopin.sym} -1000 480 0 1 {name=p2 lab=gnd}
C {ipin.sym} -1000 240 0 0 {name=p3 lab=vgp}
C {ipin.sym} -1000 390 0 0 {name=p4 lab=en}
C {ipin.sym} -1000 0 0 0 {name=p5 lab=clk_in}
C {opin.sym} 1500 80 0 0 {name=p6 lab=ck}
C {opin.sym} 1500 40 0 0 {name=p7 lab=ckb}
C {sg13g2_pr/cap_cmim.sym} -760 0 3 0 {name=CIN model=cap_cmim spiceprefix=X w=16.3u l=16.3u m=1}
C {sg13g2_pr/rppd.sym} -520 -150 0 0 {name=RINP model=rppd spiceprefix=X body=gnd w=0.5u l=7.51u m=1 b=0}
C {sg13g2_pr/rppd.sym} -340 -150 0 0 {name=RINN model=rppd spiceprefix=X body=gnd w=0.5u l=7.51u m=1 b=0}
C {sg13g2_pr/cap_cmim.sym} -200 130 0 0 {name=CBYP model=cap_cmim spiceprefix=X w=16.3u l=16.3u m=1}
C {sg13g2_pr/rppd.sym} -720 -330 0 0 {name=RTOP model=rppd spiceprefix=X body=gnd w=0.5u l=9.46u m=1 b=0}
C {sg13g2_pr/rppd.sym} -720 -190 0 0 {name=RBOT model=rppd spiceprefix=X body=gnd w=0.5u l=38.6u m=1 b=0}
C {sg13g2_pr/cap_cmim.sym} -860 -210 0 0 {name=CVB model=cap_cmim spiceprefix=X w=14u l=14u m=1}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 200 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} 20 -250 0 0 {name=RL1N model=rppd spiceprefix=X body=gnd w=4u l=2.8u m=1 b=0}
C {sg13g2_pr/rppd.sym} 180 -250 0 0 {name=RL1P model=rppd spiceprefix=X body=gnd w=4u l=2.8u m=1 b=0}
C {sg13g2_pr/rppd.sym} 100 210 0 0 {name=RT1 model=rppd spiceprefix=X body=gnd w=2u l=4.1u m=1 b=0}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} 540 -250 0 0 {name=RL2N model=rppd spiceprefix=X body=gnd w=4u l=3.6u m=1 b=0}
C {sg13g2_pr/rppd.sym} 740 -250 0 0 {name=RL2P model=rppd spiceprefix=X body=gnd w=4u l=3.6u m=1 b=0}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 150 0 0 {name=NT2 model=sg13_hv_nmos spiceprefix=X w=96u l=0.5u ng=12 m=1 as=19.0p ad=16.3p ps=116.8u pd=100.1u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 100 0 0 {name=PG model=sg13_hv_pmos spiceprefix=X w=16u l=2u ng=8 m=1 as=3.4p ad=2.72p ps=23.4u pd=18.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 200 0 0 {name=NTD model=sg13_hv_nmos spiceprefix=X w=9u l=0.5u ng=1 m=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 250 0 0 {name=MNG model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1160 0 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} 980 150 0 0 {name=RFP model=rppd spiceprefix=X body=gnd w=2u l=5.42u m=1 b=0}
C {sg13g2_pr/rppd.sym} 1180 150 0 0 {name=RFN model=rppd spiceprefix=X body=gnd w=2u l=5.42u m=1 b=0}
C {sg13g2_pr/rppd.sym} 1100 390 3 0 {name=RG model=rppd spiceprefix=X body=gnd w=0.5u l=9.6u m=1 b=0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 290 0 0 {name=MPU model=sg13_hv_pmos spiceprefix=X w=8u l=0.45u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 390 0 0 {name=MF model=sg13_hv_nmos spiceprefix=X w=200u l=0.45u ng=20 m=1 as=41p ad=38p ps=90u pd=84u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -1000 -420 -720 -420 {}
N -720 -420 20 -420 {}
N 20 -420 180 -420 {}
N 180 -420 540 -420 {}
N 540 -420 740 -420 {}
N 740 -420 980 -420 {}
N 980 -420 1180 -420 {}
N -1000 480 1300 480 {}
N 100 320 520 320 {}
N 520 320 980 320 {}
N 980 320 1180 320 {}
N 1180 320 1300 320 {}
N 1300 320 1400 320 {}
C {lab_pin.sym} 1300 320 0 0 {name=l1 lab=gsw}
N -720 -420 -720 -360 {}
N -720 -300 -720 -240 {}
N -720 -240 -720 -220 {}
N -720 -160 -720 -140 {}
C {lab_pin.sym} -720 -140 0 1 {name=l2 lab=gsw}
N -860 -240 -720 -240 {}
N -720 -240 -520 -240 {}
N -520 -240 -340 -240 {}
C {lab_wire.sym} -600 -240 0 0 {name=l3 lab=vb1}
C {lab_pin.sym} -860 -180 0 0 {name=l4 lab=gnd}
N -520 -240 -520 -180 {}
N -520 -120 -520 0 {}
N -340 -240 -340 -180 {}
N -340 -120 -340 100 {}
N -1000 0 -790 0 {}
N -730 0 -520 0 {}
N -520 0 -20 0 {}
C {lab_wire.sym} -620 0 0 0 {name=l5 lab=inp}
N -340 100 -200 100 {}
N -200 100 240 100 {}
N 240 100 240 0 {}
N 240 0 220 0 {}
C {lab_wire.sym} -260 100 0 0 {name=l6 lab=inn}
C {lab_pin.sym} -200 160 0 0 {name=l7 lab=gnd}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=gnd}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=gnd}
N 20 -420 20 -280 {}
N 20 -220 20 -120 {}
N 20 -120 20 -30 {}
N 180 -420 180 -280 {}
N 180 -220 180 -80 {}
N 180 -80 180 -30 {}
C {lab_pin.sym} 20 -120 0 0 {name=l10 lab=o1n}
C {lab_pin.sym} 180 -80 0 0 {name=l11 lab=o1p}
N 20 30 20 60 {}
N 180 30 180 60 {}
N 20 60 100 60 {}
N 100 60 180 60 {}
N 100 60 100 180 {}
N 100 240 100 320 {}
C {lab_pin.sym} 20 60 0 0 {name=l12 lab=t1}
N 180 -80 460 -80 {}
N 460 -80 460 0 {}
N 460 0 500 0 {}
N 20 -120 680 -120 {}
N 680 -120 680 0 {}
N 680 0 700 0 {}
C {lab_pin.sym} 540 0 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} 740 0 0 1 {name=l14 lab=gnd}
N 540 -420 540 -280 {}
N 540 -220 540 -160 {}
N 540 -160 540 -30 {}
N 740 -420 740 -280 {}
N 740 -220 740 -60 {}
N 740 -60 740 -30 {}
C {lab_pin.sym} 540 -160 0 0 {name=l15 lab=o2n}
C {lab_pin.sym} 740 -60 0 0 {name=l16 lab=o2p}
N 540 30 540 60 {}
N 740 30 740 60 {}
N 540 60 640 60 {}
N 640 60 740 60 {}
N 640 60 640 120 {}
C {lab_pin.sym} 740 60 0 1 {name=l17 lab=t2}
N 640 180 640 210 {}
C {lab_pin.sym} 640 210 0 1 {name=l18 lab=gnd}
C {lab_pin.sym} 640 150 0 1 {name=l19 lab=gnd}
N 400 70 400 40 {}
C {lab_pin.sym} 400 40 0 1 {name=l20 lab=vcc}
C {lab_pin.sym} 400 100 0 1 {name=l21 lab=vcc}
N 360 100 330 100 {}
C {lab_pin.sym} 330 100 0 0 {name=l22 lab=vgp}
N 400 130 400 150 {}
N 400 150 400 170 {}
N 360 200 340 200 {}
N 340 200 340 150 {}
N 340 150 400 150 {}
N 400 150 560 150 {}
N 560 150 600 150 {}
C {lab_wire.sym} 580 150 0 0 {name=l23 lab=ng}
N 400 230 400 250 {}
C {lab_pin.sym} 400 250 0 0 {name=l24 lab=gnd}
C {lab_pin.sym} 400 200 0 1 {name=l25 lab=gnd}
N 560 150 560 220 {}
N 520 250 520 320 {}
N 560 280 560 300 {}
C {lab_pin.sym} 560 300 0 1 {name=l26 lab=gnd}
C {lab_pin.sym} 560 250 0 1 {name=l27 lab=gnd}
N 740 -60 900 -60 {}
N 900 -60 900 0 {}
N 900 0 940 0 {}
N 540 -160 1100 -160 {}
N 1100 -160 1100 0 {}
N 1100 0 1140 0 {}
N 980 -420 980 -30 {}
N 1180 -420 1180 -30 {}
C {lab_pin.sym} 980 0 0 1 {name=l28 lab=gnd}
C {lab_pin.sym} 1180 0 0 1 {name=l29 lab=gnd}
N 980 30 980 80 {}
N 980 80 980 120 {}
N 980 180 980 320 {}
N 980 80 1500 80 {}
N 1180 30 1180 40 {}
N 1180 40 1180 120 {}
N 1180 180 1180 320 {}
N 1180 40 1500 40 {}
N -1000 390 1070 390 {}
N 1130 390 1260 390 {}
C {lab_wire.sym} 1220 390 0 0 {name=l30 lab=eng}
N 1300 320 1300 360 {}
N 1300 420 1300 480 {}
C {lab_pin.sym} 1300 390 0 1 {name=l31 lab=gnd}
N 1400 260 1400 240 {}
C {lab_pin.sym} 1400 240 0 1 {name=l32 lab=vcc}
C {lab_pin.sym} 1400 290 0 1 {name=l33 lab=vcc}
N 1360 290 1340 290 {}
C {lab_pin.sym} 1340 290 0 0 {name=l34 lab=en}
