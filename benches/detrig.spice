* the detector as the part surrounds it, for the detector benches
* needs nodes vcc, vddl, pd and the latch-level phase sources si, sib, sq, sqb (drops below vcc)

xbias vcc vddl 0 pd vbn vgp en en_div ana_ok biasing
xwb 0 vbn vgp en en_div wires_bias

* latch outputs: the divider's own 68 ohm loads, and the collectors and bases that the latch hangs
* on each output, 18 to 29 fF over its two states (ac of those devices at the latch's levels)
xri si il 0 rppd w=4u l=0.78u b=0
xrib sib ilb 0 rppd w=4u l=0.78u b=0
xrq sq ql 0 rppd w=4u l=0.78u b=0
xrqb sqb qlb 0 rppd w=4u l=0.78u b=0
xcli il 0 cparasitic c=24f
xclib ilb 0 cparasitic c=24f
xclq ql 0 cparasitic c=24f
xclqb qlb 0 cparasitic c=24f
xwl 0 il ilb ql qlb wires_divider

* output buffers into the samplers
xoi vcc 0 en il ilb ie ieb outbuf
xoq vcc 0 en ql qlb qe qeb outbuf
xsi vcc 0 en ie ieb sampler_load
xsq vcc 0 en qe qeb sampler_load
xwf 0 ie ieb qe qeb wires_outbuf

* the detector as spice/qdet.spice joins it, with an ammeter on each output of each cell
xc vcc lg vbn ie ieb qe qeb ti tib tq tqb detcouple
xa vcc 0 lg vbn ti tib qe qeb ap an gilbert
xb vcc 0 lg vbn tq tqb ie ieb bp bn gilbert
vap ap sp 0
van an sn 0
vbp bp sp 0
vbq bn sn 0
xf vcc 0 en sp sn outp outn detfilt
xmf lg en 0 0 sg13_hv_nmos w=300u l=0.45u ng=30 as=54.4p ad=51p ps=330.9u pd=310.2u
xwd 0 outp outn wires_qdet
