.subckt trimdac vcc vddl gnd vgp en c0 c1 c2 c3 c4 half ref_m ref_s
*.pininfo vcc:b vddl:b gnd:b vgp:i en:i c0:i c1:i c2:i c3:i c4:i half:i ref_m:o ref_s:o
* element = Iu/2 = 1.75 uA (Iu 3.5 uA keeps a code under 0.8 deg at slow_hot), bit k holds 2^(k+1) elements, half 1 element, ref_s 1 fixed element
* fixed part 18 units of 8 uA on each side, so I_m + I_s = 400 uA
XPVA mirror vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vgp unit, 20 uA
XPVB mirror vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vgp unit, 20 uA
XNV1 mirror mirror gnd gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 40 uA mirror diode
XNV2 rail mirror gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u ; five times, 200 uA into the rail diode
XPD rail rail vcc vcc sg13_hv_pmos w=31.5u l=0.7u ng=7 as=6.12p ad=6.12p ps=38.72u pd=38.72u ; rail diode, about 0.35 V overdrive at 200 uA
XPU rail en vcc vcc sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, holds the rail at vcc in power-down
XPFM1 ref_m rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFM2 ref_m rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFM3 ref_m rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFM4 ref_m rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFM5 ref_m rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFM6 ref_m rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFM7 ref_m rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFM8 ref_m rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFM9 ref_m rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFM10 ref_m rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFM11 ref_m rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFM12 ref_m rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFM13 ref_m rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFM14 ref_m rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFM15 ref_m rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFM16 ref_m rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFM17 ref_m rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFM18 ref_m rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFS1 ref_s rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFS2 ref_s rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFS3 ref_s rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFS4 ref_s rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFS5 ref_s rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFS6 ref_s rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFS7 ref_s rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFS8 ref_s rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFS9 ref_s rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFS10 ref_s rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFS11 ref_s rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFS12 ref_s rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFS13 ref_s rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFS14 ref_s rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFS15 ref_s rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFS16 ref_s rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFS17 ref_s rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPFS18 ref_s rail vcc vcc sg13_hv_pmos w=1.28u l=0.7u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; fixed unit, 8 uA
XPO1 ref_s rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, puts Iu/2 on ref_s
XPEC0_1 s_c0 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC0_2 s_c0 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XSMC0 ref_m c0_hb s_c0 vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; steering switch
XSSC0 ref_s c0_h s_c0 vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; steering switch
XLIC0N c0_b c0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter on vddl
XLIC0P c0_b c0 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter on vddl
XLNC01 c0_hb c0 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls against the weak pair at 1.08 V
XLNC02 c0_h c0_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls against the weak pair at 1.08 V
XLPC01 c0_hb c0_h vcc vcc sg13_hv_pmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled pair
XLPC02 c0_h c0_hb vcc vcc sg13_hv_pmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled pair
XPEC1_1 s_c1 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC1_2 s_c1 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC1_3 s_c1 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC1_4 s_c1 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XSMC1 ref_m c1_hb s_c1 vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; steering switch
XSSC1 ref_s c1_h s_c1 vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; steering switch
XLIC1N c1_b c1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter on vddl
XLIC1P c1_b c1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter on vddl
XLNC11 c1_hb c1 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls against the weak pair at 1.08 V
XLNC12 c1_h c1_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls against the weak pair at 1.08 V
XLPC11 c1_hb c1_h vcc vcc sg13_hv_pmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled pair
XLPC12 c1_h c1_hb vcc vcc sg13_hv_pmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled pair
XPEC2_1 s_c2 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC2_2 s_c2 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC2_3 s_c2 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC2_4 s_c2 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC2_5 s_c2 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC2_6 s_c2 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC2_7 s_c2 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC2_8 s_c2 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XSMC2 ref_m c2_hb s_c2 vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; steering switch
XSSC2 ref_s c2_h s_c2 vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; steering switch
XLIC2N c2_b c2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter on vddl
XLIC2P c2_b c2 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter on vddl
XLNC21 c2_hb c2 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls against the weak pair at 1.08 V
XLNC22 c2_h c2_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls against the weak pair at 1.08 V
XLPC21 c2_hb c2_h vcc vcc sg13_hv_pmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled pair
XLPC22 c2_h c2_hb vcc vcc sg13_hv_pmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled pair
XPEC3_1 s_c3 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC3_2 s_c3 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC3_3 s_c3 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC3_4 s_c3 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC3_5 s_c3 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC3_6 s_c3 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC3_7 s_c3 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC3_8 s_c3 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC3_9 s_c3 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC3_10 s_c3 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC3_11 s_c3 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC3_12 s_c3 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC3_13 s_c3 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC3_14 s_c3 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC3_15 s_c3 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC3_16 s_c3 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XSMC3 ref_m c3_hb s_c3 vcc sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; steering switch
XSSC3 ref_s c3_h s_c3 vcc sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; steering switch
XLIC3N c3_b c3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter on vddl
XLIC3P c3_b c3 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter on vddl
XLNC31 c3_hb c3 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls against the weak pair at 1.08 V
XLNC32 c3_h c3_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls against the weak pair at 1.08 V
XLPC31 c3_hb c3_h vcc vcc sg13_hv_pmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled pair
XLPC32 c3_h c3_hb vcc vcc sg13_hv_pmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled pair
XPEC4_1 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_2 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_3 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_4 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_5 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_6 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_7 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_8 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_9 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_10 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_11 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_12 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_13 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_14 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_15 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_16 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_17 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_18 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_19 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_20 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_21 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_22 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_23 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_24 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_25 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_26 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_27 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_28 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_29 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_30 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_31 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XPEC4_32 s_c4 rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XSMC4 ref_m c4_hb s_c4 vcc sg13_hv_pmos w=16u l=0.4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; steering switch
XSSC4 ref_s c4_h s_c4 vcc sg13_hv_pmos w=16u l=0.4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; steering switch
XLIC4N c4_b c4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter on vddl
XLIC4P c4_b c4 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter on vddl
XLNC41 c4_hb c4 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls against the weak pair at 1.08 V
XLNC42 c4_h c4_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls against the weak pair at 1.08 V
XLPC41 c4_hb c4_h vcc vcc sg13_hv_pmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled pair
XLPC42 c4_h c4_hb vcc vcc sg13_hv_pmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled pair
XPEHALF_1 s_half rail vcc vcc sg13_hv_pmos w=0.61u l=1.4u ng=1 as=0.2074p ad=0.2074p ps=1.9u pd=1.9u ; element, 1.75 uA
XSMHALF ref_m half_h s_half vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; steering switch
XSSHALF ref_s half_hb s_half vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; steering switch
XLIHALFN half_b half gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter on vddl
XLIHALFP half_b half vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter on vddl
XLNHALF1 half_hb half gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls against the weak pair at 1.08 V
XLNHALF2 half_h half_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls against the weak pair at 1.08 V
XLPHALF1 half_hb half_h vcc vcc sg13_hv_pmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled pair
XLPHALF2 half_h half_hb vcc vcc sg13_hv_pmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled pair
.ends
