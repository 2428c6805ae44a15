.subckt outbuf vcc gnd en inp inn outp outn
*.pininfo vcc:b gnd:b en:i inp:i inn:i outp:o outn:o
XQP vcc inp outp gnd npn13G2 Nx=4 ; 3 mA, 0.75 mA per emitter for low output impedance
XQN vcc inn outn gnd npn13G2 Nx=4 ; 3 mA, 0.75 mA per emitter for low output impedance
XRP outp gsw gnd rppd w=2u l=3.41u b=0 ; 480 ohm sink, 3 mA at 1.43 V
XRN outn gsw gnd rppd w=2u l=3.41u b=0 ; 480 ohm sink, 3 mA at 1.43 V
XMF gsw en gnd gnd sg13_hv_nmos w=200u l=0.45u ng=20 as=41p ad=38p ps=90u pd=84u ; about 8 ohm, 50 mV at 6 mA
.ends
