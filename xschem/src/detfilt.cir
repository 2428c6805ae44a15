.subckt detfilt vcc gnd en inp inn outp outn
*.pininfo vcc:b gnd:b en:i inp:b inn:b outp:o outn:o
XRLP vcc inp gnd rppd w=72u l=55u b=0 ; 200 ohm for the two cells' 4 mA, 4000 um2 for matching
XRLN vcc inn gnd rppd w=72u l=55u b=0 ; 200 ohm for the two cells' 4 mA, 4000 um2 for matching
XCRP inp vcc cap_cmim w=51u l=51u ; 4 pF, 0.8 ns with the load; with rfp it holds the 16 GHz ripple at the comparator to that of 0.5 pF and 1 kohm
XCRN inn vcc cap_cmim w=51u l=51u ; 4 pF, 0.8 ns with the load; with rfn it holds the 16 GHz ripple at the comparator to that of 0.5 pF and 1 kohm
XRFP inp fp gnd rppd w=1u l=0.95u b=0 ; about 270 ohm filter resistor, no dc current, under 1 ns with the follower gate
XRFN inn fn gnd rppd w=1u l=0.95u b=0 ; about 270 ohm filter resistor, no dc current, under 1 ns with the follower gate
XCFP fp vcc cap_cmim w=18u l=18u ; 0.5 pF
XCFN fn vcc cap_cmim w=18u l=18u ; 0.5 pF
XMSP vcc fp sp gnd sg13_hv_nmos w=400u l=4u ng=40 as=71.4p ad=68p ps=434.3u pd=413.6u ; 1600 um2, 0.18 mV vth sigma; W/L 100 for 3 mS, the pair gates' pole; the 0.08 % length spread acts on half the overdrive of W/L 25
XMSN vcc fn sn gnd sg13_hv_nmos w=400u l=4u ng=40 as=71.4p ad=68p ps=434.3u pd=413.6u ; 1600 um2, 0.18 mV vth sigma; W/L 100 for 3 mS, the pair gates' pole; the 0.08 % length spread acts on half the overdrive of W/L 25
XRSP sp lg gnd rppd w=8u l=55u b=0 ; 1.8 kohm sink, about 510 uA, pulls the pair gates down from vcc at wake
XRSN sn lg gnd rppd w=8u l=55u b=0 ; 1.8 kohm sink, about 510 uA, pulls the pair gates down from vcc at wake
* the pair's wells sit on vcc: on its tail node they would add 20 pF to recharge at every wake
XMPP outn sp pt vcc sg13_hv_pmos w=320u l=2.8u ng=32 as=57.8p ad=54.4p ps=351.6u pd=330.9u ; 896 um2, 0.15 mV vth sigma; 2.8 pF of gate, the pole at sp; W/L 114 for gain
XMPN outp sn pt vcc sg13_hv_pmos w=320u l=2.8u ng=32 as=57.8p ad=54.4p ps=351.6u pd=330.9u ; 896 um2, 0.15 mV vth sigma; 2.8 pF of gate, the pole at sp; W/L 114 for gain
XRT vcc pt gnd rppd w=2u l=8.2u b=0 ; 1.1 kohm tail, about 360 uA; no bias line, so nothing waits for one at wake
* the output loads return to gnd, so the comparator inputs sit at 0 V in power-down
XROP outp gnd gnd rppd w=4u l=50u b=0 ; 3.3 kohm, 0.59 V at 180 uA, 200 um2 for matching
XRON outn gnd gnd rppd w=4u l=50u b=0 ; 3.3 kohm, 0.59 V at 180 uA, 200 um2 for matching
* power-down: the follower outputs are held at vcc, which turns the pair off and leaves no path
XMUP sp en vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; power-down pull-up, lifts the pair gates in a few ns
XMUN sn en vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; power-down pull-up, lifts the pair gates in a few ns
XMF lg en gnd gnd sg13_hv_nmos w=120u l=0.45u ng=12 as=23.8p ad=20.4p ps=144.8u pd=124.1u ; about 14 ohm, 14 mV at 1 mA
.ends
