selquad func: the whole circuit dividing, at codes 0, 16 and 31 at 16 GHz
.include benches/chip.spice
.csparam fin={fin}
.csparam t_clock={t_clock}

.control
set filetype=binary
let period = 2 / fin
let tstop = t_clock + 4n + 24 * period
let tmax = 1 / (16 * fin)
if tmax > 8p
  let tmax = 8p
end
* every node and the end codes at 16 GHz, where swing and vce are worst; mid code below
if fin > 10e9
  save all i(vcc) i(vddl)
  set codes = ( 0 16 31 )
else
  save v(i) v(ib) v(q) v(qb) i(vcc) i(vddl)
  set codes = ( 16 )
end
foreach code $codes
  alterparam code = $code
  reset
  tran $&tmax $&tstop 0 $&tmax uic
  write func_code{$code}.raw
end
.endc
.end
