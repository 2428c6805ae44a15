.subckt sampler_load vs gnd en inp inn
*.pininfo vs:b gnd:b en:i inp:i inn:i
* the cdr sampler's input pair and its wiring, for benches only; en low is the cdr idle
XCWP inp gnd cparasitic C=40f ; about 200 um of route to the sampler
XCWN inn gnd cparasitic C=40f ; about 200 um of route to the sampler
XQP cp inp t gnd npn13G2 Nx=2 ; sampler input pair
XQN cn inn t gnd npn13G2 Nx=2 ; sampler input pair
XRCP vs cp gnd rppd w=2u l=2.6u b=0 ; 200 ohm loads
XRCN vs cn gnd rppd w=2u l=2.6u b=0 ; 200 ohm loads
XRT t ts gnd rppd w=1u l=2.2u b=0 ; 600 ohm tail, about 1 mA
XMT ts en gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2 as=3.4p ad=3.8p ps=22u pd=21u ; idle switch
.ends
