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

The figures below come from one clean-clone run of `.ci/run` (signoff run of signoff/selquad.toml,
empty HOME) on the schematic netlists of commit 39ef380, with estimated wire loads and no extracted
layout. None comes from a model, since the model is not built yet. The run ended SIGNOFF OPEN: every
failure was on the list in signoff/pending. It took 3523 s (59 minutes), over the 24 minutes that
CI is meant to take (signoff/pending, ci_time); deterr's 48 runs took 17750 of the 27870 s that
its runs took in all (each run's time from its files).

| row | figure | tt | slow_cold | slow_hot | fast_hot | limit |
|---|---|---|---|---|---|---|
| divide_tt, divide | good periods of 20, 16 GHz in | 20 | 20 | 20 | 20 | 20 |
| swing | least output swing, 16 GHz in, codes 0, 16, 31 (mVppd) | 636.4 | 572.3 | 468.1 | 710.5 | >= 400 |
| swing | 8 GHz in, code 16 (mVppd) | 666.9 | 613.8 | 543.3 | 721.0 | >= 400 |
| swing | 2 GHz in, code 16 (mVppd) | 695.6 | 639.4 | 559.2 | 750.0 | >= 400 |
| power | both supplies, 16 GHz in, detector on (mW) | 85.74 | | | | <= 100 |
| vce_max | largest HBT VCE while dividing (V) | 1.377 | 1.409 | 1.303 | 1.339 | <= 1.5 |
| (no row) | master latch hold droop at code 16, 16 GHz in (%) (1) | 1.31 | -5.04 | -6.42 | 5.65 | |
| wake | pd release to valid phases (ns) | 6.27 | 8.46 | 7.65 | 5.64 | <= 20 |
| vce_max_wake | largest HBT VCE over entry, hold, release, wake (V) | 1.425 | 1.405 | 1.305 | 1.340 | <= 1.5 |
| (no row) | comparator inputs settled after release (ns) | 13 | 15 | 17 | 11 | (logic waits 20) |
| pd_current | both supplies in power-down, cal_clk running (uA) | 0.85 | 1.98 | 4.21 | 0.82 | <= 20 |
| det_gain | detector gain at the comparator input (mV/deg) | 18.5 | 20.2 | 16.7 | 16.8 | >= 10 |
| det_error | mean and sigma of the detector's error, 12 samples (deg) | -0.043, 0.338 | 0.003, 0.454 (10) | -0.046, 0.380 | -0.030, 0.267 | 3 sigma within 0.5 |
| trim_down | correction from code 16 to code 0 (deg) | 10.07 | 11.30 | 12.22 | 9.14 | >= 8 |
| trim_up | correction from code 16 to code 31 (deg) | 9.28 | 10.31 | 11.42 | 8.62 | >= 8 |
| (no row) | one code, (code 31 - code 0)/31; largest step between adjacent codes (deg) | 0.624; 0.616 | 0.697; 0.681 | 0.762; 0.745 | 0.573; 0.570 | (R3.5: 0.8) |
| bias_pm | bias loop phase margin (deg) | 73.9 | 78.3 | 75.4 | 68.3 | >= 45 |
| startup | reference current after a 10 us ramp over a fast start | 1.000 | 1.000 | 1.000 | 1.000 | 0.9 to 1.1 |
| noise_floor | latch noise floor estimate (dBc/Hz), stretch | -162.81 | -161.26 | -150.53 | -163.45 | <= -155 |
| jitter_estimate | rms jitter estimate (fs), stretch | 18.21 | 21.76 | 74.87 | 16.91 | |

(1) The hold droop is a small difference of two readings of the latch and moves with the step
method: func's gear steps at the 3.9 ps bound read 1.31 % at tt, a 2 ps trapezoidal reference run
0.57 % (hand run on 4456639, doc/failures.md).

det_error is missed at every corner: three sigma about the mean reaches 0.83 to 1.36 deg, and
samples 3 and 4 at slow_cold gave no value, because the search's late decisions did not bracket the
trip. Nearly all of the spread comes from the Gilbert cells' HBTs, and about half of that is output
phase moved through the divider's 82 ohm latch outputs, which the detector does not see
(doc/failures.md). The untrimmed quadrature error at code 16 (untrim, 20 samples at tt, all
settled) has mean 0.007 deg and sigma 1.56 deg. The noise estimate at slow_hot misses the stretch
row: at the latches' balanced operating point their loop peaks at 20 GHz (signoff/pending).

### Noise estimate

The noise bench runs .noise from the operating point of the bias, trim DAC, input buffer, divider,
output buffers and sampler loads, with the latches at their balanced point, integrates the latch's
output noise from 1 MHz to 64 GHz and divides it by the latch's crossing slope from a transient that
starts from the same operating point. At tt (CI run of
39ef380) it estimates a floor of -162.8 dBc/Hz and 18.2 fs rms. The same latches on a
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
| xschem/src | leaf cells as device lists, one block a file, each size with its reason; trimdac.cir is typed out by make_trimdac.py (its regular array) |
| xschem | the schematics and symbols typed out from them by make_schematic.py (generated, committed) |
| spice | hand-written levels above the leaf cells: selquad.spice (top), qdet.spice, wire-load estimates |
| benches | ngspice decks of the transistor benches, the part in its application (chip.spice), post scripts; outside_ci.toml holds the runs made outside CI (core, hold, detector wake, crossings) |
| measure | the measurement package (raw files, crossings, phase order, swing, quadrature error, wake time, VCE, power, noise) |
| tests | pytest tests of the measurement package; tests/cases holds the inputs the project writes |
| signoff | the sign-off configuration, the copy of the locked limits, and the pending list |
| doc | the review table (design_review.rst), failures, the crossings (corners.md), plots |
