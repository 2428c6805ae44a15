selquad func: the whole circuit dividing, at codes 0, 16 and 31 at 16 GHz, code 16 below
.include benches/chip.spice
* each code's figures are read over the 20 output periods before the next code starts. at 16 GHz
* 8 ns a code reads swing, power and vce within 0.6 % of 10 ns at the four corners (records of
* the CI run of 4c0969e, read in 1 ns steps). t_first stays 22 ns: swing and power still move as
* the power-up settles (doc/failures.md)
.param t_first=22n t_step=8n
.param c1=0 c2=16 c3=31 c4=31 c5=31 c6=31 c7=31 c8=31
.param t2={t_first} t3={t_first+t_step} t4=1 t5=2 t6=3 t7=4 t8=5
.csparam fin={fin}
.csparam t_first={t_first}
.csparam t_step={t_step}

* saved as cards, since reset drops the saves of the control section: the outputs, the supply
* currents, the clock and a latch for hold droop, and every HBT terminal for the largest vce
.save v(i) v(ib) v(q) v(qb) i(vcc) i(vddl) v(xdut.ck) v(xdut.ckb) v(xdut.il) v(xdut.ilb)
.include build/benches/part_saves.spice

.control
set filetype=binary
* at most 2 ps a step below 16 GHz: with 4 or 8 ps a sampler load's HBT stalls as it first
* turns on at fast_hot (8 GHz in, 7.5 ns), and with 4 ps at 2 GHz in a detector HBT (xdet.xa.xq4a)
* stopped the run at tt at 32 ns ("timestep too small"; signoff sim of this deck, branch helper-b-2)
let tmax = 2p
if fin > 15e9
  let tmax = 1 / (16 * fin)
end
* the end codes above 10 GHz, where swing and vce are worst; mid code alone below. the record
* starts 22 output periods before the first window ends, two more than a window reads, at any input
if fin > 10e9
  let tstop = t_first + 2 * t_step
  let first_end = t_first
else
  alterparam c1 = 16
  alterparam c2 = 16
  alterparam c3 = 16
  reset
  let tstop = t_first + 40 / fin
  let first_end = tstop
end
let tstart = first_end - 44 / fin
* KLU, and reltol 1e-3, with which gear rejects no step on the edges at the 3.9 ps bound (with
* 1e-4 it rejected 2399 of 10982 in an untrim run); nothing here is read as a phase
option klu reltol=1e-3
tran $&tmax $&tstop $&tstart $&tmax uic
write func.raw
.endc
.end
