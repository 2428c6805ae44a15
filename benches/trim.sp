selquad trim: quadrature error at the end codes, mid code and its neighbours
.include benches/chip.spice
.csparam fin={fin}
.csparam t_clock={t_clock}

.control
set filetype=binary
let period = 2 / fin
let tstop = t_clock + 4n + 24 * period
let tmax = 1 / (32 * fin)
save v(i) v(ib) v(q) v(qb)
foreach code 0 15 16 17 31
  alterparam code = $code
  reset
  tran $&tmax $&tstop 0 $&tmax uic
  write trim_code{$code}.raw
end
.endc
.end
