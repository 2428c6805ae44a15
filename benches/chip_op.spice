* the whole circuit from its operating point: supplies at full value from time zero, the clock
* from time zero, and starting guesses for the references, bias lines and enables, from the noise
* bench. the bias core and sequencer take no guesses: with the input buffer and divider extracted,
* their guesses left tt sample 11 of untrim with no operating point, and without them all 20 tt
* samples of untrim and every corner of trim and core find one, at the same point where both do
* (doc/failures.md, Operating point with the extracted core)
.param up=1 t_clock=0
.nodeset v(xdut.ref_m)=1.38 v(xdut.ref_s)=1.38 v(xdut.vbn)=1.0 v(xdut.vgp)=0.65
.nodeset v(xdut.en)={vdd} v(xdut.en_div)={vdd} v(ana_ok)={vddl}
