v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {detfilt: summing loads, RC filter, level shift and pMOS pair of the quadrature detector} -1400 -900 0 0 0.5 0.5 {}
T {P channel left, N channel right, mirror images; the pMOS pair in the middle} -1400 -830 0 0 0.25 0.25 {}
T {RLP, RLN: 200 ohm for the two cells' 4 mA, 4000 um2 for matching} -1360 -700 0 0 0.2 0.2 {}
T {CRP, CRN: 4 pF, 0.8 ns with the load;
with rfp it holds the 16 GHz ripple at the
comparator to that of 0.5 pF and 1 kohm} -1360 -420 0 0 0.2 0.2 {}
T {RFP, RFN: about 270 ohm filter resistor,
no dc current, under 1 ns with the follower gate} -900 -700 0 0 0.2 0.2 {}
T {CFP, CFN: 0.5 pF} -900 -640 0 0 0.2 0.2 {}
T {MSP, MSN: 1600 um2, 0.18 mV vth sigma; W/L 100 for 3 mS,
the pair gates' pole; the 0.08 % length spread acts on
half the overdrive of W/L 25} -1360 -170 0 0 0.2 0.2 {}
T {RSP, RSN: 1.8 kohm sink, about 510 uA,
pulls the pair gates down from vcc at wake} -480 -180 0 0 0.2 0.2 {}
T {MUP, MUN: power-down pull-up, lifts the pair gates in a few ns} 560 -700 0 0 0.2 0.2 {}
T {MPP, MPN: 896 um2, 0.15 mV vth sigma;
2.8 pF of gate, the pole at sp; W/L 114 for gain} -240 -100 0 1 0.2 0.2 {}
T {1.1 kohm tail, about 360 uA; no bias line, so nothing waits for one at wake} 40 -480 0 0 0.2 0.2 {}
T {ROP, RON: 3.3 kohm, 0.59 V at 180 uA,
200 um2 for matching} -140 40 0 0 0.2 0.2 {}
T {about 14 ohm, 14 mV at 1 mA} 100 200 0 0 0.2 0.2 {}
T {the pair's wells sit on vcc: on its tail node they would add
20 pF to recharge at every wake} 240 -300 0 0 0.2 0.2 {}
T {the output loads return to gnd, so the comparator
inputs sit at 0 V in power-down} 240 40 0 0 0.2 0.2 {}
T {power-down: the follower outputs are held at vcc,
which turns the pair off and leaves no path} 560 -780 0 0 0.2 0.2 {}
C {iopin.sym} -1400 -600 0 1 {name=p1 lab=vcc}
C {iopin.sym} -1400 500 0 1 {name=p2 lab=gnd}
C {ipin.sym} -1400 300 0 0 {name=p3 lab=en}
C {iopin.sym} -1400 -300 0 1 {name=p4 lab=inp}
C {iopin.sym} -1400 -240 0 1 {name=p5 lab=inn}
C {opin.sym} 1400 -120 0 0 {name=p6 lab=outp}
C {opin.sym} 1400 -60 0 0 {name=p7 lab=outn}
C {sg13g2_pr/rppd.sym} -1100 -480 0 0 {name=RLP model=rppd spiceprefix=X body=gnd w=72u l=55u m=1 b=0}
C {sg13g2_pr/rppd.sym} 1100 -480 0 0 {name=RLN model=rppd spiceprefix=X body=gnd w=72u l=55u m=1 b=0}
C {sg13g2_pr/cap_cmim.sym} -980 -480 2 0 {name=CRP model=cap_cmim spiceprefix=X w=51u l=51u m=1}
C {sg13g2_pr/cap_cmim.sym} 980 -480 2 0 {name=CRN model=cap_cmim spiceprefix=X w=51u l=51u m=1}
C {sg13g2_pr/rppd.sym} -820 -450 3 0 {name=RFP model=rppd spiceprefix=X body=gnd w=1u l=0.95u m=1 b=0}
C {sg13g2_pr/rppd.sym} 820 -450 1 0 {name=RFN model=rppd spiceprefix=X body=gnd w=1u l=0.95u m=1 b=0}
C {sg13g2_pr/cap_cmim.sym} -700 -520 2 0 {name=CFP model=cap_cmim spiceprefix=X w=18u l=18u m=1}
C {sg13g2_pr/cap_cmim.sym} 700 -520 2 0 {name=CFN model=cap_cmim spiceprefix=X w=18u l=18u m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 -450 0 0 {name=MSP model=sg13_hv_nmos spiceprefix=X w=400u l=4u ng=40 m=1 as=71.4p ad=68p ps=434.3u pd=413.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -450 0 1 {name=MSN model=sg13_hv_nmos spiceprefix=X w=400u l=4u ng=40 m=1 as=71.4p ad=68p ps=434.3u pd=413.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} -540 -250 0 0 {name=RSP model=rppd spiceprefix=X body=gnd w=8u l=55u m=1 b=0}
C {sg13g2_pr/rppd.sym} 540 -250 0 0 {name=RSN model=rppd spiceprefix=X body=gnd w=8u l=55u m=1 b=0}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -200 0 0 {name=MPP model=sg13_hv_pmos spiceprefix=X w=320u l=2.8u ng=32 m=1 as=57.8p ad=54.4p ps=351.6u pd=330.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 1 {name=MPN model=sg13_hv_pmos spiceprefix=X w=320u l=2.8u ng=32 m=1 as=57.8p ad=54.4p ps=351.6u pd=330.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RT model=rppd spiceprefix=X body=gnd w=2u l=8.2u m=1 b=0}
C {sg13g2_pr/rppd.sym} 180 -50 0 0 {name=ROP model=rppd spiceprefix=X body=gnd w=4u l=50u m=1 b=0}
C {sg13g2_pr/rppd.sym} -180 -50 0 0 {name=RON model=rppd spiceprefix=X body=gnd w=4u l=50u m=1 b=0}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -480 0 0 {name=MUP model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -480 0 1 {name=MUN model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 200 0 0 {name=MF model=sg13_hv_nmos spiceprefix=X w=120u l=0.45u ng=12 m=1 as=23.8p ad=20.4p ps=144.8u pd=124.1u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -1100 -510 -1100 -600 {}
N -980 -510 -980 -600 {}
N -700 -550 -700 -600 {}
N -540 -480 -540 -600 {}
N -360 -510 -360 -600 {}
N -1100 -450 -980 -450 {}
N -980 -450 -850 -450 {}
N -790 -450 -580 -450 {}
N -700 -490 -700 -450 {}
N -540 -420 -540 -280 {}
N -360 -450 -360 -330 {}
N -360 -330 -540 -330 {}
N -540 -330 -240 -330 {}
N -240 -330 -240 -200 {}
N -240 -200 -220 -200 {}
N -180 -230 -180 -260 {}
N -180 -260 0 -260 {}
N -180 -170 -180 -80 {}
N -180 -20 -180 20 {}
N -540 -220 -540 100 {}
N -540 100 0 100 {}
N 1100 -510 1100 -600 {}
N 980 -510 980 -600 {}
N 700 -550 700 -600 {}
N 540 -480 540 -600 {}
N 360 -510 360 -600 {}
N 1100 -450 980 -450 {}
N 980 -450 850 -450 {}
N 790 -450 580 -450 {}
N 700 -490 700 -450 {}
N 540 -420 540 -280 {}
N 360 -450 360 -330 {}
N 360 -330 540 -330 {}
N 540 -330 240 -330 {}
N 240 -330 240 -200 {}
N 240 -200 220 -200 {}
N 180 -230 180 -260 {}
N 180 -260 0 -260 {}
N 180 -170 180 -80 {}
N 180 -20 180 20 {}
N 540 -220 540 100 {}
N 540 100 0 100 {}
N -1400 -600 1100 -600 {}
N -1400 -300 -1100 -300 {}
N -1100 -300 -1100 -450 {}
N -1400 -240 -1300 -240 {}
N 1100 -450 1100 -300 {}
N 180 -120 1400 -120 {}
N 1300 -60 1400 -60 {}
N 0 -430 0 -600 {}
N 0 -370 0 -260 {}
N 0 100 0 170 {}
N 0 230 0 500 {}
N -1400 300 -100 300 {}
N -100 300 -100 200 {}
N -100 200 -40 200 {}
N -1400 500 0 500 {}
C {lab_wire.sym} -700 -450 0 0 {name=l1 lab=fp}
C {lab_pin.sym} -540 -450 0 1 {name=l2 lab=gnd}
C {lab_pin.sym} -360 -480 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} -400 -480 0 0 {name=l4 lab=en}
C {lab_wire.sym} -540 -380 0 0 {name=l5 lab=sp}
C {lab_pin.sym} -180 -200 0 1 {name=l6 lab=vcc}
C {lab_pin.sym} -180 20 0 0 {name=l7 lab=gnd}
C {lab_wire.sym} 700 -450 0 1 {name=l8 lab=fn}
C {lab_pin.sym} 540 -450 0 0 {name=l9 lab=gnd}
C {lab_pin.sym} 360 -480 0 0 {name=l10 lab=vcc}
C {lab_pin.sym} 400 -480 0 1 {name=l11 lab=en}
C {lab_wire.sym} 540 -380 0 1 {name=l12 lab=sn}
C {lab_pin.sym} 180 -200 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 180 20 0 1 {name=l14 lab=gnd}
C {lab_pin.sym} -1300 -240 0 1 {name=l15 lab=inn}
C {lab_pin.sym} 1100 -300 0 1 {name=l16 lab=inn}
C {lab_wire.sym} 180 -120 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 1300 -60 0 0 {name=l18 lab=outn}
C {lab_wire.sym} -180 -120 0 1 {name=l19 lab=outn}
C {lab_wire.sym} 0 -300 0 1 {name=l20 lab=pt}
C {lab_wire.sym} 0 130 0 1 {name=l21 lab=lg}
C {lab_pin.sym} 0 200 0 1 {name=l22 lab=gnd}
