v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {sampler_load: the cdr sampler's input pair and its wiring} -400 -420 0 0 0.5 0.5 {}
T {for benches only; en low is the cdr idle} -400 -360 0 0 0.25 0.25 {}
T {CWP, CWN: about 200 um
of route to the sampler} -260 60 0 1 0.2 0.2 {}
T {QP, QN: sampler input pair} 380 -30 0 0 0.2 0.2 {}
T {RCP, RCN: 200 ohm loads} 380 -140 0 0 0.2 0.2 {}
T {600 ohm tail, about 1 mA} 300 90 0 0 0.2 0.2 {}
T {idle switch} 300 200 0 0 0.2 0.2 {}
C {iopin.sym} -400 -240 0 1 {name=p1 lab=vs}
C {iopin.sym} -400 300 0 1 {name=p2 lab=gnd}
C {ipin.sym} -400 210 0 0 {name=p3 lab=en}
C {ipin.sym} -400 0 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 100 0 0 {name=p5 lab=inn}
C {sg13g2_pr/cap_cpara.sym} -200 30 0 0 {name=CWP model=cparasitic spiceprefix=X C=40f}
C {sg13g2_pr/cap_cpara.sym} 500 30 0 0 {name=CWN model=cparasitic spiceprefix=X C=40f}
C {sg13g2_pr/npn13G2.sym} 60 0 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 300 0 0 1 {name=QN model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} 80 -120 0 0 {name=RCP model=rppd spiceprefix=X body=gnd w=2u l=2.6u m=1 b=0}
C {sg13g2_pr/rppd.sym} 280 -120 0 0 {name=RCN model=rppd spiceprefix=X body=gnd w=2u l=2.6u m=1 b=0}
C {sg13g2_pr/rppd.sym} 170 100 0 0 {name=RT model=rppd spiceprefix=X body=gnd w=1u l=2.2u m=1 b=0}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 210 0 0 {name=MT model=sg13_hv_nmos spiceprefix=X w=20u l=0.45u ng=2 m=1 as=3.4p ad=3.8p ps=22u pd=21u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -400 -240 280 -240 {}
N 280 -240 280 -150 {}
N 80 -150 80 -240 {}
N 80 -90 80 -30 {}
N 280 -90 280 -30 {}
N -400 0 40 0 {}
N -200 60 -200 300 {}
N 320 0 500 0 {}
N 500 60 500 300 {}
N -400 100 -340 100 {}
N 80 30 80 50 {}
N 80 50 280 50 {}
N 280 50 280 30 {}
N 170 50 170 70 {}
N 170 130 170 180 {}
N -400 210 130 210 {}
N 170 240 170 300 {}
N -400 300 500 300 {}
C {lab_wire.sym} 80 -50 0 1 {name=l1 lab=cp}
C {lab_wire.sym} 280 -50 0 0 {name=l2 lab=cn}
C {lab_pin.sym} 500 0 0 1 {name=l3 lab=inn}
C {lab_pin.sym} -340 100 0 1 {name=l4 lab=inn}
C {lab_pin.sym} 80 0 0 1 {name=l5 lab=gnd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gnd}
C {lab_wire.sym} 170 50 0 0 {name=l7 lab=t}
C {lab_wire.sym} 170 165 0 1 {name=l8 lab=ts}
C {lab_pin.sym} 170 210 0 1 {name=l9 lab=gnd}
