* the detector as the part surrounds it, for the detector benches
* needs .param per tq sw h t_clock (8 GHz period, q delay, latch swing, half edge, phase start) and
* nodes vcc, vddl, pd
* supplies ramp from zero in the deck: the biasing cell has no operating point with self-heating

xbias vcc vddl 0 pd vbn vgp en en_div ana_ok biasing
xwb 0 vbn vgp en en_div wires_bias

* the part's other loads on vbn and vgp: the input buffer with no clock, the trim dac at code 16
rclk clk_in 0 50
xin vcc 0 vgp en clk_in ck ckb inbuf
xdac vcc vddl 0 vgp en 0 0 0 0 vddl 0 ref_m ref_s trimdac
xwdac 0 ref_m ref_s wires_trimdac
xqm ref_m ref_m em 0 npn13G2 Nx=1
xrm em rg 0 rppd w=0.5u l=5.6u b=0
xqs ref_s ref_s es 0 npn13G2 Nx=1
xrs es rg 0 rppd w=0.5u l=5.6u b=0
xmd rg en_div 0 0 sg13_hv_nmos w=300u l=0.45u ng=30 as=60p ad=57p ps=130u pd=122u
xpm ref_m en_div vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xps ref_s en_div vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* latch-level phases behind the divider's 82 ohm loads, hung from vcc as the latch loads are
* each source is the drop below vcc, so the phases follow the supply ramp; they sit at mid swing
* until t_clock, as the divider's outputs do until the clock and en_div arrive
vi vcc si pwl(0 {sw/2} {h} {sw} {per/2-h} {sw} {per/2+h} 0 {per-h} 0 {per+h} {sw}) r={h} td={t_clock}
vib vcc sib pwl(0 {sw/2} {h} 0 {per/2-h} 0 {per/2+h} {sw} {per-h} {sw} {per+h} 0) r={h} td={t_clock}
vq vcc sq pwl(0 {sw/2} {h} {sw} {per/2-h} {sw} {per/2+h} 0 {per-h} 0 {per+h} {sw}) r={h} td={t_clock+tq}
vqb vcc sqb pwl(0 {sw/2} {h} 0 {per/2-h} 0 {per/2+h} {sw} {per-h} {sw} {per+h} 0) r={h} td={t_clock+tq}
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

xdut vcc 0 en vbn il ilb ql qlb ie ieb qe qeb outp outn qdet
xwd 0 outp outn wires_qdet
