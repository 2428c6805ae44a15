four 8 GHz phases with Q 3 degrees late
Vi i 0 sin(2.3 0.2 8g 0 0 0)
Vib ib 0 sin(2.3 0.2 8g 0 0 180)
Vq q 0 sin(2.3 0.2 8g 0 0 -93)
Vqb qb 0 sin(2.3 0.2 8g 0 0 87)
Ri i 0 50
Rib ib 0 50
Rq q 0 50
Rqb qb 0 50
.tran 4p 1.25n 0 4p
.control
set num_threads=1
run
write quad.raw v(i) v(ib) v(q) v(qb)
.endc
.end
