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
 [bias] -- vbn vgp en en_div --> [trimdac] <- code[4:0], half     [qdet: detcouple, gilbert A + B, detfilt] -> [strongarm] -> cmp
   ^ pd                                                                                 ^ cal_clk, cal_en
   +--> ana_ok
```

## Drawn core

The input buffer and the divider are drawn from the kit's PCells by layout/core.py (`make layout`,
KLayout's Python; parts.py holds the drawing helpers, inbuf.py and divider.py each cell's floorplan)
and checked by signoff/core.toml. The divider's eight latch devices sit in a common-centroid array,
two rows of four interleaved ABBA along both axes, each emitter net's two devices point-symmetric
about the centre, with shorted dummies at the row ends. The four drive devices sit in a row with
each 0.5 pF coupling capacitor right under its drive, the caps in the order ckb, ck, ck, ckb, and ck
and ckb run side by side from the cell's edge to the axis with trunks of equal length. The input
buffer's ck and ckb leave its right edge where the divider's enter, so the two cells abut
(build/gds/core.gds, the figure below).

`signoff run signoff/core.toml` on a74a6ff: DRC no violation, LVS a match for both cells (divider 41
devices and 11 ports, input buffer 27 and 7), the layout fault (a latch device's emitter left
unconnected, tests/faults/latch_emitter_open.patch) caught by LVS, core_divide 20 good periods at
every corner on the extracted core; SIGNOFF PASS. Areas 22,736 um2 (divider, 196 x 116 um) and
4770.5 um2 (input buffer, 88 x 54.2 um). `make layout` prints the largest distance from an N+ region
outside a well to a substrate tie, 11.03 um (divider) and 19.29 um (input buffer) against 20 (LU.b),
and the smallest space beside a wide line against the kit's value: Metal1 0.40 and 0.82 um (0.22),
Metal2 0.25 and 0.40 um (0.24), Metal3 1.20 and 0.70 um, Metal4 0.40 um and none within 2 um,
Metal5 0.80 and 0.60 um (0.24; 0.6 where width and run pass 10 um), no TopMetal2 line wider than
5 um.

The core bench (the extracted core from the whole circuit's operating point, least swing over the
last 20 output periods before 16 ns) reads 631.4, 543.6, 426.9 and 694.7 mVppd at tt, slow_cold,
slow_hot and fast_hot. The extraction costs swing: at tt the same bench reads 674.8 mVppd on the
schematic, most of the loss on the drive bases (8.0 to 8.2 fF each, about 5.3 to 5.8 fF of it the
coupling capacitor's own bottom plate) and the latch outputs (doc/failures.md, Core layout). At
slow_hot the func bench's least swing at 16 GHz falls from 473.5 mVppd (schematic, CI run of
d46c5e8) to 406.8 (extracted, signoff sim func at slow_hot on a74a6ff), against 400. The extracted
core also reads a quadrature error of 1.51 deg at mid code against 0.38 on the schematic (core
bench at tt, no mismatch); the trim takes it up, and its cause is not traced.

![the drawn core: input buffer (left) and divider](doc/layout_core.png)

## Results

The figures below come from one clean-clone run of `.ci/run` (signoff run of signoff/selquad.toml,
empty HOME) on the schematic netlists of commit 9cf387f, with estimated wire loads and no extracted
layout. None comes from the model. The run ended SIGNOFF OPEN: every
failure was on the list in signoff/pending. It took 1602 s of wall time (26.7 minutes) and 11,425 s
of CPU on 8 cores. Trim now reads codes 16, 0 and 31 from the operating point: the clean-clone CI
run of d46c5e8 took 1291 s (21.5 minutes) and 8269 s of CPU, within the 24 minutes and 11,000 s that
this stage aims at, and its trim rows are in the table; its other rows read as the 9cf387f run's, as
below. The detector error bench took 28 to 35 s of CPU a sample at tt.

| row | figure | tt | slow_cold | slow_hot | fast_hot | limit |
|---|---|---|---|---|---|---|
| divide_tt, divide | good periods of 20, 16 GHz in | 20 | 20 | 20 | 20 | 20 |
| swing | least output swing, 16 GHz in, codes 0, 16, 31 (mVppd) | 690.9 | 583.6 | 473.5 | 762.8 | >= 400 |
| swing | 8 GHz in, code 16 (mVppd) | 683.1 | 608.0 | 527.5 | 745.2 | >= 400 |
| swing | 2 GHz in, code 16 (mVppd) | 694.5 | 624.8 | 534.1 | 749.0 | >= 400 |
| power | both supplies, 16 GHz in, detector on (mW) | 90.57 | | | | <= 100 |
| vce_max | largest HBT VCE while dividing (V) | 1.387 | 1.446 | 1.347 | 1.337 | <= 1.5 |
| wake | pd release to valid phases (ns) | 6.39 | 8.27 | 7.90 | 5.64 | <= 20 |
| vce_max_wake | largest HBT VCE over entry, hold, release, wake (V) | 1.424 | 1.439 | 1.340 | 1.374 | <= 1.5 |
| vce_max_powerup | largest VCE of the bias and sequencer while the supplies ramp (V) | 1.401 | 1.405 | 1.285 | 1.309 | <= 1.5 |
| (no row) | comparator inputs settled after release (ns) | 14 | 16 | 16 | 10 | (logic waits 20) |
| pd_current | both supplies in power-down, cal_clk running (uA) | 0.77 | 1.90 | 4.11 | 0.75 | <= 20 |
| det_gain | detector gain at the comparator input (mV/deg) | 18.0 | 19.2 | 15.0 | 16.3 | >= 10 |
| det_error | mean and sigma of the detector's error, 12 samples (deg) | 0.042, 0.165 | 0.013, 0.169 | 0.047, 0.211 | 0.079, 0.201 | 3 sigma within 0.5 |
| trim_down | correction from code 16 to code 0 (deg), CI run of d46c5e8 | 9.65 | 10.54 | 12.20 | 9.24 | >= 8 |
| trim_up | correction from code 16 to code 31 (deg), CI run of d46c5e8 | 9.07 | 9.89 | 11.44 | 8.69 | >= 8 |
| (no row) | one code, (code 31 - code 0)/31; largest step between adjacent codes (deg) | 0.609; 0.602 | 0.671; 0.662 | 0.776; 0.762 | 0.578; 0.578 | (R3.5: 0.8) |
| bias_pm | bias loop phase margin (deg) | 73.4 | 77.9 | 75.0 | 68.0 | >= 45 |
| startup | reference current after a 10 us ramp over a fast start | 1.000 | 1.000 | 1.000 | 1.000 | 0.9 to 1.1 |
| noise_floor | latch noise floor estimate (dBc/Hz), stretch | -163.02 | -161.47 | -151.98 | -163.93 | <= -155 |
| jitter_estimate | rms jitter estimate (fs), stretch | 17.77 | 21.24 | 63.36 | 16.00 | |

det_error is missed at every corner: the magnitude of the mean plus three sigma is 0.54, 0.52, 0.68
and 0.68 deg against 0.5, down from 0.83 to 1.36 deg. Each Gilbert cell now reads both its ports at
the output buffers, so the detector sees the buffers' own shift, and its switching units run near
peak fT; what is left is the top units' emitter capacitance and the comparator with its filter
(doc/failures.md, Detector taps). With it the error budget after trim is 0.84 to 1.08 deg against
1.5 (doc/design_review.rst). The untrimmed quadrature error at code 16 (untrim, 20 samples at tt,
all settled) has mean 0.55 deg and sigma 1.69 deg. Inside those runs the detector's summing node reads
zero at a mean output phase 0.015 deg from 90 deg, as the detector bench does, but with a sigma of
0.43 deg against the bench's 0.13 deg; the cause is not traced yet (signoff/pending, det_drive). The
noise estimate at slow_hot misses the stretch row: at the latches' balanced operating point their
loop peaks at 20 GHz (signoff/pending).

### Noise estimate

The noise bench runs .noise from the operating point of the bias, trim DAC, input buffer, divider,
output buffers and sampler loads, with the latches at their balanced point, integrates the latch's
output noise from 1 MHz to 64 GHz and divides it by the latch's crossing slope from a transient that
starts from the same operating point. At tt (CI run of 9cf387f) it estimates a floor of
-163.0 dBc/Hz and 17.8 fs rms. The same latches on a classical clock pair and tail current source,
with the same buffer, bias and loads, give -164.3 dBc/Hz and 15.3 fs, so this estimate puts the
emitter drive 1.3 dB worse than the tail source at tt, and 6.9 dB worse at slow_hot (-152.0 against
-158.8 dBc/Hz); the drive's lower noise is not shown (R4.4). The estimate is from one operating point, so it leaves out the noise that the
drive devices add while they switch, its folding by the clock, flicker noise upconverted by the
switching, supply noise, and the detector's load on the latches. Each poly resistor's noise is
checked in the same run (1.03 times 4kTR for two rppd in series).

![outputs at tt](doc/func_tt.png)

## Calibration logic

rtl/selquad_cal.sv runs the trim search and keeps the code. It runs on cal_clk (100 MHz). After reset
it holds code 16 with no valid code and keeps the analog part off (pd = 1) until it sees sleep low.
Once awake it waits for ana_ok, and it runs a search whenever no valid code is held or cal_req has
asked for one. The search sets bits 4 to 0 in turn with half on. Each trial code is set, the
detector's filter is given 9 cycles, the comparator is strobed once, and the bit is kept or cleared
on the next edge. While half is 1 the trim DAC moves Iu/2 from master to slave, so trial code c is
compared at the midpoint between codes c - 1 and c and the search ends at the nearest code. From a
cal_req edge the search takes 54 cycles against the specification's 64: three to take the request
through its synchroniser, one to start, and 50 for the five bits, the last of which writes the code.

| port | dir | meaning |
|---|---|---|
| clk | in | cal_clk, 100 MHz, free-running |
| rst_n | in | asynchronous reset, to be released away from a clock edge |
| sleep | in | 1 = power down, through a two-flop synchroniser |
| cal_req | in | a rising edge asks for a search; held two cycles or more; two-flop synchroniser |
| cmp | in | the comparator's decision, 1 = the I-to-Q phase is above 90 deg |
| ana_ok | in | the analog part is up, through a two-flop synchroniser cleared while pd is 1 |
| code_ovr_en, code_ovr[4:0] | in | put code_ovr on the code pins and hold searches off |
| pd | out | 1 = analog part off |
| cal_en | out | high over exactly one rising edge of cal_clk a compare, launched on the falling edge |
| code[4:0], half | out | trim code and half cell |
| ready | out | awake, ana_ok seen, two cycles (20 ns) past pd falling, a valid or overridden code, no search |
| cal_done | out | a valid code is held and no search is running |

The code lives in a held register that is written and marked valid only when a search completes.
Sleep aborts a search, puts the held code back on the pins and leaves the search owed, so it runs
again after the wake. A wake with a valid code and no request sets ready without a search. A cal_req
while asleep opens the gated clock for the one edge that records it, and the search runs after the
wake. A drop of ana_ok while awake clears the valid code, and a new search follows once ana_ok
returns. In sleep the clock is gated by the kit's sg13g2_lgcp_1 (a behavioural latch and gate in
simulation, chosen by the define KIT_CLOCK_GATE that the flow sets), and only the synchronisers of
sleep and cal_req stay clocked.

rtl/selquad_model.sv is the real-number model of the analog part that the logic sees. The trim DAC
gives dI = I_master - I_slave from each bit's own current, the fixed element on the slave and the
half cell, (2 code - 31) Iu nominally. The divider's quadrature error is phi_u + k1 dI + k2 dI^2 +
k3 dI^3, and its I, Q, IB and QB outputs toggle at 8 GHz with Q delayed by 90 deg plus that error.
The detector's two Gilbert cells give gain_a (err + skew_a) + vos_a and gain_b (err - skew_b) + vos_b,
which sum into a filter whose output v follows (target - v)/tau from t_det_ns after pd falls. The
comparator decides cmp = (v + vos_cmp > 0) t_decide_ns after each strobe, and ana_ok rises
t_ana_ok_ns after pd falls while VCC is present. Every parameter is a module parameter, and a file
of "name value" lines given by +model=FILE overrides any of them. The cal and agree benches write
that file from block simulations in each run (below). tests/cases/model_tt.txt, which the logic bench
reads, holds typical figures typed in from the project's runs at tt on the schematic core (a code of
0.61 deg, reach 9.65 and 9.07 deg, detector gain 18 mV/deg, tau 12 ns, valid phases 6.4 ns and the
detector settled 14 ns after the release), not a fit from block simulations.

The logic's rows, from `signoff sim signoff/selquad.toml BENCH --corner tt` on commit ee4dd66:

| row | figure | value | limit | CPU |
|---|---|---|---|---|
| logic_bench | failed checks of the 169 in the logic bench, around the model | 0 | 0 | 2.7 s |
| logic_reset | output bits unknown after reset, on the RTL and on the flow's synthesised netlist | 0, 0 | 0 | 5.6 s |
| flow_setup | worst setup slack of the routed logic, slow corner; fast 2.404 (ns) | 1.740 | >= 0 | 68 s for the flow |
| flow_hold | worst hold slack of the routed logic, fast corner; slow 0.291 (ns) | 0.065 | >= 0 | |
| flow_violations | detailed-route DRC markers, antenna nets and unrouted nets | 0 | 0 | |

The flow (tb/flow.py, in build/flow) places and routes 247 cells, 36 of them flip-flops and one the
clock gate, in 3739 um2 of cells on a 19,286 um2 die, and takes about 63 s of wall time on one thread.

## Calibration bench and model agreement

The cal bench runs once for each corner and mismatch sample. benches/cal.py runs three block
simulations through the corner's header and the sample's netlist (the input buffer and divider
extracted), writes the model's parameter file from their figures, and runs rtl/selquad_model.sv with
rtl/selquad_cal.sv in Icarus (tb/selquad_cal_run.sv) from a wake with no valid code to cal_done.

| block deck | what it simulates | model parameters |
|---|---|---|
| benches/caldac.sp | bias and trim DAC, references held at their running level; a DC sweep over code 0, each bit alone, half alone and mid code, and AC at 100 MHz | i_bit0 to i_bit4, i_half, i_fixed; the DAC's mid-code currents and output impedance and vgp's source impedance for the clock path |
| benches/calclock.sp | input buffer, divider, output buffers and sampler loads, the references fed by the DAC's figures and a bench skew source; settled quadrature error at dI about 0, -60, -120, +60 and +120 uA | phi_u, k1, k2, k3 (cubic least squares on the five skews, against the dI that the ammeters read) |
| benches/deterr.sp | the detector bench: each cell at two held phases, the comparator's search, the filter's step | gain_a, gain_b, skew_a, skew_b (each cell's zero, referred to the output phase), vos_a (the filter's offset), vos_cmp (the comparator's trip), tau_ns (the 1 - 1/e point of the filter's step), t_decide_ns (slowest decision) |

t_ana_ok_ns, t_wake_ns and t_det_ns are typed in for each corner from the wake bench
(signoff/pending, model_wake). cal prints qerr_deg, the magnitude of the model's quadrature error at
the code found with half off, and cycles, the cal_clk cycles from sleep falling (the wake) to
cal_done; from a wake the search takes 57 cycles, three more than from a cal_req while awake.

The clock path leaves out the detector's load on the outputs, which moves the quadrature error by
0.031 deg at tt. Each step of the skew leads with a decaying overshoot matched to the drive bases'
1.7 ns (1.5 ns at fast_hot, 1.9 ns at the slow corners), so that a step settles in 4 to 6 ns; every
window is held to the settled check (doc/failures.md, Calibration bench).

Figures from the model (`signoff sim signoff/selquad.toml cal --corner CORNER --samples 2 --seed 1`
on this branch's last commit; tt also without mismatch). Each sample's block simulations took 79 to
95 s of CPU with two samples running side by side, and the tt run without mismatch took 60.5 s
alone (caldac 1.6 s, calclock 32.8 s, deterr 23.7 s).

| corner | sample | code found (least error at) | qerr_deg | cycles | detector trip (deg) | phi_u (deg), k1 (deg/uA) |
|---|---|---|---|---|---|---|
| tt | no mismatch | 14 (14) | 0.0996 | 57 | +0.002 | 1.090, 0.1006 |
| tt | 10001 | 13 (12) | 0.8824 | 57 | +0.499 | 3.023, 0.1027 |
| tt | 10002 | 13 (13) | 0.0794 | 57 | -0.046 | 2.027, 0.0983 |
| slow_cold | 10001 | 13 (13) | 0.4145 | 57 | | |
| slow_cold | 10002 | 13 (13) | 0.0381 | 57 | | |
| slow_hot | 10001 | 13 (13) | 0.2918 | 57 | +0.605 | 2.995, 0.1490 |
| slow_hot | 10002 | 13 (13) | 0.0563 | 57 | -0.056 | 2.547, 0.1402 |
| fast_hot | 10001 | 12 (11) | 0.6009 | 57 | +0.455 | 3.357, 0.0864 |
| fast_hot | 10002 | 13 (13) | 0.2016 | 57 | +0.017 | 1.736, 0.0824 |

Where the code found is not the code of least error, the detector's own error (its trip, as the
detector bench reads it for that sample) put the search's threshold past the midpoint of two codes;
qerr_deg then lies near the trip plus half a code. A code moves 0.64 to 1.17 deg (k1 times 7.88 uA)
with the extracted core, against 0.58 to 0.78 deg on the schematic core, so slow_hot's half code is
0.59 deg. Both rows are met on these samples; the stretch row of 0.7 deg is missed at tt sample
10001.

agree (tt, no mismatch) takes the same block simulations and compares the model's quadrature error
with the whole circuit's at codes 16, 23, 24, 31, 15, 8, 7 and 0, stepped in that order from the
operating point (benches/agree.sp), each settled.

Figures of `signoff sim signoff/selquad.toml agree --corner tt` on this branch's last commit: the
transistors' windows moved at most 0.023 deg from the window before, and the run took 496 s of CPU
(436 s of it the whole circuit's 80.5 ns).

| code | 16 | 23 | 24 | 31 | 15 | 8 | 7 | 0 |
|---|---|---|---|---|---|---|---|---|
| transistors (deg) | 1.535 | 7.139 | 7.939 | 13.728 | 0.705 | -4.924 | -5.723 | -11.520 |
| model (deg) | 1.487 | 7.056 | 7.859 | 13.582 | 0.694 | -4.892 | -5.700 | -11.474 |

max_err_deg is 0.1451 at code 31 (row agree, 0.5). The model reads low on the side of positive
skew, by 0.05 deg at mid code, of which the detector's load (0.031 deg at tt) is left out of the
clock path.

## Use

`make sim` netlists every cell and runs the whole circuit at tt with a 16 GHz, 200 mVpp sine from
50 ohm, prints its figures and writes doc/func_tt.png. `make logic`, `make logic_reset` and `make flow` run the calibration logic's bench, its reset
test and the stock OpenROAD flow (Icarus 13, yosys with read_slang, and the flow in $FLOW_HOME).
`make cal` runs the cal bench on two mismatch samples at tt and `make agree` the agree bench.
`make test` runs the Python tests and
`signoff run` on every configuration in signoff/. The project needs `signoff`, the sign-off tool
installed on the machine, with xschem, ngspice and the IHP SG13G2 PDK under $PDK_ROOT. Only a last
line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the list in
signoff/pending, which CI prints.

## Layout of the project

| folder | contents |
|---|---|
| xschem | inbuf, divider, outbuf, bias, sequencer, gilbert, detfilt, strongarm, sampler_load and detcouple, drawn as circuits with their symbols (their own source, each size with its reason on the sheet); trimdac.sch and trimdac.sym, the trim DAC's regular array typed out by src/make_trimdac.py (generated, committed) |
| xschem/src | make_trimdac.py, the generator of the trim DAC's array (`make schematics`; edit it, not trimdac.sch) |
| spice | hand-written levels above the leaf cells: selquad.spice (top), qdet.spice, wire-load estimates |
| benches | ngspice decks of the transistor benches, the part in its application (chip.spice), post scripts; outside_ci.toml holds the runs made outside CI (core, hold, detector wake, the settled detector search of `make detsearch`, crossings) |
| measure | the measurement package (raw files, crossings, phase order, swing, quadrature error, wake time, VCE, power, noise) |
| tests | pytest tests of the measurement package; tests/cases holds the inputs the project writes (model_tt.txt, the model's typical parameters); tests/faults holds the planted faults |
| rtl | the calibration logic (selquad_cal.sv) and the real-number model (selquad_model.sv) |
| tb | the Icarus logic bench and reset test, the flow script and its timing report (`make logic`, `make logic_reset`, `make flow`) |
| flow | the stock OpenROAD flow's configuration for the logic: config.mk, the SDC, track pitches and routing adjustment |
| signoff | the sign-off configuration, the copy of the locked limits, and the pending list |
| layout | KLayout scripts that draw the core's cells from the kit's PCells (core.py, inbuf.py, divider.py, parts.py), plot.py for the layout's figure |
| doc | the review table (design_review.rst), failures, the crossings (corners.md), plots |
