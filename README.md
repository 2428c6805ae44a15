# selquad

selquad is a self-calibrating quadrature divide-by-two on IHP SG13G2 for the clock path of a 16 Gb/s
optical transceiver. It takes the PLL's 16 GHz clock, single-ended, and gives a half-rate CDR four
phases at 8 GHz (I, Q, IB, QB). A 5-bit trim of the master-against-slave reference current corrects
the quadrature error, and a StrongARM comparator behind a swapped-port Gilbert detector tells the
calibration logic which way to move. The analog part powers down while the logic keeps the code.

The divider's latches have no tail current source and no shared tail element. Each latch's track
and hold pairs sit on their own common-emitter drive devices, whose bases are driven by the limited
clock through coupling capacitors and whose own 33 ohm degeneration returns to a node held by
9.6 pF, following the emitter drive of "A low phase noise and wide-bandwidth BiCMOS SiGe:C 0.25 um
digital frequency divider for an on-chip phase-noise measurement circuit" (Godet et al., section
III). Each latch's track drive follows its own reference and its hold drive the other latch's, so
the trim moves each latch's switching instant on the clock slope. A sequencer cell releases the
bias, then the buffers (en), then the divider (en_div), and raises ana_ok on the VDDL side.

```
 clk_in -> [inbuf] -- ck/ckb --> [divider] -- il ilb ql qlb --> [outbuf] x2 -> i ib q qb -> CDR sampler
 (50 ohm)                          ^ ref_m ref_s       |                    |
 [bias] -- vbn vgp en en_div --> [trimdac] <- code[4:0], half     [qdet: gilbert A + B, detfilt] -> [strongarm] -> cmp
   ^ pd                                                                                 ^ cal_clk, cal_en
   +--> ana_ok
```

## Results

Every figure below comes from one run of `.ci/run` (signoff run of signoff/selquad.toml) on the
schematic netlists of commit 5531f16, with estimated wire loads and no extracted layout. None comes
from a model, since the model is not built yet. Rows not met are listed in signoff/pending.

| row | figure | tt | slow_cold | slow_hot | fast_hot | limit |
|---|---|---|---|---|---|---|
| divide_tt, divide | good periods of 20, 16 GHz in | 20 | 20 | 20 | 20 | 20 |
| swing | least output swing, 16 GHz in, codes 0, 16, 31 (mVppd) | 591 | 562 | 487 | 615 | >= 400 |
| swing | 8 GHz in, code 16 (mVppd) | 631 | 597 | 547 | no value | >= 400 |
| swing | 2 GHz in, code 16 (mVppd) | no value | 592 | 518 | no value | >= 400 |
| power | both supplies, 16 GHz in, detector on (mW) | 73.5 | | | | <= 100 |
| vce_max | largest HBT VCE while dividing (V) | 1.41 | 1.49 | 1.41 | 1.35 | <= 1.5 |
| wake | pd release to valid phases (ns) | 24.1 | 27.7 | 27.4 | 20.1 | <= 20 |
| vce_max_wake | largest HBT VCE over entry, hold, release, wake (V) | 2.35 | 2.23 | 2.21 | 2.45 | <= 1.5 |
| pd_current | both supplies in power-down, cal_clk running (uA) | 0.76 | 1.43 | 1.54 | 3.28 | <= 20 |
| trim_down | correction from code 16 to code 0 (deg) | 17.4 | 17.3 | 19.0 | 18.8 | >= 8 |
| trim_up | correction from code 16 to code 31 (deg) | 15.9 | 15.4 | 17.3 | 17.7 | >= 8 |
| (no row) | mean degrees per code, codes 0 to 31 | 1.08 | 1.05 | 1.17 | 1.18 | |
| det_gain | detector gain at the comparator input (mV/deg) | 34.6 | 44.2 | 33.4 | 26.2 | >= 10 |
| bias_pm | bias loop phase margin (deg) | 65.0 | 67.1 | 66.8 | 64.6 | >= 45 |
| startup | reference current after a 10 us ramp over a fast start | 1.000 | 1.000 | 1.000 | 1.000 | 0.9 to 1.1 |

"No value" marks a run that ngspice stopped during the power-up transient ("timestep too small" in
the bias cell). The power-down current does not yet include the SAR logic, which is not built. The
divider's hold keeps its swing: the master latch loses 2.0 % of its swing over the hold half-cycle at
tt and 4.9 % at fast_hot (func bench, `hold_droop_pct`). The detector error (deterr, 12 mismatch
samples a corner) reaches -0.56 to -0.82 deg at three sigma against 0.5 deg. doc/failures.md gives
the trim authority measured on the divider (DR9).

![outputs at tt](doc/func_tt.png)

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
