* the detector as spice/qdet.spice joins it, with an ammeter on each output of each cell
* needs nodes vcc, en, vbn and the output pairs i, ib, q, qb; gives the summing nodes sp, sn and
* the comparator inputs outp, outn
xc vcc lg vbn i ib q qb ti tib tq tqb detcouple
xa vcc 0 lg vbn ti tib q qb ap an gilbert
xb vcc 0 lg vbn tq tqb i ib bp bn gilbert
vap ap sp 0
van an sn 0
vbp bp sp 0
vbq bn sn 0
xf vcc 0 en sp sn outp outn detfilt
xmf lg en 0 0 sg13_hv_nmos w=300u l=0.45u ng=30 as=54.4p ad=51p ps=330.9u pd=310.2u
xwd 0 outp outn wires_qdet
