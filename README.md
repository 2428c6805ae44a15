# selquad

selquad is a self-calibrating quadrature divide-by-two on IHP SG13G2 for the clock path of a 16 Gb/s
optical transceiver. It takes the PLL's 16 GHz clock, single-ended, and gives a half-rate CDR four
phases at 8 GHz (I, Q, IB, QB). A 5-bit trim of the master-against-slave reference current corrects
the quadrature error, and a StrongARM comparator behind a swapped-port Gilbert detector tells the
calibration logic which way to move. The analog part powers down while the logic keeps the code.

The divider's latches have no tail current source. Each latch's track and hold pairs sit on
common-emitter devices whose bases are driven by the clock through coupling capacitors and whose
shared emitter resistor sets the current, following the emitter drive of "A low phase noise and
wide-bandwidth BiCMOS SiGe:C 0.25 um digital frequency divider for an on-chip phase-noise measurement
circuit" (Godet et al., section III). The track drive bases follow the latch's own reference and the
hold drive bases the mean of both references, so the trim moves each latch's switching instant on
the clock slope.

```
 clk_in -> [inbuf] -- ck/ckb --> [divider] -- il ilb ql qlb --> [outbuf] x2 -> i ib q qb -> CDR sampler
 (50 ohm)                          ^ ref_m ref_s       |                    |
 [bias] -- vbn vgp en en_div --> [trimdac] <- code[4:0], half     [qdet: gilbert A + B, detfilt] -> [strongarm] -> cmp
   ^ pd                                                                                 ^ cal_clk, cal_en
   +--> ana_ok
```

## Results

STATUS

## Use

`make sim` netlists every cell and runs the whole circuit at tt with a 16 GHz, 200 mVpp sine from
50 ohm, prints its figures and writes doc/func_tt.png. `make test` runs the Python tests and
`signoff run` on every configuration in signoff/. The project needs `signoff`, the sign-off tool
installed on the machine, with xschem, ngspice and the IHP SG13G2 PDK under $PDK_ROOT. Only a last
line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the list in
signoff/pending, which CI prints.

## Layout of the project

| folder | contents |
|---|---|
| xschem/src | leaf cells as device lists, one block a file, each size with its reason |
| xschem | the schematics and symbols typed out from them by make_schematic.py (generated, committed) |
| spice | hand-written levels above the leaf cells: selquad.spice (top), qdet.spice, wire-load estimates |
| benches | ngspice decks of the transistor benches, the part in its application (chip.spice) and post.py |
| measure | the measurement package (raw files, crossings, phase order, swing, quadrature error, wake time, VCE, power, noise) |
| tests | pytest tests of the measurement package; tests/cases holds the inputs the project writes |
| signoff | the sign-off configuration, the copy of the locked limits, and the pending list |
| doc | review table, failures, second review (design_review.rst), plots |
