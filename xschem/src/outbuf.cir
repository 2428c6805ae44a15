.subckt outbuf vcc gnd en inp inn outp outn
*.pininfo vcc:b gnd:b en:i inp:i inn:i outp:o outn:o
* each follower is four unit instances, since the kit draws one area factor per instance
XQPA vcc inp outp gnd npn13G2 Nx=1 ; unit of four, 0.75 mA for low output impedance
XQPB vcc inp outp gnd npn13G2 Nx=1 ; unit of four
XQPC vcc inp outp gnd npn13G2 Nx=1 ; unit of four
XQPD vcc inp outp gnd npn13G2 Nx=1 ; unit of four
XQNA vcc inn outn gnd npn13G2 Nx=1 ; same as qpa
XQNB vcc inn outn gnd npn13G2 Nx=1 ; unit of four
XQNC vcc inn outn gnd npn13G2 Nx=1 ; unit of four
XQND vcc inn outn gnd npn13G2 Nx=1 ; unit of four
XRP outp gsw gnd rppd w=2u l=3.41u b=0 ; 480 ohm sink, 3 mA at 1.43 V
XRN outn gsw gnd rppd w=2u l=3.41u b=0 ; 480 ohm sink, 3 mA at 1.43 V
XMF gsw en gnd gnd sg13_hv_nmos w=200u l=0.45u ng=20 as=41p ad=38p ps=90u pd=84u ; about 8 ohm, 50 mV at 6 mA
.ends
