.subckt detcouple vcc gsw vbn inp inn outp outn tinp tinn toutp toutn
*.pininfo vcc:b gsw:b vbn:i inp:i inn:i outp:i outn:i tinp:o tinn:o toutp:o toutn:o
* the top quads read the followers through these, so both ports of each cell see one tap
XCIP inp tinp cap_cmim w=26u l=26u ; 1 pF, the top port's swing within 1 % of the follower's
XCIN inn tinn cap_cmim w=26u l=26u ; 1 pF
XCQP outp toutp cap_cmim w=26u l=26u ; 1 pF
XCQN outn toutn cap_cmim w=26u l=26u ; 1 pF
XRIP tinp vt gnd rppd w=0.5u l=3.67u b=0 ; 2 kohm, 2 ns with the coupling cap
XRIN tinn vt gnd rppd w=0.5u l=3.67u b=0 ; 2 kohm
XRQP toutp vt gnd rppd w=0.5u l=3.67u b=0 ; 2 kohm
XRQN toutn vt gnd rppd w=0.5u l=3.67u b=0 ; 2 kohm
* the top quads' dc level hangs below vcc by a replica of one tail sink, so it tracks the load drop
XRR vcc vt gnd rppd w=1u l=9.5u b=0 ; 0.31 V below vcc at tt, 0.35 V at slow_cold
XRD vt vr gnd rppd w=1u l=30u b=0 ; about 8 kohm, holds the replica's vce near 1.2 V
XQR vr vbn er gnd npn13G2 Nx=1 ; as a tail sink unit
XRE er gsw gnd rppd w=1u l=7.5u b=0 ; as a tail sink's emitter resistor
XCR vt vcc cap_cmim w=18u l=18u ; 0.5 pF
.ends
