.subckt gilbert vcc gnd gsw vbn tp tn bp bn outp outn
*.pininfo vcc:b gnd:b gsw:b vbn:i tp:i tn:i bp:i bn:i outp:o outn:o
* units run near peak ft, where a unit's delay barely moves with its area factor; the kit draws
* one area factor per instance
XQ1A outp tp e1 gnd npn13G2 Nx=1 ; unit of four, 500 uA each when on; four units hold the pair offset at the top port's slow edge
XQ1B outp tp e1 gnd npn13G2 Nx=1 ; unit of four
XQ1C outp tp e1 gnd npn13G2 Nx=1 ; unit of four
XQ1D outp tp e1 gnd npn13G2 Nx=1 ; unit of four
XQ2A outn tn e1 gnd npn13G2 Nx=1 ; same as q1
XQ2B outn tn e1 gnd npn13G2 Nx=1 ; unit of four
XQ2C outn tn e1 gnd npn13G2 Nx=1 ; unit of four
XQ2D outn tn e1 gnd npn13G2 Nx=1 ; unit of four
XQ3A outn tp e2 gnd npn13G2 Nx=1 ; same as q1
XQ3B outn tp e2 gnd npn13G2 Nx=1 ; unit of four
XQ3C outn tp e2 gnd npn13G2 Nx=1 ; unit of four
XQ3D outn tp e2 gnd npn13G2 Nx=1 ; unit of four
XQ4A outp tn e2 gnd npn13G2 Nx=1 ; same as q1
XQ4B outp tn e2 gnd npn13G2 Nx=1 ; unit of four
XQ4C outp tn e2 gnd npn13G2 Nx=1 ; unit of four
XQ4D outp tn e2 gnd npn13G2 Nx=1 ; unit of four
XQ5A e1 bp tail gnd npn13G2 Nx=1 ; unit of two, 1 mA each, near peak ft; the bottom pair's offset only moves both edges apart
XQ5B e1 bp tail gnd npn13G2 Nx=1 ; unit of two
XQ6A e2 bn tail gnd npn13G2 Nx=1 ; same as q5
XQ6B e2 bn tail gnd npn13G2 Nx=1 ; unit of two
* twenty unit sinks, 2 mA, drawn apart so the two cells match in current
XQS0 tail vbn es0 gnd npn13G2 Nx=1 ; unit sink
XRS0 es0 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS1 tail vbn es1 gnd npn13G2 Nx=1 ; unit sink
XRS1 es1 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS2 tail vbn es2 gnd npn13G2 Nx=1 ; unit sink
XRS2 es2 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS3 tail vbn es3 gnd npn13G2 Nx=1 ; unit sink
XRS3 es3 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS4 tail vbn es4 gnd npn13G2 Nx=1 ; unit sink
XRS4 es4 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS5 tail vbn es5 gnd npn13G2 Nx=1 ; unit sink
XRS5 es5 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS6 tail vbn es6 gnd npn13G2 Nx=1 ; unit sink
XRS6 es6 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS7 tail vbn es7 gnd npn13G2 Nx=1 ; unit sink
XRS7 es7 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS8 tail vbn es8 gnd npn13G2 Nx=1 ; unit sink
XRS8 es8 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS9 tail vbn es9 gnd npn13G2 Nx=1 ; unit sink
XRS9 es9 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS10 tail vbn es10 gnd npn13G2 Nx=1 ; unit sink
XRS10 es10 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS11 tail vbn es11 gnd npn13G2 Nx=1 ; unit sink
XRS11 es11 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS12 tail vbn es12 gnd npn13G2 Nx=1 ; unit sink
XRS12 es12 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS13 tail vbn es13 gnd npn13G2 Nx=1 ; unit sink
XRS13 es13 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS14 tail vbn es14 gnd npn13G2 Nx=1 ; unit sink
XRS14 es14 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS15 tail vbn es15 gnd npn13G2 Nx=1 ; unit sink
XRS15 es15 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS16 tail vbn es16 gnd npn13G2 Nx=1 ; unit sink
XRS16 es16 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS17 tail vbn es17 gnd npn13G2 Nx=1 ; unit sink
XRS17 es17 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS18 tail vbn es18 gnd npn13G2 Nx=1 ; unit sink
XRS18 es18 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
XQS19 tail vbn es19 gnd npn13G2 Nx=1 ; unit sink
XRS19 es19 gsw gnd rppd w=1u l=7.5u b=0 ; unit emitter resistor
.ends
