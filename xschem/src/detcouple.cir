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
* the top quads' dc level from a divider on the switched return: no device holds vcc in power-down
XRR vcc vt gnd rppd w=1u l=7.7u b=0 ; 0.31 V below vcc at tt
XRB vt gsw gnd rppd w=1u l=67u b=0 ; about 100 uA through the divider
XCR vt vcc cap_cmim w=18u l=18u ; 0.5 pF
.ends
