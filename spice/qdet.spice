.subckt qdet vcc gnd en vbn il ilb ql qlb ie ieb qe qeb outp outn
* both cells form the same product, so their port skews cancel in the sum
xa vcc gnd lg vbn il ilb qe qeb sp sn gilbert
xb vcc gnd lg vbn ql qlb ie ieb sp sn gilbert
xf vcc gnd en sp sn outp outn detfilt
xmf lg en gnd gnd sg13_hv_nmos w=300u l=0.45u ng=30 as=54.4p ad=51p ps=330.9u pd=310.2u
.ends
