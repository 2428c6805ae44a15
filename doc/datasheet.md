# selquad: self-calibrating quadrature divide-by-two, IHP SG13G2

Reference manual of the IP. Figures name the run that made them and say whether they come from the
schematic, the extracted layout of the input buffer and divider, or the model.

## 1. Function

selquad takes a PLL's 16 GHz clock, single-ended, and gives a half-rate CDR four phases at 8 GHz:
I, Q, IB and QB, with I leading Q by 90 deg. It divides any input from 2 to 16 GHz. A master-slave
pair of CML latches divides by two; each latch's track and hold pairs sit on their own
common-emitter drive devices, voltage-driven at their bases by the limited clock through coupling
capacitors (the emitter drive of "A low phase noise and wide-bandwidth BiCMOS SiGe:C 0.25 um digital
frequency divider for an on-chip phase-noise measurement circuit", Godet et al., section III). A
5-bit trim DAC skews the master's reference current against the slave's and so moves the quadrature
error; a swapped-port pair of Gilbert cells reads the error, a StrongARM comparator decides its sign,
and the calibration logic runs a successive-approximation search at start-up. The analog part
powers down to microamps while the logic keeps the code, and wakes within 20 ns without a new search.

## 2. Block diagram

```
                 VCC 2.5 V                                                            |  VDDL 1.2 V
 clk_in -> [inbuf] --ck/ckb--> [divider] --il ilb ql qlb--> [outbuf] x2 -> i ib q qb -> CDR sampler
 50 ohm                         ^ref_m ^ref_s                    |
 [bias] --vbn vgp en en_div--> [trimdac] <- code[4:0], half     [qdet: detcouple, gilbert A + B, detfilt] -> [strongarm] -> cmp
   ^ pd                                   ^                                                 ^ cal_clk, cal_en
   +--> ana_ok ---------------------------+-- [selquad_cal: SAR search, held code, clock gate] <-- cmp
```

The drawn core is the input buffer and the divider (layout/core.py); the other blocks are xschem
schematics, and the routes between blocks are wire-load estimates (spice/wires.spice).

## 3. Pins

Analog part (spice/selquad.spice):

| pin | dir | level | meaning |
|---|---|---|---|
| vcc | supply | 2.5 V +-5 % | analog supply |
| vddl | supply | 1.2 V +-10 % | comparator, level shifts and the calibration logic |
| gnd | supply | 0 | |
| clk_in | in | 200 mVpp sine, 2 to 16 GHz, from 50 ohm | single-ended clock, AC-coupled on chip (400 fF) |
| i, ib, q, qb | out | 400 mVppd or more a pair | 8 GHz phases into the CDR sampler; I leads Q by 90 deg |
| pd | in | 1.2 V CMOS | 1 = analog (VCC) domain off |
| cal_en | in | 1.2 V CMOS | 1 = the comparator is strobed by cal_clk |
| code[4:0], half | in | 1.2 V CMOS | trim code (16 mid, 0 and 31 the ends); half adds half a step during compares |
| cal_clk | in | 1.2 V CMOS, 100 MHz | comparator strobe |
| cmp | out | 1.2 V CMOS | 1 = the I-to-Q phase is above 90 deg |
| ana_ok | out | 1.2 V CMOS | 1 = bias up and VCC present; held low on the VDDL side when VCC is absent |

Calibration logic (rtl/selquad_cal.sv), on vddl and cal_clk:

| pin | dir | meaning |
|---|---|---|
| clk | in | cal_clk, 100 MHz, free-running |
| rst_n | in | asynchronous reset: held code 16, no valid code, pd 1; release away from a clock edge |
| sleep | in | 1 = power down; two-flop synchroniser |
| cal_req | in | a rising edge asks for a search; held two cycles or more; two-flop synchroniser |
| cmp, ana_ok | in | from the analog part; ana_ok through a two-flop synchroniser |
| code_ovr_en, code_ovr[4:0] | in | put code_ovr on the code pins and hold searches off |
| pd, cal_en, code[4:0], half | out | to the analog part |
| ready | out | awake, ana_ok seen, 20 ns past pd falling, a valid or overridden code, no search |
| cal_done | out | a valid code is held and no search runs |

## 4. Power-down and wake

- Entry: sleep high; two cal_clk edges later the synchroniser passes it, and the logic raises pd at
  the next edge. A search in progress is aborted and the held code goes back on the pins. Inside the
  analog part the sequencer lowers en_div (the divider's footer), then en (input and output buffers,
  detector), then the bias; the footers let each stack float up to VCC, so no HBT holds its collector
  far above its emitter.
- In power-down the logic keeps its code; its clock is gated (sg13g2_lgcp_1) except the synchronisers
  of sleep and cal_req, and the comparator is not strobed.
- Wake: sleep low; the logic lowers pd after its synchroniser. The bias starts first (its replicas on
  the unswitched ground), then en releases the buffers and the trim DAC, en_div the divider 3 to 4 ns
  later once the DAC's current has come up, and ana_ok rises on the VDDL side. Valid phases follow
  within the wake row's time (section 6), which the wake bench
  measures after 12 ns of power-down entered while dividing. ready rises once ana_ok is seen, two
  cal_clk cycles (20 ns) have passed since pd fell, and a valid code is held; a wake with a valid
  code runs no search.
- A drop of ana_ok while awake (VCC lost) clears the valid code; a new search follows once ana_ok
  returns.

## 5. Trim procedure

The quadrature error moves by one step of about 0.6 deg a code (section 6, trim rows), 9 deg or more
each way from mid code. The logic's search, from a cal_req edge or the first wake after reset:

1. Cycles 1 to 3: the request passes the two-flop synchroniser; the search waits while ana_ok is low.
2. Cycle 4: half is set (the trim DAC moves half a step from master to slave during compares), the
   code starts from 0 with bit 4 as the first trial.
3. For each bit from 4 to 0, ten cycles: set the bit (trial code), wait 9 cycles for the detector's
   filter (tau about 12 ns), strobe the comparator once (cal_en over one rising edge), and keep the
   bit if the phase is below 90 deg, clear it otherwise.
4. After bit 0 the code is written into the held register, marked valid, half is cleared and
   cal_done rises: 54 cycles from the request, 540 ns at 100 MHz, against 64 cycles allowed.

After the first wake from reset, or any wake with no valid code, the search follows ana_ok and
the 20 ns wait: cal_done comes 57 cal_clk cycles after sleep falls (cal_cycles in section 6, 64
allowed). A wake with a valid code runs no search, and ready rises once the 20 ns have passed.

Since every trial is compared half a step away, the search ends at the code nearest to zero error.
code_ovr_en puts code_ovr on the pins instead, for test.

## 6. Figures

<!-- figures: generated by doc/datasheet_figures.py -->

Figures of the clean-clone CI run of 4667f29 (`.ci/run`, empty HOME: signoff run of signoff/selquad.toml and signoff/core.toml).
'from' says whether each comes from the schematic, the extracted layout of the input buffer
and divider, or the model. Where a row takes mismatch samples, a cell gives the least and
greatest of its figures.

| row | what | condition | tt | slow_cold | slow_hot | fast_hot | limit | unit | from |
|---|---|---|---|---|---|---|---|---|---|
| divide_tt | four phases in order at 8 GHz from a 16 GHz 200 mVpp sine, whole circuit | fin 16 GHz | 20 |  |  |  | >= 20 | periods | extracted core |
| divide | four phases in order at 8 GHz from a 16 GHz 200 mVpp sine, whole circuit, every corner | fin 16 GHz | 20 | 20 | 20 | 20 | >= 20 | periods | extracted core |
| swing | least differential swing of any output into the CDR sampler load, input 2 to 16 GHz | fin 2 GHz | 722.6 | 674.9 | 565.5 | 750.7 | >= 400 | mVppd | extracted core |
| swing | least differential swing of any output into the CDR sampler load, input 2 to 16 GHz | fin 8 GHz | 707.5 | 654.9 | 568.4 | 736.4 | >= 400 | mVppd | extracted core |
| swing | least differential swing of any output into the CDR sampler load, input 2 to 16 GHz | fin 16 GHz | 643.4 | 548.2 | 438.1 | 712.1 | >= 400 | mVppd | extracted core |
| qerr_trimmed | magnitude of the quadrature error after the SAR trim at 8 GHz, model over the mismatch run |  | 0.0137 to 0.8625 | 0.0639 to 0.8794 | 0.0442 to 1.462 | 0.0406 to 0.4506 | <= 1.5 | deg | model (extracted core blocks) |
| qerr_untrimmed | untrimmed quadrature error at mid code, transistors, reported |  | -3.889 to 5.738 |  |  |  | reported (3sigma), stretch | deg | extracted core (clock path) |
| wake | power-down release to valid phases, trim code on pins, transistors | after 12 ns of power-down entered while dividing | 7.15 | 8.277 | 9.031 | 6.083 | <= 20 | ns | extracted core |
| cal_cycles | calibration clock cycles (100 MHz) from start to done, model and logic |  | 57 to 57 | 57 to 57 | 57 to 57 | 57 to 57 | <= 64 | cycles | model (extracted core blocks) |
| power | power from both supplies, 16 GHz input, detector on | fin 16 GHz | 90.01 |  |  |  | <= 100 | mW | extracted core |
| pd_current | current of both supplies in power-down, logic holding its code; the fast corner is at 85 C |  | 10.66 | 10.32 | 11.28 | 13.62 | <= 20 | uA | extracted core |
| agree | largest difference in quadrature error between model and transistors across trim codes |  | 0.0466 |  |  |  | <= 0.5 | deg | model and extracted core |
| det_gain | quadrature detector gain at the comparator input, around 90 degrees at 8 GHz |  | 17.41 | 18.96 | 13.8 | 15.24 | >= 10 | mV/deg | schematic |
| det_error | phase error that the detector and comparator add, mean plus or minus three sigma |  | -0.6708 to 0.7217 | -0.6522 to 0.6723 | -0.8891 to 0.9242 | -0.8072 to 0.8837 | >= -0.5 and <= 0.5 (3sigma) | deg | schematic |
| trim_down | quadrature correction from mid code (16) to code 0 |  | 12.63 | 13.9 | 15.87 | 11.85 | >= 8 | deg | extracted core |
| trim_up | quadrature correction from mid code (16) to code 31 |  | 11.83 | 12.95 | 14.8 | 11.13 | >= 8 | deg | extracted core |
| vce_max | largest collector-emitter voltage of any HBT while dividing at 16 GHz | fin 16 GHz | 1.384 | 1.438 | 1.356 | 1.315 | <= 1.5 | V | extracted core |
| vce_max_wake | largest collector-emitter voltage of any HBT in power-down, at its release and while waking |  | 1.378 | 1.432 | 1.349 | 1.327 | <= 1.5 | V | extracted core |
| vce_max_powerup | largest collector-emitter voltage of any HBT of the bias and sequencer while the supplies ramp up |  | 1.319 | 1.333 | 1.236 | 1.296 | <= 1.5 | V | extracted core |
| bias_pm | phase margin of the bias feedback loop (beta-helper mirror), loop broken and injected |  | 75.87 | 80.24 | 78.69 | 71.38 | >= 45 | deg | extracted core |
| startup | bias reference current after a 10 us supply ramp, over its value after a fast start |  | 1 | 1 | 1 | 1 | >= 0.9 and <= 1.1 | ratio | extracted core |
| qerr_trimmed_stretch | quadrature error after trim, stretch |  | 0.0137 to 0.8625 | 0.0639 to 0.8794 | 0.0442 to 1.462 | 0.0406 to 0.4506 | <= 0.7, stretch | deg | model (extracted core blocks) |
| noise_floor | estimated phase-noise floor at 8 GHz, from .noise and the crossing slope; an estimate |  | -161.1 | -159.9 | -149.8 | -161.6 | <= -155, stretch | dBc/Hz | extracted core |
| jitter_estimate | estimated added rms jitter, from .noise and the crossing slope; an estimate |  | 22.2 | 25.44 | 81.8 | 21 | reported, stretch | fs | extracted core |
| logic_bench | failed checks of the self-checking SAR bench around the model |  | 0 |  |  |  | <= 0 | failures | RTL with the model |
| logic_reset | outputs still unknown after reset in Icarus |  | 0 |  |  |  | <= 0 | outputs | RTL and gate netlist |
| flow_setup | worst setup slack of the routed logic, slow and fast corners, 5% derate |  | 1.74 |  |  |  | >= 0 | ns | routed logic |
| flow_hold | worst hold slack of the routed logic, slow and fast corners, 5% derate |  | 0.0653 |  |  |  | >= 0 | ns | routed logic |
| flow_violations | detailed-route, antenna and unrouted-net violations of the routed logic |  | 0 |  |  |  | <= 0 | violations | routed logic |
| det_trip_circuit | output quadrature error at which the detector and comparator trip, driven by the part's own divider, reported |  | -0.8568 to 0.567 | -0.9169 to 0.595 | -1.695 to 1.588 | -0.8653 to 0.6504 | reported (3sigma), stretch | deg | model (extracted core blocks) |
| trim_half_step | half of the mean step of one trim code, from the model, reported |  | 0.385 to 0.4209 | 0.4215 to 0.4599 | 0.4861 to 0.5369 | 0.3613 to 0.3976 | reported, stretch | deg | model (extracted core blocks) |
| core_divide | extracted input buffer and divider give four phases in order at 8 GHz from a 16 GHz 200 mVpp sine, every corner | fin 16 GHz | 20 | 20 | 20 | 20 | >= 20 | periods | extracted |
| trim_budget | half a code's mean step (largest sample) plus the in-circuit trip's |mean| + 3 sigma, against qerr_trimmed's 1.5 deg |  | 1.278 | 1.377 | 2.232 | 1.263 |  | deg | model (extracted core blocks) |

<!-- end of generated figures -->

'extracted core' means the input buffer and divider extracted from their layouts, with the other
blocks as schematics and the routes between blocks as wire-load estimates; 'model (... blocks)'
means the real-number model with the logic, its parameters from block simulations of the same
corner and sample. Not met: det_error at every corner (|mean| + 3 sigma 0.67 to 0.92 deg against
0.5); trim_budget at slow_hot, where half a step plus the |mean| + 3 sigma of the detector's trip
inside the part make 2.23 deg against qerr_trimmed's 1.5 (its ten samples read at most 1.46 deg);
the stretch rows qerr_trimmed_stretch at tt, slow_cold and slow_hot (two, three and two samples
above 0.7 deg) and noise_floor at slow_hot; a code moves more than 0.8 deg at slow_cold and
slow_hot with the extracted core. Each is
listed with its figures in signoff/pending. The divider's
phase noise is an estimate (section 9).

## 7. Calibration over mismatch

The figures of qerr_trimmed and cal_cycles come from the model with the logic, whose parameters
come from block simulations of the same corner and mismatch sample (benches/cal.py, the cal bench):

1. benches/caldac.sp, the bias and trim DAC at DC with the references held at their running level:
   each bit's current, the half cell, the fixed element and the references' output impedance.
2. benches/calclock.sp, the input buffer and divider (extracted), the output buffers with the
   sampler loads and the detector on them, the references fed by the DAC's figures:
   the settled quadrature error at five master-slave skews, fitted by phase_err = phi_u + k1 dI +
   k2 dI^2 + k3 dI^3, and each Gilbert cell's gain and zero against that error, as the part's own
   divider drives the detector.
3. benches/deterr.sp, its search alone: the filter's offset and time constant, the comparator's
   trip and decision time.
4. rtl/selquad_model.sv with rtl/selquad_cal.sv in Icarus, from a wake with no valid code to
   cal_done; the bench prints the magnitude of the model's quadrature error at the code found and
   the cal_clk cycles taken.

The time from the release to ana_ok, valid phases and a settled detector is typed in for each corner
from the wake bench (signoff/pending, model_wake). agree compares the model with the whole circuit
on transistors at codes 16, 23, 24, 31, 15, 8, 7 and 0 at tt (the agree row); the plot below shows
both at every corner (`make agree_corners` on 16fc463's tree, outside CI). The model and the
transistors differ by at most 0.133, 0.085, 0.179 and 0.180 deg at tt, slow_cold, slow_hot and
fast_hot. agree's code windows are sized at tt: at slow_cold and slow_hot codes 0, 8 and 31 moved
more than 0.05 deg between their last two windows, so those runs give no agree figure and the plot
draws those codes as crosses.

![quadrature error against trim code, model and transistors, at each corner](qerr_code.png)

## 8. Waveforms

The four outputs at 16 GHz in, code 16, tt, extracted core (func bench of the CI run named in
section 6, `make plots`):

![outputs at tt](func_tt.png)

The wake at tt: the outputs and en, en_div and ana_ok after pd falls (wake bench of the same run):

![wake at tt](wake_tt.png)

## 9. Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise
figures are an estimate from .noise at one operating point of the latches, divided by the crossing
slope from a transient (section 6, noise_floor and jitter_estimate rows, stretch). It leaves out the
noise the drive devices add while they switch, its folding by the clock, upconverted flicker noise,
supply noise and the detector's load. The same latches on a classical clock pair and tail current
source estimate lower noise at tt and at slow_hot (README, Noise estimate; R4.4 in
doc/design_review.rst stays open).

## 10. Layout

`make layout` draws the input buffer and the divider from the kit's PCells (layout/core.py) and
writes build/gds/inbuf.gds, divider.gds and core.gds; signoff/core.toml checks DRC (no violation),
LVS (a match for both cells) and the extracted core dividing at every corner (core_divide in the
table). The divider is 196 x 116 um (22,736 um2) and the input buffer 88 x 54.2 um (4770.5 um2).
The divider's latch devices sit in a common-centroid array, interleaved ABBA along both axes, with
dummies at the ends; its four drives and their coupling capacitors sit in a row in the order ckb,
ck, ck, ckb; every N+ region outside a well lies within 11.03 um (divider) and 19.29 um (input
buffer) of a substrate tie, against 20 um. The other blocks are schematics, and the routes between
blocks are wire-load estimates.

![the drawn core: input buffer (left) and divider](layout_core.png)
