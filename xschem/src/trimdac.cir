.subckt trimdac vcc vddl gnd vgp c0 c1 c2 c3 c4 half ref_m ref_s
*.pininfo vcc:b vddl:b gnd:b vgp:i c0:i c1:i c2:i c3:i c4:i half:i ref_m:o ref_s:o
* typed out by make_trimdac.py
* I_m - I_s = (2 code - 31) Iu, and half adds one Iu to the slave, so compares sit at (2 code - 32) Iu
* Iu = 3 uA, fixed part 160 uA into each reference
XMFM0 ref_m vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fixed part, eight 20 uA units
XMFM1 ref_m vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fixed part
XMFM2 ref_m vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fixed part
XMFM3 ref_m vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fixed part
XMFM4 ref_m vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fixed part
XMFM5 ref_m vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fixed part
XMFM6 ref_m vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fixed part
XMFM7 ref_m vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fixed part
XMFS0 ref_s vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fixed part, eight 20 uA units
XMFS1 ref_s vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fixed part
XMFS2 ref_s vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fixed part
XMFS3 ref_s vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fixed part
XMFS4 ref_s vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fixed part
XMFS5 ref_s vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fixed part
XMFS6 ref_s vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fixed part
XMFS7 ref_s vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fixed part
XMU0_0 s0 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 3 uA unit, 6.4 um2 for about 1 % matching
XMSM0 s0 h0 ref_m vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch to the master, small drop at 48 uA
XMSS0 s0 hb0 ref_s vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch to the slave, small drop at 48 uA
XMI0N c0_b c0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter for the complement
XMI0P c0_b c0 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter for the complement
XML0A h0 c0 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls down against the weak pmos at 1.08 V
XML0B hb0 c0_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls down against the weak pmos at 1.08 V
XML0C h0 hb0 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled load, no static current
XML0D hb0 h0 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled load, no static current
XMU1_0 s1 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 3 uA unit, 6.4 um2 for about 1 % matching
XMU1_1 s1 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMSM1 s1 h1 ref_m vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch to the master, small drop at 48 uA
XMSS1 s1 hb1 ref_s vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch to the slave, small drop at 48 uA
XMI1N c1_b c1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter for the complement
XMI1P c1_b c1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter for the complement
XML1A h1 c1 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls down against the weak pmos at 1.08 V
XML1B hb1 c1_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls down against the weak pmos at 1.08 V
XML1C h1 hb1 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled load, no static current
XML1D hb1 h1 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled load, no static current
XMU2_0 s2 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 3 uA unit, 6.4 um2 for about 1 % matching
XMU2_1 s2 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU2_2 s2 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU2_3 s2 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMSM2 s2 h2 ref_m vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch to the master, small drop at 48 uA
XMSS2 s2 hb2 ref_s vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch to the slave, small drop at 48 uA
XMI2N c2_b c2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter for the complement
XMI2P c2_b c2 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter for the complement
XML2A h2 c2 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls down against the weak pmos at 1.08 V
XML2B hb2 c2_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls down against the weak pmos at 1.08 V
XML2C h2 hb2 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled load, no static current
XML2D hb2 h2 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled load, no static current
XMU3_0 s3 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 3 uA unit, 6.4 um2 for about 1 % matching
XMU3_1 s3 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU3_2 s3 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU3_3 s3 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU3_4 s3 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU3_5 s3 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU3_6 s3 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU3_7 s3 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMSM3 s3 h3 ref_m vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch to the master, small drop at 48 uA
XMSS3 s3 hb3 ref_s vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch to the slave, small drop at 48 uA
XMI3N c3_b c3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter for the complement
XMI3P c3_b c3 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter for the complement
XML3A h3 c3 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls down against the weak pmos at 1.08 V
XML3B hb3 c3_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls down against the weak pmos at 1.08 V
XML3C h3 hb3 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled load, no static current
XML3D hb3 h3 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled load, no static current
XMU4_0 s4 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 3 uA unit, 6.4 um2 for about 1 % matching
XMU4_1 s4 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU4_2 s4 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU4_3 s4 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU4_4 s4 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU4_5 s4 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU4_6 s4 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU4_7 s4 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU4_8 s4 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU4_9 s4 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU4_10 s4 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU4_11 s4 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU4_12 s4 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU4_13 s4 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU4_14 s4 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMU4_15 s4 vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit
XMSM4 s4 h4 ref_m vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch to the master, small drop at 48 uA
XMSS4 s4 hb4 ref_s vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch to the slave, small drop at 48 uA
XMI4N c4_b c4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter for the complement
XMI4P c4_b c4 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter for the complement
XML4A h4 c4 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls down against the weak pmos at 1.08 V
XML4B hb4 c4_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls down against the weak pmos at 1.08 V
XML4C h4 hb4 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled load, no static current
XML4D hb4 h4 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled load, no static current
XMUH sh vgp vcc vcc sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half cell, one unit
XMSH sh hh ref_s vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half cell to the slave during compares
XMSD sh hbh gnd vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half cell dumped otherwise
XMIhN half_b half gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter for the complement
XMIhP half_b half vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter for the complement
XMLhA hh half gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls down against the weak pmos at 1.08 V
XMLhB hbh half_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls down against the weak pmos at 1.08 V
XMLhC hh hbh vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled load, no static current
XMLhD hbh hh vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled load, no static current
.ends
