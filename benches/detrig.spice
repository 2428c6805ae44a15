* the detector as the part surrounds it, for the detector benches
* needs nodes vcc, vddl, pd and the latch-level phase sources si, sib, sq, sqb
* the part's other loads on vbn and vgp are in benches/detloads.spice
* supplies ramp from zero in the deck: the biasing cell has no operating point with self-heating

xbias vcc vddl 0 pd vbn vgp en en_div ana_ok biasing
xwb 0 vbn vgp en en_div wires_bias

* latch-level phases from the bench's sources si, sib, sq, sqb (drops below vcc), behind the
* divider's 82 ohm loads
xri si il 0 rppd w=4u l=1u b=0
xrib sib ilb 0 rppd w=4u l=1u b=0
xrq sq ql 0 rppd w=4u l=1u b=0
xrqb sqb qlb 0 rppd w=4u l=1u b=0
xwl 0 il ilb ql qlb wires_divider

* follower-level phases from the output buffers, loaded by the samplers
xoi vcc 0 en il ilb ie ieb outbuf
xoq vcc 0 en ql qlb qe qeb outbuf
xsi vcc 0 en ie ieb sampler_load
xsq vcc 0 en qe qeb sampler_load
xwf 0 ie ieb qe qeb wires_outbuf

xdut vcc 0 en vbn ie ieb qe qeb outp outn qdet
xwd 0 outp outn wires_qdet
