.subckt detfilt vcc gnd en inp inn outp outn
*.pininfo vcc:b gnd:b en:i inp:b inn:b outp:o outn:o
XRLP vcc inp gnd rppd w=36u l=55u b=0 ; 400 ohm, 2000 um2 for 0.035 % matching
XRLN vcc inn gnd rppd w=36u l=55u b=0 ; 400 ohm, 2000 um2 for 0.035 % matching
XCRP inp vcc cap_cmim w=18u l=18u ; 0.5 pF keeps the 16 GHz ripple near 100 mVpp
XCRN inn vcc cap_cmim w=18u l=18u ; 0.5 pF keeps the 16 GHz ripple near 100 mVpp
XRFP inp fp gnd rppd w=1u l=3.8u b=0 ; 1 kohm filter resistor, no dc current, 2 ns with the follower gate
XRFN inn fn gnd rppd w=1u l=3.8u b=0 ; 1 kohm filter resistor, no dc current, 2 ns with the follower gate
XCFP fp vcc cap_cmim w=18u l=18u ; 0.5 pF
XCFN fn vcc cap_cmim w=18u l=18u ; 0.5 pF
XMSP vcc fp sp gnd sg13_hv_nmos w=200u l=8u ng=20 as=37.4p ad=34p ps=227.5u pd=206.8u ; 1600 um2, 0.18 mV vth sigma; long for 0.04 % length spread; its gate sets the wake
XMSN vcc fn sn gnd sg13_hv_nmos w=200u l=8u ng=20 as=37.4p ad=34p ps=227.5u pd=206.8u ; 1600 um2, 0.18 mV vth sigma; long for 0.04 % length spread; its gate sets the wake
XRSP sp lg gnd rppd w=8u l=83u b=0 ; 2.7 kohm sink, about 300 uA, fast pull-down of the pair gates at wake
XRSN sn lg gnd rppd w=8u l=83u b=0 ; 2.7 kohm sink, about 300 uA, fast pull-down of the pair gates at wake
* the pair's wells sit on vcc: on its tail node they would add 20 pF to recharge at every wake
XMPP outn sp pt vcc sg13_hv_pmos w=320u l=4u ng=32 as=57.8p ad=54.4p ps=351.6u pd=330.9u ; 1280 um2, 0.13 mV vth sigma; long for 0.08 % length spread
XMPN outp sn pt vcc sg13_hv_pmos w=320u l=4u ng=32 as=57.8p ad=54.4p ps=351.6u pd=330.9u ; 1280 um2, 0.13 mV vth sigma; long for 0.08 % length spread
XRT vcc pt gnd rppd w=2u l=8.2u b=0 ; 1.1 kohm tail, about 380 uA; no bias line, so nothing waits for one at wake
* the output loads return to gnd, so the comparator inputs sit at 0 V in power-down
XROP outp gnd gnd rppd w=4u l=50u b=0 ; 3.3 kohm, 0.63 V at 190 uA, 200 um2 for matching
XRON outn gnd gnd rppd w=4u l=50u b=0 ; 3.3 kohm, 0.63 V at 190 uA, 200 um2 for matching
* power-down: the follower outputs are held at vcc, which turns the pair off and leaves no path
XMUP sp en vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; power-down pull-up, lifts the pair gates in a few ns
XMUN sn en vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; power-down pull-up, lifts the pair gates in a few ns
XMF lg en gnd gnd sg13_hv_nmos w=120u l=0.45u ng=12 as=23.8p ad=20.4p ps=144.8u pd=124.1u ; about 13 ohm, 7 mV at 0.5 mA
.ends
