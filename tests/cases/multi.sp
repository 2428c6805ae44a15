three analyses in one batch raw file
Vin in 0 sin(0 1 1g) ac 1
R1 in out 1k
C1 out 0 1p
.op
.tran 50p 1n
.ac dec 2 1e6 1e9
.end
