rc low-pass for the complex raw reader
Vin in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1p
.ac dec 4 1e7 1e10
.control
set num_threads=1
run
write rc_ac.raw
set filetype=ascii
write rc_ac_ascii.raw
.endc
.end
