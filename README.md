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

The figures below come from one clean-clone run of `.ci/run` (signoff run of signoff/selquad.toml)
on the schematic netlists of commit 97dcbc8, with estimated wire loads and no extracted layout. None
comes from a model, since the model is not built yet. That run ended SIGNOFF FAIL, because pd_current
missed its limit at fast_hot and was not yet on the pending list; every row not met is now listed in
signoff/pending, and CI has not been run again since.

| row | figure | tt | slow_cold | slow_hot | fast_hot | limit |
|---|---|---|---|---|---|---|
| divide_tt, divide | good periods of 20, 16 GHz in | 20 | 20 | 20 | 20 | 20 |
| swing | least output swing, 16 GHz in, codes 0, 16, 31 (mVppd) | 678 | 579 | 504 | 735 | >= 400 |
| swing | 8 GHz in, code 16 (mVppd) | 677 | 585 | 566 | 731 | >= 400 |
| swing | 2 GHz in, code 16 (mVppd) | 688 | 598 | 568 | 729 | >= 400 |
| power | both supplies, 16 GHz in, detector on (mW) | 83.9 | | | | <= 100 |
| vce_max | largest HBT VCE while dividing (V) | 1.37 | 1.42 | 1.32 | 1.33 | <= 1.5 |
| (no row) | master latch hold droop at code 16, 16 GHz in (%) | 2.61 | 0.47 | 1.81 | 4.16 | |
| wake | pd release to valid phases (ns) | 5.95 | 6.77 | 7.46 | 5.45 | <= 20 |
| vce_max_wake | largest HBT VCE over entry, hold, release, wake (V) | 2.27 | 2.16 | 2.02 | 2.35 | <= 1.5 |
| pd_current | both supplies in power-down, cal_clk running (uA) | 12.0 | 11.5 | 18.0 | 21.1 | <= 20 |
| det_gain | detector gain at the comparator input (mV/deg) | 34.6 | 44.2 | 33.4 | 26.2 | >= 10 |
| bias_pm | bias loop phase margin (deg) | 73.9 | 78.3 | 75.4 | 68.3 | >= 45 |
| startup | reference current after a 10 us ramp over a fast start | 1.000 | 1.000 | 1.000 | 1.000 | 0.9 to 1.1 |

The input buffer's first stage and the divider's power-down path were changed in this commit, and
the power-down current at fast_hot rose from 3.3 to 21.1 uA; its cause has not been found yet. The
untrimmed quadrature error at code 16 (untrim, 20 mismatch samples at tt) gave 18 values, mean
+0.34 deg and sigma 1.35 deg; two samples failed the settling check at 26 ns. The detector and
comparator cells are unchanged, and det_error is still missed (signoff/pending). The comparator
inputs settle 38 to 41 ns after pd falls (wake, t_det_ns). The trim, deterr and noise benches of that
run had not finished when this was written, so their figures are not in the table;
the trim unit current of 3.5 uA moved 0.59 deg a code at tt and 0.57 at fast_hot in the core bench
(benches/outside_ci.toml, run outside CI).

### Noise estimate

The noise bench runs .noise from the operating point of the bias, trim DAC, input buffer, divider,
output buffers and sampler loads, with the latches at their balanced point, integrates the latch's
output noise from 1 MHz to 64 GHz and divides it by the latch's crossing slope from a transient that
starts from the same operating point. At tt (`signoff sim signoff/selquad.toml noise --corner tt`,
commit 053ac52) it estimates a floor of -162.5 dBc/Hz and 18.9 fs rms. The same latches on a
classical clock pair and tail current source, with the same buffer, bias and loads, give -164.4
dBc/Hz and 15.2 fs. The estimate is from one operating point, so it leaves out the noise that the
drive devices add while they switch, its folding by the clock, flicker noise upconverted by the
switching, supply noise, and the detector's load on the latches. Each poly resistor's noise is
checked in the same run (1.03 times 4kTR for two rppd in series).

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
