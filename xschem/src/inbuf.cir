.subckt inbuf vcc gnd vgp en clk_in ck ckb
*.pininfo vcc:b gnd:b vgp:i en:i clk_in:i ck:o ckb:o
* the second stage's tail is an nmos mirror fed from the bias cell's pmos line vgp: no hbt in the
* reference path, so none sees its collector high while its emitter falls at wake, and the
* reference current falls, not rises, when the bias lines are pulled up on entry
XCIN clk_in inp cap_cmim w=16.3u l=16.3u ; 400 fF, corner near 100 MHz with 4 kohm, 1.6 ns to wake
XRINP vb1 inp gnd rppd w=0.5u l=7.51u b=0 ; 4 kohm dc feed
XRINN vb1 inn gnd rppd w=0.5u l=7.51u b=0 ; equal base-current drop on both sides
XCBYP inn gnd cap_cmim w=16.3u l=16.3u ; 400 fF, same time constant as the input side, unswitched so wake does not kick it
XRTOP vcc vb1 gnd rppd w=0.5u l=9.46u b=0 ; 5 kohm, vb1 at 0.8 vcc keeps q1 under 1.5 V
XRBOT vb1 gsw gnd rppd w=0.5u l=38.6u b=0 ; 20 kohm, 100 uA divider
XCVB vb1 gnd cap_cmim w=14u l=14u ; 300 fF, quiet divider tap, unswitched so wake does not kick it
XQ1 o1n inp t1 gnd npn13G2 Nx=2 ; 1 mA each at balance
XQ2 o1p inn t1 gnd npn13G2 Nx=2 ; 1 mA each at balance
XRL1N vcc o1n gnd rppd w=4u l=2.8u b=0 ; 200 ohm, 400 mV, switches the second stage fully
XRL1P vcc o1p gnd rppd w=4u l=2.8u b=0 ; 200 ohm, 400 mV, switches the second stage fully
XRT1 t1 gsw gnd rppd w=2u l=4.1u b=0 ; 550 ohm tail, 2 mA; a resistor because an hbt sink here sees 1.5 V at wake
XQ3 o2n o1p t2 gnd npn13G2 Nx=2 ; second limiter stage, dc coupled
XQ4 o2p o1n t2 gnd npn13G2 Nx=2 ; second limiter stage, dc coupled
XRL2N vcc o2n gnd rppd w=4u l=3.6u b=0 ; 250 ohm, 500 mV limited swing for the emitter drive
XRL2P vcc o2p gnd rppd w=4u l=3.6u b=0 ; 250 ohm, 500 mV limited swing for the emitter drive
XNT2 t2 ng gnd gnd sg13_hv_nmos w=96u l=0.5u ng=12 as=19.0p ad=16.3p ps=116.8u pd=100.1u ; 1.81 mA sets the limited swing; an nmos takes the 1.9 V that an hbt sink sees at wake
XPG ng vgp vcc vcc sg13_hv_pmos w=16u l=2u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u ; eight vgp units of 2u/2u, 170 uA at tt; off in power-down, where vgp is at vcc
XNTD ng ng gnd gnd sg13_hv_nmos w=9u l=0.5u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u ; mirror diode, one finger against the tail's twelve of 8u: 1.82 mA at tt, 1.81 with the former hbt reference
XMNG ng gsw gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; the open footer's node grounds the mirror gate in power-down and holds the tail off until the footer closes at wake
XQFP vcc o2p ck gnd npn13G2 Nx=2 ; follower into four coupling caps
XQFN vcc o2n ckb gnd npn13G2 Nx=2 ; follower into four coupling caps
XRFP ck gsw gnd rppd w=2u l=5.42u b=0 ; 740 ohm, 2 mA sink slews the coupling caps at 16 GHz
XRFN ckb gsw gnd rppd w=2u l=5.42u b=0 ; 740 ohm, 2 mA sink slews the coupling caps at 16 GHz
XRG en eng gnd rppd w=0.5u l=9.6u b=0 ; 5 kohm, slows the footer edge so the tails follow gsw down
XMPU gsw en vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; lifts the switched ground to vcc in power-down, about 1 kohm: through 25 kohm the 4 pF of coupling caps settle for 100 ns
XMF gsw eng gnd gnd sg13_hv_nmos w=200u l=0.45u ng=20 as=41p ad=38p ps=90u pd=84u ; about 8 ohm, 50 mV at 7 mA
.ends
