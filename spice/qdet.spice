.subckt qdet vcc gnd en vbn i ib q qb outp outn
* each cell reads both its ports at the followers, the top quad through coupling caps
xc vcc lg vbn i ib q qb ti tib tq tqb detcouple
xa vcc gnd lg vbn ti tib q qb sp sn gilbert
xb vcc gnd lg vbn tq tqb i ib sp sn gilbert
xf vcc gnd en sp sn outp outn detfilt
xmf lg en gnd gnd sg13_hv_nmos w=300u l=0.45u ng=30 as=54.4p ad=51p ps=330.9u pd=310.2u
.ends
