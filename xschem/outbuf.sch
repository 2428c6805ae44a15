v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {outbuf: emitter followers from the divider to the output pads} -300 -540 0 0 0.5 0.5 {}
T {each follower is four unit instances, since the kit draws one area factor per instance} -300 -480 0 0 0.25 0.25 {}
T {unit of four, 0.75 mA
for low output impedance} 30 -305 0 0 0.2 0.2 {}
T {unit of four} 190 -305 0 0 0.2 0.2 {}
T {unit of four} 350 -305 0 0 0.2 0.2 {}
T {unit of four} 510 -305 0 0 0.2 0.2 {}
T {same as QPA} 30 20 0 0 0.2 0.2 {}
T {unit of four} 190 20 0 0 0.2 0.2 {}
T {unit of four} 350 20 0 0 0.2 0.2 {}
T {unit of four} 510 20 0 0 0.2 0.2 {}
T {480 ohm sink, 3 mA at 1.43 V} 700 -40 0 1 0.2 0.2 {}
T {480 ohm sink, 3 mA at 1.43 V} 620 260 0 1 0.2 0.2 {}
T {about 8 ohm, 50 mV at 6 mA} 660 420 0 1 0.2 0.2 {}
C {iopin.sym} -300 -320 0 1 {name=p1 lab=vcc}
C {iopin.sym} -300 480 0 1 {name=p2 lab=gnd}
C {ipin.sym} -300 400 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -150 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 170 0 0 {name=p5 lab=inn}
C {opin.sym} 800 -110 0 0 {name=p6 lab=outp}
C {opin.sym} 800 210 0 0 {name=p7 lab=outn}
C {sg13g2_pr/npn13G2.sym} 0 -220 0 0 {name=QPA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 160 -220 0 0 {name=QPB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 320 -220 0 0 {name=QPC model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 480 -220 0 0 {name=QPD model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=QNA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 160 100 0 0 {name=QNB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 320 100 0 0 {name=QNC model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 480 100 0 0 {name=QND model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 720 -50 0 0 {name=RP model=rppd spiceprefix=X body=gnd w=2u l=3.41u m=1 b=0}
C {sg13g2_pr/rppd.sym} 640 270 0 0 {name=RN model=rppd spiceprefix=X body=gnd w=2u l=3.41u m=1 b=0}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=MF model=sg13_hv_nmos spiceprefix=X w=200u l=0.45u ng=20 m=1 as=41p ad=38p ps=90u pd=84u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -300 -320 20 -320 {}
N 20 -320 180 -320 {}
N 180 -320 340 -320 {}
N 340 -320 500 -320 {}
N 20 -320 20 -250 {}
N 180 -320 180 -250 {}
N 340 -320 340 -250 {}
N 500 -320 500 -250 {}
N -300 -150 -20 -150 {}
N -20 -150 140 -150 {}
N 140 -150 300 -150 {}
N 300 -150 460 -150 {}
N -20 -220 -20 -150 {}
N 140 -220 140 -150 {}
N 300 -220 300 -150 {}
N 460 -220 460 -150 {}
N 20 -190 20 -110 {}
N 180 -190 180 -110 {}
N 340 -190 340 -110 {}
N 500 -190 500 -110 {}
N 20 -110 180 -110 {}
N 180 -110 340 -110 {}
N 340 -110 500 -110 {}
N 500 -110 720 -110 {}
N 720 -110 800 -110 {}
N 720 -110 720 -80 {}
C {lab_pin.sym} 20 -220 0 1 {name=l1 lab=gnd}
C {lab_pin.sym} 180 -220 0 1 {name=l2 lab=gnd}
C {lab_pin.sym} 340 -220 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 500 -220 0 1 {name=l4 lab=gnd}
N 20 10 180 10 {}
N 180 10 340 10 {}
N 340 10 500 10 {}
N 20 10 20 70 {}
N 180 10 180 70 {}
N 340 10 340 70 {}
N 500 10 500 70 {}
C {lab_pin.sym} 20 10 0 0 {name=l5 lab=vcc}
N -300 170 -20 170 {}
N -20 170 140 170 {}
N 140 170 300 170 {}
N 300 170 460 170 {}
N -20 100 -20 170 {}
N 140 100 140 170 {}
N 300 100 300 170 {}
N 460 100 460 170 {}
N 20 130 20 210 {}
N 180 130 180 210 {}
N 340 130 340 210 {}
N 500 130 500 210 {}
N 20 210 180 210 {}
N 180 210 340 210 {}
N 340 210 500 210 {}
N 500 210 640 210 {}
N 640 210 800 210 {}
N 640 210 640 240 {}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=gnd}
C {lab_pin.sym} 180 100 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 340 100 0 1 {name=l8 lab=gnd}
C {lab_pin.sym} 500 100 0 1 {name=l9 lab=gnd}
N 720 -20 720 340 {}
N 640 300 640 340 {}
N 640 340 720 340 {}
N 720 340 720 370 {}
C {lab_pin.sym} 720 340 0 1 {name=l10 lab=gsw}
N -300 400 680 400 {}
N 720 430 720 480 {}
N -300 480 720 480 {}
C {lab_pin.sym} 720 400 0 1 {name=l11 lab=gnd}
