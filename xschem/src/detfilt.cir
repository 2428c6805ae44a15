.subckt detfilt vcc gnd en vgp inp inn outp outn
*.pininfo vcc:b gnd:b en:i vgp:i inp:b inn:b outp:o outn:o
XRLP vcc inp gnd rppd w=36u l=55u b=0 ; 400 ohm, 2000 um2 for 0.035 % matching
XRLN vcc inn gnd rppd w=36u l=55u b=0 ; 400 ohm, 2000 um2 for 0.035 % matching
XCRP inp vcc cap_cmim w=18u l=18u ; 0.5 pF keeps the 16 GHz ripple near 100 mVpp
XCRN inn vcc cap_cmim w=18u l=18u ; 0.5 pF keeps the 16 GHz ripple near 100 mVpp
XRFP inp fp gnd rppd w=1u l=8.4u b=0 ; 2.2 kohm filter resistor, no dc current
XRFN inn fn gnd rppd w=1u l=8.4u b=0 ; 2.2 kohm filter resistor, no dc current
XCFP fp vcc cap_cmim w=18u l=18u ; 0.5 pF, the follower gate adds about 3 pF
XCFN fn vcc cap_cmim w=18u l=18u ; 0.5 pF, the follower gate adds about 3 pF
XMSP vcc fp sp gnd sg13_hv_nmos w=400u l=8u ng=40 as=71.4p ad=68p ps=434.3u pd=413.6u ; 3200 um2 and long, 0.12 mV vth sigma and 0.04 % length spread
XMSN vcc fn sn gnd sg13_hv_nmos w=400u l=8u ng=40 as=71.4p ad=68p ps=434.3u pd=413.6u ; 3200 um2 and long, 0.12 mV vth sigma and 0.04 % length spread
XRSP sp lg gnd rppd w=8u l=124u b=0 ; 4 kohm sink, 200 uA, matched to 0.05 %
XRSN sn lg gnd rppd w=8u l=124u b=0 ; 4 kohm sink, 200 uA, matched to 0.05 %
XMPP outn sp pt pt sg13_hv_pmos w=640u l=4u ng=64 as=112.2p ad=108.8p ps=682.4u pd=661.8u ; wide for gm over i near 7, long for 0.08 % length spread
XMPN outp sn pt pt sg13_hv_pmos w=640u l=4u ng=64 as=112.2p ad=108.8p ps=682.4u pd=661.8u ; wide for gm over i near 7, long for 0.08 % length spread
* the output loads return to gnd, so the comparator inputs sit at 0 V in power-down
XROP outp gnd gnd rppd w=4u l=104u b=0 ; 6.8 kohm, 0.65 V at 95 uA, 400 um2 for matching
XRON outn gnd gnd rppd w=4u l=104u b=0 ; 6.8 kohm, 0.65 V at 95 uA, 400 um2 for matching
* the tail mirrors the bias cell's pmos line, which is at vcc in power-down, so no hbt holds vcc here
XMT0 pt vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail unit, 20 uA, same as the vgp replica unit
XMT1 pt vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail unit
XMT2 pt vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail unit
XMT3 pt vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail unit
XMT4 pt vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail unit
XMT5 pt vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail unit
XMT6 pt vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail unit
XMT7 pt vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail unit
XMT8 pt vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail unit
XMT9 pt vgp vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail unit
XMF lg en gnd gnd sg13_hv_nmos w=120u l=0.45u ng=12 as=23.8p ad=20.4p ps=144.8u pd=124.1u ; about 13 ohm, 5 mV at 0.4 mA
.ends
