.subckt gilbert vcc gnd gsw vbn tp tn bp bn outp outn
*.pininfo vcc:b gnd:b gsw:b vbn:i tp:i tn:i bp:i bn:i outp:o outn:o
XQ1 outp tp e1 gnd npn13G2 Nx=1 ; 1 mA when on, one emitter keeps e1 and e2 light
XQ2 outn tn e1 gnd npn13G2 Nx=1 ; same as q1
XQ3 outn tp e2 gnd npn13G2 Nx=1 ; same as q1
XQ4 outp tn e2 gnd npn13G2 Nx=1 ; same as q1
XQ5 e1 bp tail gnd npn13G2 Nx=1 ; one emitter, less delay from bp to the output
XQ6 e2 bn tail gnd npn13G2 Nx=1 ; same as q5
* the ten sinks are drawn apart so the two cells match in current, since each cell's port
* skew cancels in the sum only in proportion to that match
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
.ends
