v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 100 -100 100 -100 -20 {}
B 5 117.5 -2.5 122.5 2.5 {name=vcc dir=inout}
L 4 120 0 100 0 {}
T {vcc} 90 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=gnd dir=inout}
L 4 120 20 100 20 {}
T {gnd} 90 14 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vgp dir=in}
L 4 -120 0 -100 0 {}
T {vgp} -90 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=en dir=in}
L 4 -120 20 -100 20 {}
T {en} -90 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=clk_in dir=in}
L 4 -120 40 -100 40 {}
T {clk_in} -90 34 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=ck dir=out}
L 4 120 40 100 40 {}
T {ck} 90 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=ckb dir=out}
L 4 120 60 100 60 {}
T {ckb} 90 54 0 1 0.2 0.2 {}
T {@symname} -40 84 0 0 0.25 0.25 {}
T {@name} -40 -36 0 0 0.25 0.25 {}
