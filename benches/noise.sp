selquad noise: clock-path noise at the crossing state and the crossing slope, an estimate
.include benches/chip.spice
.csparam fin={fin}

* the first operating point has the input sine at its zero crossing, so the input buffer
* sits at its balanced crossing state
.control
set filetype=binary
noise v(xdut.ck, xdut.ckb) vclk dec 20 1e6 100e9
setplot noise1
write noise.raw onoise_spectrum
let tmax = 1 / (64 * fin)
save v(xdut.ck) v(xdut.ckb)
tran $&tmax 3n 0 $&tmax
write slope.raw
.endc
.end
