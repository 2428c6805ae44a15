* bias core and its sequencer, hand-written above the two leaf cells
* en, en_div and ana_ok are the ports; inside, ready (bias up) and on_h (bias released)

.subckt biasing vcc vddl gnd pd vbn vgp en en_div ana_ok
xcore vcc gnd on_h pd_h vbn vgp ready bias
xseq vcc vddl gnd pd ready on_h pd_h en en_div ana_ok sequencer
.ends
