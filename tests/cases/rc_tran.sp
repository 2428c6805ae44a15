rc ladder for the raw reader
.subckt section in out
R1 in mid 1k
Xload mid out shunt
.ends
.subckt shunt a b
R2 a b 1k
C1 b 0 1p
.ends
Vin in 0 pulse(0 1 0 10p 10p 1n 2n)
Vcc vcc 0 1
Rl vcc 0 1k
X1 in out section
.tran 50p 2n
.save v(in) v(out) v(x1.mid) i(vcc)
.control
set num_threads=1
run
write rc_tran.raw
set filetype=ascii
write rc_tran_ascii.raw
.endc
.end
