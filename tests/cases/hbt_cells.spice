* cells for the netlist reader, checked against ngspice's own names in hbt_hier.raw
.GLOBAL VccG

.SUBCKT Pair inP inN outP outN tail GND
XQ1 outP inP tail gnd npn13G2 Nx=1 m=1 ; left device
XQ2 outN inN
* a comment inside a continued line
+ tail GND npn13G2 Nx = 2
XR1 vccg outP gnd rppd w=1u l=4u b=0 m=1
XR2 VCCG outN gnd rppd w=1u
+ l=4u b=0 m=1
.ENDS Pair

.subckt stage in out vee params: load=4k
xp in ref o1 o2 t vee pair
vref ref 0 0.9
rt t vee {load}
xqf vccg o1 out vee npn13G2 Nx=1 $ follower
rf out vee 8k
xc out vee cap_cmim w=5u l=5u m=1
.subckt clamp a b
xqb a a b 0 npn13G2 Nx=1
rb b 0 20k
.ends clamp
xb out mid clamp
.ends stage
