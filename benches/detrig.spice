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
xoi vcc 0 en il ilb i ib outbuf
xoq vcc 0 en ql qlb q qb outbuf
xsi vcc 0 en i ib sampler_load
xsq vcc 0 en q qb sampler_load
xwf 0 i ib q qb wires_outbuf

.include benches/detmeter.spice
