selquad trim: quadrature error at the end codes and mid code
.include benches/chip.spice
.csparam fin={fin}
.csparam t_clock={t_clock}

.control
set filetype=binary
let period = 2 / fin
let tstop = t_clock + 4n + 24 * period
let tmax = 1 / (16 * fin)
save v(i) v(ib) v(q) v(qb)
foreach code 0 16 31
  alterparam code = $code
  reset
  tran $&tmax $&tstop 0 $&tmax uic
  write trim_code{$code}.raw
end
.endc
.end
