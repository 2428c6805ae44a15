.subckt strongarm vddl gnd inp inn cal_clk cal_en cmp
*.pininfo vddl:b gnd:b inp:i inn:i cal_clk:i cal_en:i cmp:o
* cmp = 1 when inp is above inn at the strobe
XMGN1 nck cal_clk gx gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strobe gate, series pair
XMGN2 gx cal_en gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strobe gate, series pair
XMGP1 nck cal_clk vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strobe gate
XMGP2 nck cal_en vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strobe gate
XMCN ck nck gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drives the tail and four reset gates
XMCP ck nck vddl vddl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; drives the tail and four reset gates
XMT s ck gnd gnd sg13_lv_nmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u ; tail, fast pull-down of the pair source
XM1 d1 inp s gnd sg13_lv_nmos w=144u l=1u ng=16 as=27.54p ad=24.48p ps=168.1u pd=149.4u ; 144 um2, the pair sets most of the offset
XM2 d2 inn s gnd sg13_lv_nmos w=144u l=1u ng=16 as=27.54p ad=24.48p ps=168.1u pd=149.4u ; 144 um2, the pair sets most of the offset
XM3 on op d1 gnd sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; latch nmos, 4 um2, its offset is divided by the pair gain
XM4 op on d2 gnd sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; latch nmos, 4 um2, its offset is divided by the pair gain
XM5 on op vddl vddl sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; latch pmos, 2.4 um2, acts late in the decision
XM6 op on vddl vddl sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; latch pmos, 2.4 um2, acts late in the decision
XMR1 on ck vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; output reset
XMR2 op ck vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; output reset
XMR3 d1 ck vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inner reset, small to limit the clock kick
XMR4 d2 ck vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inner reset, small to limit the clock kick
XMIN1 ss on gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; buffer, same load on both outputs in any latch state
XMIP1 ss on vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; buffer, same load on both outputs in any latch state
XMIN2 rs op gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; buffer, same load on both outputs in any latch state
XMIP2 rs op vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; buffer, same load on both outputs in any latch state
XMSN1 cmp rs gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sr latch nor, minimum
XMSN2 cmp cmpb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sr latch nor, minimum
XMSP1 sx1 rs vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sr latch nor, series pmos
XMSP2 cmp cmpb sx1 vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sr latch nor, series pmos
XMSN3 cmpb ss gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sr latch nor, minimum
XMSN4 cmpb cmp gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sr latch nor, minimum
XMSP3 sx2 ss vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sr latch nor, series pmos
XMSP4 cmpb cmp sx2 vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sr latch nor, series pmos
.ends
