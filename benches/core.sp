selquad core: the drawn input buffer and divider dividing a 16 GHz sine, read on their extracted netlists
.include benches/chip.spice
.include benches/chip_op.spice
* the chain's other blocks from their schematics; signoff gives inbuf and divider as extracted
.include build/xschem/bias.spice
.include build/xschem/sequencer.spice
.include build/xschem/trimdac.spice
.include build/xschem/outbuf.spice
.include build/xschem/detcouple.spice
.include build/xschem/gilbert.spice
.include build/xschem/detfilt.spice
.include build/xschem/strongarm.spice
.include build/xschem/sampler_load.spice
* from the whole circuit's operating point at mid code, the clock from time zero: the divider must
* leave its balanced point and divide; the last 20 output periods before 16 ns are read
.param t_stop=16n
.csparam fin={fin}
.csparam t_stop={t_stop}

.control
set filetype=binary
* the steps and options of untrim.sp, whose operating point this run shares
option method=trap reltol=1e-3 rshunt=1e10 klu
let tmax = 2p
save v(i) v(ib) v(q) v(qb)
tran $&tmax $&t_stop 0 $&tmax
write core.raw
.endc
.end
