v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 140 -100 140 -100 -20 {}
B 5 117.5 -2.5 122.5 2.5 {name=vcc dir=inout}
L 4 120 0 100 0 {}
T {vcc} 90 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=gsw dir=inout}
L 4 120 20 100 20 {}
T {gsw} 90 14 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vbn dir=in}
L 4 -120 0 -100 0 {}
T {vbn} -90 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inp dir=in}
L 4 -120 20 -100 20 {}
T {inp} -90 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=inn dir=in}
L 4 -120 40 -100 40 {}
T {inn} -90 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=outp dir=in}
L 4 -120 60 -100 60 {}
T {outp} -90 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=outn dir=in}
L 4 -120 80 -100 80 {}
T {outn} -90 74 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=tinp dir=out}
L 4 120 40 100 40 {}
T {tinp} 90 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=tinn dir=out}
L 4 120 60 100 60 {}
T {tinn} 90 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=toutp dir=out}
L 4 120 80 100 80 {}
T {toutp} 90 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=toutn dir=out}
L 4 120 100 100 100 {}
T {toutn} 90 94 0 1 0.2 0.2 {}
T {@symname} -40 124 0 0 0.25 0.25 {}
T {@name} -40 -36 0 0 0.25 0.25 {}
