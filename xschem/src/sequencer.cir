.subckt sequencer vcc vddl gnd pd ready on_h pd_h en en_div ana_ok
*.pininfo vcc:b vddl:b gnd:b pd:i ready:i on_h:o pd_h:o en:o en_div:o ana_ok:o
* release: on_h, then en once the bias is ready, then en_div; entry in reverse
XMI1N pdb_l pd gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic inverter on vddl
XMI1P pdb_l pd vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic inverter on vddl
XMLN1 lsb pd gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u ; wide, pulls against the weak pair at 1.08 V gate drive
XMLN2 ls pdb_l gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u ; wide, pulls against the weak pair at 1.08 V gate drive
XMLP1 lsb ls vcc vcc sg13_hv_pmos w=0.6u l=0.8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weak cross-coupled pair, no static current
XMLP2 ls lsb vcc vcc sg13_hv_pmos w=0.6u l=0.8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weak cross-coupled pair, no static current
XMON1 on_x ls on_n gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bias stays on until en has fallen
XMON2 on_n en_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bias stays on until en has fallen
XMOP1 on_x ls vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; near-minimum logic gate, ns timing only
XMOP2 on_x en_b vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; near-minimum logic gate, ns timing only
XMPHN pd_h on_x gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u ; drives the start-up gates and on_h
XMPHP pd_h on_x vcc vcc sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; drives the start-up gates and on_h
XMOHN on_h pd_h gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 as=3.06p ad=2.04p ps=18.52u pd=12.34u ; drives the bias footers and pull-ups
XMOHP on_h pd_h vcc vcc sg13_hv_pmos w=24u l=0.4u ng=4 as=6.12p ad=4.08p ps=37.04u pd=24.68u ; drives the bias footers and pull-ups
XMK1N ok_h ls gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; reset side of the ok latch
XMK2N ok_h ok_l gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; reset side of the ok latch
XMK1P ok_h ls okh_p vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weaker than ok_l, so the latch powers up reset
XMK2P okh_p ok_l vcc vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weaker than ok_l, so the latch powers up reset
XML1N ok_l ready gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; set side of the ok latch
XML2N ok_l ok_h gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; set side of the ok latch
XML1P ok_l ready okl_p vcc sg13_hv_pmos w=12u l=0.4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; strong, ok_l wins at power-up
XML2P okl_p ok_h vcc vcc sg13_hv_pmos w=12u l=0.4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; strong, ok_l wins at power-up
XMEBN1 en_b ok_h gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; en stays on until en_div has fallen
XMEBN2 en_b en_div gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; en stays on until en_div has fallen
XMEBP1 en_b ok_h en_p vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; near-minimum logic gate, ns timing only
XMEBP2 en_p en_div vcc vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; near-minimum logic gate, ns timing only
XME1N en_1 en_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; taper by four
XME1P en_1 en_b vcc vcc sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; taper by four
XME2N en_2 en_1 gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; taper by four
XME2P en_2 en_1 vcc vcc sg13_hv_pmos w=24u l=0.4u ng=4 as=6.12p ad=4.08p ps=37.04u pd=24.68u ; taper by four
XME3N en en_2 gnd gnd sg13_hv_nmos w=40u l=0.45u ng=8 as=9.52p ad=6.8p ps=59.36u pd=41.36u ; drives about 2 pF of footer gates
XME3P en en_2 vcc vcc sg13_hv_pmos w=120u l=0.4u ng=12 as=27.2p ad=20.4p ps=163u pd=122.04u ; drives about 2 pF of footer gates
XMD1N div_d1 en gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; near-minimum logic gate, ns timing only
XMD1P div_d1 en vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; near-minimum logic gate, ns timing only
XRD div_d1 div_d2 gnd rppd w=0.5u l=4u b=0 ; 2.1 kohm, en to en_div delay
XCD div_d2 gnd cap_cmim w=6u l=6u ; 54 fF
XMD3N div_d3 div_d2 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; near-minimum logic gate, ns timing only
XMD3P div_d3 div_d2 vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; near-minimum logic gate, ns timing only
XMDBN1 div_b div_d3 div_n gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; near-minimum logic gate, ns timing only
XMDBN2 div_n ok_h gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; near-minimum logic gate, ns timing only
XMDBP1 div_b div_d3 vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; near-minimum logic gate, ns timing only
XMDBP2 div_b ok_h vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; near-minimum logic gate, ns timing only
XMV1N div_1 div_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; taper by four
XMV1P div_1 div_b vcc vcc sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; taper by four
XMV2N div_2 div_1 gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; taper by four
XMV2P div_2 div_1 vcc vcc sg13_hv_pmos w=24u l=0.4u ng=4 as=6.12p ad=4.08p ps=37.04u pd=24.68u ; taper by four
XMV3N en_div div_2 gnd gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.1p ad=3.4p ps=30.2u pd=20.26u ; drives the divider footer
XMV3P en_div div_2 vcc vcc sg13_hv_pmos w=120u l=0.4u ng=12 as=27.2p ad=20.4p ps=163u pd=122.04u ; drives the divider footer
XMA ok_vddl en_div gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls the vddl node low once the divider runs
XPA ok_vddl gnd vddl vddl sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pull-up, ana_ok low without vcc
XMAN ana_ok ok_vddl gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter on vddl
XMAP ana_ok ok_vddl vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter on vddl
.ends
