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
B 5 117.5 -2.5 122.5 2.5 {name=vddl dir=inout}
L 4 120 0 100 0 {}
T {vddl} 90 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=gnd dir=inout}
L 4 120 20 100 20 {}
T {gnd} 90 14 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in}
L 4 -120 0 -100 0 {}
T {inp} -90 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
L 4 -120 20 -100 20 {}
T {inn} -90 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=cal_clk dir=in}
L 4 -120 40 -100 40 {}
T {cal_clk} -90 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=cal_en dir=in}
L 4 -120 60 -100 60 {}
T {cal_en} -90 54 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=cmp dir=out}
L 4 120 40 100 40 {}
T {cmp} 90 34 0 1 0.2 0.2 {}
T {@symname} -40 84 0 0 0.25 0.25 {}
T {@name} -40 -36 0 0 0.25 0.25 {}
