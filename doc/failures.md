# Design failures

Each entry gives what failed, the cause and the fix. Runs named "divider bench" were made on the
input buffer, divider, output buffers and sampler loads alone, with the bias rail and the master and
slave reference currents fed from bench current sources; they are not part of CI.

## Divider trim authority (DR9)

Degrees of quadrature change per uA of reference skew (I_m = 200 uA + d, I_s = 200 uA - d, 16 GHz in),
measured on the working divider before the DAC was sized:

| attempt | divider | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| 1 | both drive devices of a latch biased from its own reference | 0.019 | | | 0.019 |
| 2 | as 1, plus 30 ohm in series with each track drive emitter | 0.025 | | | 0.038 |
| 3 | track drive bases from their own reference, hold drive bases from the mean of both | 0.216 | 0.209 | 0.251 | 0.245 |

Attempt 1 confirmed DR9. With a fixed load resistor the latch delay hardly depends on its current,
so 8.5 degrees would have needed a skew of 450 uA on a 200 uA reference. Attempt 2 moves each
latch's switching threshold by I R/2, but the resistor needed for 8.5 degrees (about 200 ohm) would
offset the threshold by 0.4 V against a 0.24 V clock, so the latch would stop switching. Attempt 3 is
kept. The skew now moves the DC level of the master's track drive against that of the slave's, so each
latch switches earlier or later on the clock's slope. With d = 46.5 uA the quadrature moves by
+9.8/-10.3 degrees at tt and +9.9/-9.6 degrees at slow_cold. From this the unit current should be
Iu = 3 uA (I_m - I_s = (2 code - 31) Iu), which gives 15 steps of at least 8.5 degrees at the weakest
corner, slow_cold. The trim DAC was built in parallel with the provisional Iu = 4 uA (3.5 to 4.5 uA
over the corners). The trim bench of the whole run measures 1.05 to 1.18 degrees per code. The reach
is ample, but the step is coarser than the error budget assumes, and it stays listed until the DAC's
unit count is changed.

### With each drive device on its own emitter resistor (R3.7)

The core bench (benches/core_blk.sp, benches/outside_ci.toml; `signoff sim benches/outside_ci.toml
core_blk --corner tt` and `--corner fast_hot`, commit 7c82d16, 16 GHz in, codes 0, 15, 16, 17 and 31)
reads each latch's drive current over 20 output periods, the master latch's hold droop and the
phase at each code:

| figure | tt | fast_hot |
|---|---|---|
| drive sum over the cycle, peak to peak over mean, codes 15 to 17 (%) | 30.7 to 32.6 | 30.3 to 32.6 |
| the same at codes 0 and 31 (%) | 47.4, 49.3 | 48.0, 50.1 |
| master hold droop, codes 15, 16, 17 (%) | -0.88, 0.88, 2.68 | 1.73, 3.35, 5.14 |
| master hold droop, codes 0 and 31 (%) | 23.85, 25.10 | 26.97, 28.14 |
| degrees per uA of I_m - I_s | 0.0899 | 0.078 |
| degrees per code, largest step between codes 15 to 17 | 0.6415, 0.6457 | 0.6162, 0.6284 |
| reach at code 0 and code 31 (deg from code 16) | -10.24, +9.65 | -9.86, +9.25 |

The same bench run again at commit 39ef380 (0.5 pF drive coupling, input buffer on vgp, same
commands) reads master hold droop -0.78, 0.96, 2.74 % (tt) and 1.58, 3.21, 4.96 % (fast_hot) at
codes 15 to 17, 23.90 and 25.12 % (tt) and 26.43 and 27.56 % (fast_hot) at codes 0 and 31, 0.0899
and 0.0762 deg per uA, and a reach of -10.25/+9.65 and -9.62/+9.05 deg.

The drive sum now swings by a third of its mean over the cycle, against 6 % with the shared emitter
resistor, so each drive device follows its own base. At mid code the hold droops by 0.9 to 5 %. At the
end codes one latch's references are 146 and 257 uA, its hold drive carries less, and the hold droops
by a quarter of the swing (24 to 28 %); the latches still divide there (20 good periods, least swing
721 mVppd at code 0, tt). This is the DR1 failure mode coming back at the ends of the trim range; it
has no row of its own, and it is listed in signoff/pending (hold_droop_end_codes) until a fix is run.

## Input buffer collector-emitter voltage

The first input pair had its bases at 0.68 VCC. Q1's emitter then sat at 0.85 V while its collector
rose to VCC, so it saw 1.65 V at tt in the divider bench. The base divider now sets 0.8 VCC. This
leaves 1.35 V at tt and 1.3 V at fast_hot, and 0.75 V across the tail sinks at slow_cold.

The second stage's tail sits at VCC - 0.15 V - VBE, which is 1.68 V at fast_hot. The unit sinks
below it would have seen about 1.48 V. A 200 ohm resistor between the tail and the sinks now drops
0.4 V at 2 mA. A current source does not mind it, and the sinks keep 0.7 V at slow_cold.

A power-down held for 3 us at fast_hot (hold bench, benches/outside_ci.toml, `signoff sim
benches/outside_ci.toml hold --corner fast_hot --at fin=16e9`, commit 7c82d16) stays at or below
1.27 V during entry and hold (the bias core's xq2a), but at the release the input buffer's unit sink
xqu reaches 2.03 V, against 1.64 V after the wake bench's short hold at tt. In the hold the bias holds
vbn at VCC, xqu's emitter floats up with the switched ground (2.62 V) and its collector sits at 2.48
to 2.53 V on the pMOS mirror diode. At the release vbn falls first, then the footer pulls the emitter
to 0.34 V while the collector is still at 2.40 V (4.1 ns after the release), since only xqu's own
current pulls the mirror diode's node down. The phases were valid 6.0 ns after the release, and the
comparator inputs settled within 20.0 ns. The fix was open then, and the row vce_max_wake stood in signoff/pending.

The fix is the input buffer's pMOS-fed tail mirror and footer pull-ups of merge 2d8c9fc. The same
hold run again at commit 39ef380 (same command) stays at or below 1.269 V during entry and hold
(the bias core's xq2a) and reaches 1.399 V at the release and wake (the divider's xqdmt); the
phases were valid 5.58 ns after the release and the comparator inputs settled within 12 ns.

## Benches

- The largest-VCE figure first counted the sampler loads, which belong to the bench (1.82 V on the
  sampler pair, whose tail is a resistor). It now counts only devices inside the part.
- The noise deck stopped with "ac input not found". .noise needs an AC value on its input source,
  so the bench clock source carries `ac 1`, which does not change the transient.

## Whole-circuit operating point

Once the bias cell and the detector were joined to the clock path, ngspice no longer found the
operating point of the whole circuit. Every attempt ended with "timestep too small" on a bias HBT
after gmin and source stepping failed, and the log showed "The temperature limiting function
received NaN". Tried without success: itl1, gminsteps, srcsteps, rshunt, gmin, vntol and abstol,
reltol, method=trap, KLU, optran with several ramps, and a DC sweep of VCC, which failed already at
0.2 V. The same netlist converged with the HBTs' self-heating turned off (selft=0, a scratch copy
only), so the cause is the kit's self-heating network at near-zero current. The designs keep
self-heating. Every bench now powers the part up from zero instead (tran uic, supplies ramped in
2 ns, the clock from 20 ns), which converges. The cost is about 20 ns of simulated time a run.

That holds for a supply at the start of its ramp. With the supplies at full value from time zero
and starting guesses for the bias core and sequencer, the whole circuit finds its operating point,
and so does the detector benches' rig with 10 Gohm shunts on every node (Whole-circuit benches'
start, Detector error bench). untrim and the detector benches now start there.

The noise bench needs an operating point of the input buffer, divider, output buffers and bias. It
failed in the same way ("timestep too small" on the bias core's xq1) until the deck gave starting
guesses (.nodeset) for the bias core, the sequencer's latch and the trim references, taken from the
bias_loop bench, and for the latch outputs at their balanced level. It then converges at once.

## Bias cell

- The compensation capacitor was tied to the switched core ground. At wake that ground moves by
  2.5 V and dragged the error node with it. The capacitor now goes to vcc.
- The error was first taken from Q2's collector into a pMOS driver. At 85 C this had a second stable
  state, with Q2 saturated and the bandgap node at 1.8 V. The error is now taken from Q1 through an
  npn stage into a rail diode.
- A dVBE cell with a VBE/R resistor across the diode lost its non-zero operating point below about
  27 C and was dropped.
- The replica first shared a footer with the detector's sinks. The injection bench measured a DC loop
  gain of -37, which is positive feedback. Each now has its own footer.
- A start-up released on an nMOS threshold oscillated. It now releases when the pair current and the
  rail current are compared.
- ana_ok chattered when en switched the loads on, and a stale window output gave a false ana_ok after
  power-down. An SR latch and a weak default pull-down fixed both, and the window must hold before
  ana_ok is set.
- A strong start-up kick transistor made ngspice stop with "timestep too small" and was removed.
- A probe sink on an unswitched ground made the power-down current read 2.6 uA. This was a bench
  error, not the cell.
- The DAC rail pull-up fought the mirror until en rose. It was made weak.

The bias first started in 8.6 to 12.4 ns against a target of 5 ns, so en_div rose 11.8 to 16.8 ns
after pd fell. With the sequencing moved into its own cell (below), en rises 2.95 to 4.33 ns and
en_div 3.61 to 5.27 ns after pd falls (bias_wake, four corners, times from the pd source).

## Sequencer

- en_div came 6.41 ns after pd fell at slow_hot. The level shifter's 4 um pull-downs had only
  1.08 V of gate drive against the cross-coupled pair, an RC delay sat between en and en_div, and
  the ok latch's stack was slow. The pull-downs are now 8 um, en_div follows en through gates alone,
  and ok_h has an 8 um pull-up (4.33 and 5.27 ns at slow_hot).
- In the startup bench's late case (VDDL first, VCC ramped over 10 us) at tt, ana_ok read 1.2 V while
  VCC was about 0.87 V. Near threshold the ok latch resolved set, because ready floats high at low VCC
  and the power-up reset relied on a ratio of device sizes. A reset device now holds the latch reset
  while the bias start-up node is high (0.2 to 0.3 mV on ana_ok at every corner).
- bias_loop had no operating point once the divider's reference diodes were fed by the trim DAC.
  Starting guesses on the references and the DAC rail fixed it.
- startup stopped at slow_hot with "timestep too small" in the bench's footed probe HBT as it turned
  on from zero current. The probe now sits on the unswitched ground, as in bias_wake.
- The bias core's xq1 reached 1.53 V at tt and 1.62 V at slow_cold during the power-up ramp, with
  its error node carried up by the compensation capacitor (Bias power-up, below).

## Bias power-up

- While the supplies ramp (bias_wake's 2 ns raised cosine), the bias core's xq1 reached 1.526 V
  (tt) and 1.620 V (slow_cold), 1.409 V (slow_hot) and 1.404 V (fast_hot) (bias_wake on e7212c2).
  Read from the saved nodes of those runs, the start-up follower was off (the start node sat
  0.5 V under the error node). The compensation cap, 380 fF from vcc to comp, carried comp and the
  error node up with vcc (comp 2.26 V at slow_cold at the ramp's end, against 1.65 V in power-down,
  where the start-up follower leaves it), and the kick that drains comp at wake did not fire: its
  delay node (54 fF to ground) had not charged while vcc was low, so the delay already read "on"
  when on_h rose. When the footer closed, xq1's emitter fell with the core ground within 1 ns
  while the error node stayed high and then sat at its clamp (vbg plus a VBE, two VBEs over xq1's
  emitter) for 2 to 3 ns while comp slewed down.
- Tried (tt, slow_cold, on the power-up part of bias_wake): the delay cap to vcc alone, 1.511 and
  1.596 V; with the comp drain halved to 5 kohm as well, 1.496 and 1.570 V, and the wake at
  slow_cold then took 16.2 ns to en (3.72 ns before); the clamp moved 0.25 V under vbg on a tap of
  r3, 1.539 and 1.642 V (the peak comes while the core ground falls, before the clamp holds); the
  compensation cap to ground, 2.20 V on xqn (tt), since the error node then starts from zero and
  the rail stays near vcc; the cap split half to each rail, xqn 1.98 V (tt) without the kick and a
  core near zero current for 15 ns at slow_cold with it; two thirds to vcc with the kick, 1.379 and
  1.366 V, but at slow_cold the start-up let go during the kick and pulled again to 1.29 V after
  ana_ok rose; three quarters, 1.431 and 1.465 V.
- Kept (49d2dd8): 265 fF to vcc and 115 fF to ground, so the ramp leaves comp near 0.7 vcc, its
  power-down level, and the kick's delay cap to vcc, so the kick fires at power-up as at wake. With
  vcc steady neither change acts, so the wake is unchanged. vce_powerup_v is 1.401 (tt), 1.404
  (slow_cold), 1.285 (slow_hot) and 1.309 V (fast_hot); t_en, t_endiv and t_ok are within 0.2 ps,
  i_unit within 0.02 uA, vce_max within 0.002 V and t_start within 0.06 ns of e7212c2; bias_pm
  73.45 and 77.86 deg at tt and slow_cold (73.86 and 78.28); startup 1.000 at tt and slow_cold,
  start 7.87 and 6.31 ns.
- Left: at slow_cold the start node rises again to 0.76 V from 6.7 to 8.9 ns of the power-up (0.08
  V before), ana_ok having risen at 6.4 ns; bias_wake's i_pd_vcc_ua reads 0.3 to 0.5 uA more
  (2.18 against 1.83 uA at tt), the 115 fF's share of comp still creeping up by 3 mV a ns in the
  window, not a static current.
- The input buffer's xq1 and xq2, which vce_max_powerup does not cover, reach 1.75 (tt), 1.56
  (slow_cold), 1.42 (slow_hot) and 2.40 V (fast_hot) in bias_wake's power-up on e7212c2, and 1.97,
  1.92, 1.81 and 2.41 V on 49d2dd8, where en comes 0.9 to 3.3 ns sooner: the buffer's divider tap
  vb1 (300 fF to ground, and the two 400 fF input caps through 4 kohm) is still at 1.0 to 1.6 V,
  against 2.0 V, when en closes the footer, so t1 falls to inp less a VBE under a collector near
  vcc. Not fixed in this block. The wake bench enters power-down at 20 ns, while that tap still
  settles, so its vce_max_v moved with the earlier en: 1.4247 to 1.4239 V at tt and 1.4050 to
  1.4389 V at slow_cold (xin.xq1 on entry), t_valid 6.268 to 6.331 and 8.462 to 8.525 ns (wake on
  13907ee, against a copy of its deck with e7212c2's bias cell). A 240 and 60 fF split of the
  tap's cap between vcc and ground, tried on a copy of bias_wake, took the buffer's power-up peak
  at tt only from 1.97 to 1.79 V, since the input caps hold inp and inn as well.
- startup's largest VCE in the bias (tt, read from a copy of the deck that writes its nodes): 1.264 V
  (xq1) in the two 10 us ramps before and after; in the fast start (10 ns ramp) 1.490 V before and
  1.382 V after (xq2, against xq1's 1.441 V at the wake from power-down, both runs).
- The cost of startup and bias_wake is set by their step bounds: every step of startup's 12 us
  but the wake's is 2 ns (7701 steps at tt), and bias_wake's 8 ps bound gives 11353 steps in 90 ns.
  Tried on copies of the decks of 49d2dd8: KLU in startup, 170 s against 223 s at slow_cold with
  the same figures; KLU with a 3 ns bound, 150 s, finished at slow_cold with t_start 13 ps earlier,
  not kept, since 4 ns already stopped there; 10 Gohm shunts with a 5 ns bound stopped at 8.4 us
  in the fast rig's xqk1, which is saturated (VCE 25 mV) there, not turning on, so the stall is
  not only the turn-on. bias_wake with KLU, 66 s against 70 s at tt, the same figures; with a
  16 ps bound, 38 s, but t_en, t_endiv and t_ok 4 to 5 ps later, not kept; with entry at 25 ns
  instead of 40 (release 45, end 75 ns) and KLU, 55 s against 73 s at slow_cold and 56 s
  against 75 s at tt, every time within 1 ps (t_start 6 ps at tt) and every VCE within 0.001 V. Both decks now use KLU, and bias_wake enters power-down at 25 ns.

## Input buffer power-up

- While the supplies ramp (bias_wake's 2 ns raised cosine), the input buffer's xq1 and xq2 reached
  1.968 (tt), 1.924 (slow_cold), 1.812 (slow_hot) and 2.409 V (fast_hot) (bias_wake on ac73eff,
  read from its records). Its divider tap vb1 charges from zero through 5 kohm with 300 fF on it and
  the two 400 fF input caps behind 4 kohm, about 4.4 ns, so vb1 was at 1.04 to 1.49 V and inp and
  inn at 0.47 to 1.09 V when en closed the footer (2.2 ns after the ramp's start at fast_hot, 4.6 to
  5.7 ns at the others); t1 then fell to inp less a VBE under collectors at vcc. Splitting the tap's
  capacitor to vcc (240 and 60 fF) gave 1.79 V at tt, since the input caps still hold inp and inn.
- Tried (ac9f5aa, merge 8242cd9): two pMOS switches on en, like the footer's pull-up, hold inn (16u) and the tap
  (8u) at vcc while en is low. At power-up inn follows vcc, so t1 sits a VBE under vcc when the
  footer closes, and inp charges from the lifted tap during the ramp, so the three nodes share near
  0.8 vcc when en lets go. Nothing is added on inp, the clock's node. The buffer's largest power-up
  VCE (vce_powerup_inbuf_v, now printed by bias_post.py) is 1.289 (tt), 1.323 (slow_cold), 1.206
  (slow_hot) and 1.234 V (fast_hot), all on the follower xqfp with the second stage fully switched;
  xq1 and xq2 stay at or under 1.172 V. bias_wake's other figures move by at most 8 ps (the two
  gates load en) and its VCE figures not at all.
- Whole-circuit runs on ac9f5aa against ac73eff: func at 16 GHz, tt: swing 632.1 against 633.3
  mVppd, power 85.67 against 85.61 mW, vce_max 1.3705 against 1.3867 V, hold droop 1.47 against
  1.27 %; pd at fast_hot 0.821 against 0.895 uA; wake at tt: t_valid 6.268 ns, vce_max 1.4247 V,
  against 6.331 ns and 1.4239 V (wake on 13907ee, Bias power-up above); wake at slow_cold: t_valid
  9.150 against 8.525 ns, vce_max 1.4032 against 1.4389 V, t_det 25 against 15 ns.
- In power-down the switches put inn, the tap and inp at vcc within a few ns. At the release their
  turn-off puts inn 38 to 42 mV over inp, 6 mV 4 ns later, and the common mode falls from vcc to
  0.8 vcc over about 20 ns (a copy of the wake deck at slow_cold with the buffer's nodes saved,
  outside CI). With the power-down held 48 ns instead of 12 (t_back at 80 ns in that copy) t_valid
  is 12.088 ns for ac73eff's buffer and 12.276 ns with the switches: the longer hold adds about 3 ns
  with either buffer, from other blocks (not looked into), and the switches' share falls from
  0.6 to 0.19 ns.
- Tried and not kept: the switches on eng, the footer's slow gate, so they stay on while the footer
  closes (power-up 1.250 to 1.333 V at fast_hot, tt and slow_cold, but wake t_valid 15.15 ns at
  slow_cold, since inn is held at vcc against inp after the pair has turned on; with only the inn
  switch on eng, 15.21 ns); 8u on inn and
  16u on the tap for a smaller kick (54afba0: wake t_valid 8.838 ns at slow_cold but 7.459 ns at
  tt, and 1.296 V on xq1 at fast_hot's power-up); 4u on inn, 1.605 V at fast_hot; the inn switch
  alone (16u), 1.330 V at fast_hot; 4u switches on both, 1.930 V at fast_hot; switches on a power-on
  RC (40 kohm, 50 fF) in place of en, so nothing moves at wake, 1.969 V at fast_hot, since the
  switches' gate capacitance to vcc lifts the RC node with the ramp (it needs several hundred fF).
- Left: at fast_hot en rises at 2.2 ns, falls to 0.85 V near 4 ns and rises again (bias_wake on
  ac73eff and ac9f5aa); that is the sequencer's, not the buffer's.
- Taken out again (revert b67c35a). With the detector's new taps and the bias change beside it,
  the clean-clone CI run of b904e5c read the comparator inputs settled 24 and 25 ns after release
  at slow_cold and slow_hot, over the 20 ns the logic waits (R3.9), t_valid 8.08 ns at tt, trim's
  code 0 still moving -0.124 and -0.147 deg between its last windows at 22 ns at slow_cold and
  slow_hot, and startup stopped at slow_hot ("timestep too small" in the fast rig's probe HBT at
  7.8 ns). Without the switches (b67c35a, signoff sim) the comparator inputs settle 14 and 16 ns
  after release at tt and slow_cold, t_valid is 6.39 and 8.27 ns, trim settles at slow_cold and
  startup finishes at slow_hot. The power-up VCE stays in signoff/pending.

## Quadrature detector

- A footer placed in qdet.spice under the cell's gnd port did nothing, because ngspice treats a node
  named gnd as global ground. The Gilbert cell now has a gsw port for its switched return.
- A NAND SR latch directly on the StrongARM outputs loaded them by state and gave 3.6 mV of offset
  with no mismatch. Inverters now feed a NOR latch.
- The first comparator (48 um2 input pair) was too slow for 2 ns and had 1.4 to 1.5 mV sigma. The
  input pair is now 144 um2.
- A narrow hv pMOS shift pair (W/L 20) gave only 12.7 mV/deg. It is now W/L 160.
- An NPN follower pair had 3.7 mV sigma offset (0.45 deg) and left no room for the pMOS pair, so
  detfilt uses sg13_hv nMOS source followers.
- det_error misses at every corner (deterr, 12 samples). About half of the spread is the top quads
  loading the divider's 82 ohm outputs unevenly, which moves the real output phase where the detector
  cannot see it. A lower-impedance latch output is the nearest fix.
- The first one-run deterr (a bench search of the q phase against the comparator, 3 ns a step, in
  place of ten transients that each powered the bias up) took 420 s of CPU a sample at tt, 220 s
  without the bias lines' other loads, and was not settled: on one mismatch sample (tt) it ended at a source
  phase of 90.258 deg, and 90.297 deg with 6 ns steps. Three causes, each read from that run's
  waveforms: the comparator's strobe kicks the detector outputs by 0.3 V in common mode and 15 to
  23 mV differentially, and the differential kick, which follows the decision, still reads 1.5 mV
  6 ns after the strobe and 0.09 mV after 10 ns (tt, no mismatch); the detector moves only 64 % of
  a phase step in 10 ns (two poles near 3.3 ns, the filter node and the follower output, plus the
  HBTs' self-heating); and the phase moved 0.3 to 0.8 ns after the strobe, before the comparator
  had decided (0.6 to 1.0 ns), so each move used the previous decision. The search now takes one
  decision every 10 ns and moves the phase 2 ns after the strobe.
- A free time step (trtol 1) during the phases read the detector's gain 5 % low and the output phase at
  91 deg 0.07 deg off, and 4 ps steps read that phase 0.1 deg off against 2 ps (tt, no mismatch),
  so deterr keeps 2 ps from time zero.
- deterr's offsets came in steps of 0.072 deg (0.144, -0.36, 0.36, 0.216 deg for the first four
  samples at tt with 10 ns steps) and moved by 0.07 deg between 10 and 20 ns steps on one sample
  whose search ended 0.02 deg apart: ngspice keeps a .meas time to seven digits, 0.1 ps or 0.29 deg
  at 140 ns. The output phase is now read from the record by benches/deterr.py with
  measure.phases, as the whole-circuit benches read it, and the trip is taken at the middle of the
  tightest bracket of the decisions rather than at the last phase of the search.
- With a decision every 10 ns, sample 1 at tt put the trip at 90.066 +- 0.010 deg, and at
  90.090 +- 0.007 deg with 20 ns: 0.024 deg apart, so 10 ns is not yet a settled decision to
  0.02 deg; in all 12 samples at tt an early decision contradicted a later one (the bracket
  starts at step 1 to 9). The detector's two poles near 3.3 ns set this: a 1 kohm filter resistor
  (detfilt XRFP, XRFN) against about 3 pF of follower gate, and the follower's output against the
  pMOS pair's gate. With 100 ohm there (AC analysis of detfilt alone, tt) the -3 dB point moves from
  32 to 50 MHz and the 16 GHz attenuation from 16000 to 2200; not yet simulated in deterr.
- In the clean-clone CI run of 4c0969e, sample 9 of 12 at tt gave no value: the search's decisions
  from step 10 on (89.846, 89.819 and 89.800 deg, each read above the trip) do not bracket it with
  step 9 (89.807 deg, read below), so benches/deterr.py stopped: 89.800 read above and 89.807 below,
  a contradiction of 0.007 deg, under the 0.024 deg by which a 10 ns decision is not yet settled.
  The sample stays in as a listed miss (det_error in signoff/pending).
- In the clean-clone CI run of 39ef380 (faster detector filter), samples 3 and 4 of 12 at slow_cold
  gave no value in the same way: in sample 3 step 9 read 90.2565 deg above the trip and steps 10 to
  12 read 90.2275 to 90.2736 deg below it, a contradiction of 0.017 deg; in sample 4 step 9 read
  89.5789 deg below and steps 10 to 12 read 89.5716 to 89.6177 deg above, 0.007 deg. Both are under
  the 0.024 deg by which a 10 ns decision was found unsettled on the earlier detector; the decision
  time was not read again on the faster one. Both stay in as listed misses (det_error).
- The comparator inputs settled 26.8 ns after pd fell at tt (detwake, signoff sim of benches/outside_ci.toml,
  commit 4456639; 14 min CPU), against the 20 ns the logic waits (R3.9). detfilt alone (ideal
  Gilbert currents with a 16 GHz ripple, the comparator as load, tt) showed where the time went: the
  follower output against the pMOS pair's 4.1 pF of gate (0.54 kohm, follower 1.2 mS) set most of it,
  the 1 kohm filter resistor the rest; a step reached 97 % in 18.9 ns. The 16 GHz ripple at the
  comparator scales with the load capacitor times the filter resistor (each a shunt at 16 GHz), so
  100 ohm alone gave 6 times the ripple. Now the load capacitors are 2 pF and the filter resistors
  about 270 ohm (same product), the followers W/L 100 at the same 1600 um2 (3 mS), the pMOS pair
  896 um2 at W/L 114, the follower sinks 1.8 kohm (510 uA). detfilt alone: 97 % in 11.0 ns after a
  step and 11.7 ns after en, gain +25 %, and the MOS mismatch at the comparator input, referred to
  the detector's input, 0.72 against 0.66 uA of differential current (sigma of the same 40 draws,
  within the 11 % uncertainty of a sigma from 40 draws). detwake (working tree
  of branch helper-c-2): 17.9 ns at tt, 16.6 ns at slow_cold (16 and 17 min CPU); the 16 GHz
  component of outp - outn 0.092 mV at tt against 0.097 mV before, 0.067 mV at slow_cold. What is
  left is the Gilbert cells' current: their sum node dips to 2.075 V 9 ns after pd falls and comes
  back to 2.140 V with about 4 ns, which lifts the detector's gain by 3 % at 17 ns. detfilt now takes
  1.4 mA from VCC against 1.0 mA before. det at tt (commit e16caf8, 12 min CPU): 18.48 mV/deg at
  the comparator (14.9 in the CI run of 4c0969e), 8.0 mV/deg at the sum node, output common mode
  0.576 V, drift between the two windows -0.003 %.
- det_error at tt with the faster detfilt (deterr, --samples 4 --seed 1, commit e16caf8, 38.5 min
  CPU): offsets 0.212, -0.430, 0.393, 0.076 deg, mean 0.063, sigma 0.353 (trip sigma 0.242, output
  buffers' shift sigma 0.193). Split by device type: copies of sample 10001's folder, one kit
  section's mismatch at a time (HBT mismatch also only in the Gilbert cells or only in the output
  buffers, through the kit's mm_ok=0 on the other HBTs), the q phase held at 90 deg and no strobe,
  32 ns, ngspice by hand (80 to 120 s CPU each); the detector's part is -(outp - outn)/18.48 mV/deg
  over 26 to 32 ns, the shift is read as deterr.py reads it. With all mismatch, seed 10001 gave
  trip +0.156 and shift +0.131 deg against deterr's +0.090 and +0.122: the shift agrees, and the
  trip differs by the comparator's own offset, which the held phase leaves out. rms over seeds
  10001 to 10004 (trip, shift, sum in deg): Gilbert HBTs 0.224, 0.197, 0.316; all HBTs 0.235,
  0.091, 0.299; output buffer HBTs 0.008, 0.033, 0.040; MOS 0.035, 0.005, 0.031; resistors 0.125,
  0.139, 0.037 (the rig's 82 ohm latch loads move the latch phase, which the detector sees, so trip
  and shift cancel); none 0.000, 0.005. So the Gilbert cells' HBTs set nearly all of it, and about
  half of that is the output phase that their mismatch moves through the latch outputs.
- Eight unit instances for each Gilbert switching device in place of four (same currents, so
  the same swing and power) did not help: deterr at tt, --samples 4 --seed 1 (working tree of
  branch helper-c-2 with that change, 32 min CPU) gave 0.576, -0.290, 0.383, 0.382 deg, mean 0.263,
  sigma 0.379 (trip 0.36, shift 0.27) against 0.353 (0.24, 0.19). The seeds draw the Gilbert units
  anew, so the samples are not the same devices, and four samples leave a sigma uncertain by about
  35 %; still, no gain shows. A likely cause: eight units halve the spread of each pair's
  threshold but carry twice the junction capacitance on the 82 ohm latch outputs, and the part of
  the error that moves the output phase grows with the absolute mismatch of that load. The change
  was not kept; the next try is on the load the top quads put on the latch outputs.

- deterr's step, checked against a finer one after the whole-circuit benches were found to read the
  phase 0.085 deg off with gear at 2 ps: on one sample at tt (seed 10001, deck of merge 0895bbb,
  detector of 4456639, ngspice by hand on a copy of the run folder) gear at 2 ps read offset_deg
  0.1876 (trip 90.0659, buffer shift 0.1217 deg), trapezoidal at 2 ps 0.2004 (90.0902, 0.1102), and
  gear at 1 ps 0.2166 (90.0902, 0.1264), 735 s against about 450 s. The 2 ps gear figure is 0.029
  deg under the 1 ps one; deterr keeps gear at 2 ps, the step with which it was run at every
  corner, and the figure's error from the step is of that size.

### Detector error bench (R4.3)

The search bench (now benches/detsearch.sp, `make detsearch`) took about 370 s of CPU a sample,
17,750 of the 27,870 s of CI's runs, because each of its 13 decisions waited on the detector's
response to a phase step and every run powered up from zero. The detector rig does have an
operating point once its biasing instance gets the noise bench's starting guesses
(benches/biasop.spice) and 10 Gohm shunts on every node (without the shunts tt seed 11 found none).
benches/deterr.sp starts from it and runs two transients of one mismatch sample: a static search
of the push on the sum node against the comparator, with the latch-level phases balanced, and the
clock at 90 and 91 deg with each cell's output current read by ammeters and averaged over whole
8 GHz periods. It takes 28 to 35 s of CPU a sample at tt (`time signoff sim ... --samples 4`, 111
to 139 s for four). Failures met on the way, each read from that bench's records at tt:

- The sum node's average after a phase step still moved 3.5 ns later (time constant about 2.5 ns):
  the sum gain read 6.9 mV/deg against 8.1 settled. The cells' currents follow the phase at once,
  so the trip is taken from them and the load's transimpedance is read in the static run.
- With balanced static inputs each top pair's own threshold offset steers its current first-order,
  so a cell's static output is tens of uA (sum node -25 mV in seed 1) and a 5 mV search missed it.
  The bench takes up the cells' static currents with current-controlled sources on the ammeters
  while it searches. A behavioural source on the same currents left the operating point unsolved at
  slow_cold, the linear ones did not.
- The comparator's search sources, held at zero in the clocked run, still set breakpoints there,
  whose first-order steps moved 1 ns averages of a cell's current by 0.4 uA (0.04 deg) and a
  cell's zero by up to 0.3 deg. Their edges now lie beyond the run.
- At slow_cold a sub-mV input takes the comparator over 1.5 ns to decide; with a 1 ns strobe and
  the push moved 2 ns after it, the search used unresolved decisions and gave no bracket in four
  of twelve samples. The strobe now lasts half of the 100 MHz calibration period, as the
  calibration clock does, and the decision is read before it falls.
- With that strobe every 10 ns, the reset edge's kick left about 3 mV of the last decision at the
  comparator input 5 ns later (input +5.6 and -1.3 mV at one push, seed 10004), so the comparator
  toggled at a fixed input and the search gave no bracket. Strobed at its decisions alone, 20 ns
  apart, its last decisions agree within 0.01 mV of push. The calibration logic must strobe the
  comparator only at its compares (signoff/pending, sar_logic).
- The held state that gives the filter's transimpedance was first read 3 ns after the last
  strobe's reset kick, whose residue still averaged -7.9 mV there and -0.02 mV 13 ns after it (tt):
  the filter's gain read 3.4 against 2.3, and det_gain 27.6 mV/deg. It is now read 18 ns after.

The held-phase bench against the settled search on the same four seeds at tt, both with the rig's
68 ohm latch loads, strobes at the decisions alone and trapezoidal 2 ps steps (`make detsearch`):

| sample | deterr (deg) | detsearch (deg) | difference (deg) |
|---|---|---|---|
| tt_sample_10001 | 0.1731 | 0.1988 | -0.0257 |
| tt_sample_10002 | -0.4273 | -0.4348 | +0.0075 |
| tt_sample_10003 | 0.3881 | 0.3792 | +0.0089 |
| tt_sample_10004 | 0.0732 | 0.0706 | +0.0026 |

### Where the detector's error comes from (R4.1)

On the detector of this landing's start (each cell's top quad on the latch outputs, its bottom pair
on the followers), deterr at tt over 12 samples (the bench above, before the detector's taps were
changed) gave a mean of -0.046 and a sigma of 0.324 deg, 1.017 deg at three sigma about the mean.
Split per sample from the bench's own figures (deg, sigma over the samples):

| term | mean | sigma |
|---|---|---|
| the followers' shift of the output phase, which the top quads do not see | -0.083 | 0.268 |
| the cells' mean port skew | +0.039 | 0.229 |
| gain mismatch between the cells (sigma 0.36 %) times each cell's distance from its zero | -0.048 | 0.069 |
| comparator, filter and summing loads | +0.045 | 0.102 |
| all, as the bench reads it | -0.046 | 0.324 |

Each cell's own zero lies 18.7 deg from 90 deg (-18.6 and +18.8 deg at tt without mismatch), more
than the 8 deg that the review worked by hand, but the cells match in gain to 0.36 %, so that term
is the smallest. The largest is the output buffers' own shift: the followers move the I-to-Q phase
by 0.27 deg sigma, and with one port of each cell on the latch outputs the detector does not see it.

## Detector taps

- With the top quads on the latch outputs the detector did not see the output buffers' own shift
  (the lead's split above). Both ports of each cell now read the followers, the top quads through
  1 pF coupling caps (new leaf detcouple) with their dc level from a replica of one tail sink. On
  the old cells (1 mA a cell, four units a device) that left each cell 14 deg from its own zero
  (deterr at tt, 4 samples, seed 1, merge 75b47a6: cell skews -14.2 and +14.3 deg): the Gilbert
  cell's bottom path is slower than its top path, so reading both ports at one tap does not put a
  cell at its zero. Its sigma was 0.285 deg on those 4 samples.
- The random port skew, by the sensitivity of the detector's zero to one unit's area factor (+10 %,
  a copy of the kit's npn13G2 with the area as a parameter, a study deck started from an operating
  point, tt, working tree of helper-a-3): at 1 mA a cell, -0.050 deg for each unit of q1 and q4,
  -0.008 for q2 and q3, -0.051 for each bottom unit, 0.29 deg sigma over both cells. The top and
  bottom units of one device move it the same way, so this is a delay, not a pair offset. A bottom
  unit's own delay shrinks near peak ft (ft peaks near 2 mA a unit at VCE 1 V, 200 GHz at 250 uA):
  at 2 mA a cell, -0.051 with four bottom units, -0.007 with two (1 mA a unit), +0.036 with one
  (past the peak). The top units' share stays near -0.020 deg at one, two or four units a device:
  each top unit's emitter capacitance loads the node through which the bottom pair's current
  passes, and that capacitance is one unit's whatever the count.
- Tried and not kept (same study deck, 16 samples, seed 1, sigma of the sum node's reading plus the
  followers' shift, 1 mA a cell): two top units 0.275 deg, eight 0.273 deg, against 0.251 with four;
  a bleed sink of 100 uA on each emitter node 0.30 deg.
- Kept: 2 mA a cell (twenty unit sinks), bottom pair of two units (1 mA each), top quad of four
  (500 uA each), 200 ohm summing loads with 4 pF so the sum node's gain and filter pole stay. Study
  deck: 0.118 deg predicted from the sensitivities, 0.105 over 16 samples (2 units top: 0.125; 3
  units top: 0.111). Each cell now sits 3.4 deg from its zero. Power at tt 90.14 mW (func, fin 16
  GHz, commit 3e17027; 85.74 before).
- deterr, 12 samples, seed 1, commit 435dece: tt mean 0.102, sigma 0.190, 0.670 deg at three sigma
  (2.9 min wall, two at a time); slow_cold mean 0.115, sigma 0.198, 0.709 deg (3.1 min). Split per
  sample from the bench's cell skews and gains: the cells with the followers' shift 0.130 deg sigma
  at tt and 0.164 at slow_cold; comparator, filter and loads 0.094 and 0.077. Both still miss.
  The mean of about +0.1 deg at both corners is two standard errors from zero; nominal reads 0.0015.
- deterr's filter reading starts at 230 ns, 3 ns after the last strobe falls, inside the comparator's
  reset kick (0.25 V of common mode on outp and outn at 230 ns): on this detector filter_gain read
  0.17 nominal and 0.53 to 4.49 over samples, so gain_mv_deg read 1.34 mV/deg nominal at tt. With
  the two states at 250 and 275 ns (a copy of the deck) it reads filter gain 2.29 and 18.06 mV/deg
  at tt, 2.42 and 19.20 at slow_cold; the offset figures do not use that reading.
- The top quads' dc level first came from a replica of one tail sink under a resistor from vcc.
  Its collector held 2.03 V while running (func at tt, commit 435dece) and, with a resistor above
  it, 2.49 V while released from power-down, when the sink is off and its collector rests at vcc
  (detwake at fast_hot with the cells' nodes saved, commit 3e17027). A resistor divider on the
  switched return now sets the level (0.31 V below vcc at tt, 0.32 V at slow_cold) and holds no
  device across vcc in power-down.
- At fast_hot (deterr, 12 samples, seed 1, the push scaled to the 200 ohm loads, commit 3e17027)
  the cells' share fell to 0.059 deg sigma, but the comparator, filter and loads gave 0.241 deg
  sigma (-0.51 to +0.30 deg), and the whole reads mean -0.054, sigma 0.266, 0.853 deg at three
  sigma. With the search's push still scaled to 400 ohm loads, 4 of the 12 samples had their trip
  beyond the search's reach (2.5 mV at the 200 ohm sum node). The detector's gain at fast_hot,
  from a held copy of the rig at 88 and 92 deg with the comparator as load: 7.8 mV/deg at the sum
  node and 16.4 mV/deg at the comparator.

- deterr at tt on the divider-biased detector (12 samples, seed 1, commit ec7baf7): mean 0.057,
  sigma 0.212, 0.693 deg at three sigma; the cells with the followers' shift 0.109 deg sigma, the
  comparator, filter and loads 0.142. det_error still misses at every corner run. What is left is
  the top units' emitter capacitance on the bottom pair's path (about 0.1 deg at tt and slow_cold)
  and the comparator with the filter (0.09 to 0.14 deg at tt, 0.24 at fast_hot), which only a larger
  gain ahead of the comparator or a quieter comparator takes down.

- Wake: the comparator inputs settled 13.5 ns after pd fell at tt (detwake, commit 435dece; its
  largest-VCE figure stopped on the cells' nodes the bench does not save) and 11.9 ns at fast_hot
  with the largest VCE 1.319 V at a tail sink (a copy of detwake saving the cells' nodes, commit
  ec7baf7), against 17.9 ns at tt before.

## Whole-circuit benches

- With the ramp's kink removed, the power-up at fast_hot with a 2 or 8 GHz input stopped at 7.6 to
  7.9 ns with "timestep too small" in a sampler load's HBT, which is nearly off until the outputs'
  first edges and stalls as it turns on (the self-heating stall at zero current). With an 8 ps
  step bound it stopped; with 4 ps the 2 GHz run finished but the 8 GHz run stopped at 7.5 ns in
  the same device. A copy with 2 ps ran past 10 ns, so func now bounds its step to 2 ps below
  16 GHz, and every func run at 2, 8 and 16 GHz finished at every corner (CI run of 97dcbc8).
- In the CI run of 4c0969e the startup bench stopped at slow_cold with "timestep too small" at
  6.318 us in the bias core's xqk1 (a self-heating stall as it turns on from zero current); it had
  not been run there since the input buffer moved from vbn to vgp. With a 4 ns step bound it stopped
  at 9.4 us; with 2 ns it finished (ratio 1.000, start 6.12 ns; signoff sim at slow_cold on
  4c0969e with the bound changed), and the bench now bounds its step to 2 ns.
- bias_loop had no operating point at the crossing passive_bcs (MOS ss, res and cap bcs, HBT wcs):
  a NaN in the HBTs' self-heating on the way, then "timestep too small" in the transient operating
  point (commit 7c82d16). Nodesets following vdd did not help; 10 Gohm shunts on every node
  (`.option rshunt=1e10`, commit c033100) let it converge at all eight corners, with the margins at
  the other seven within 0.001 deg.
- After the emitter drive was merged, the trim bench failed its settling check at tt: code 7 still
  moved 0.157 deg between its last two 1 ns windows, 9 ns after the step from code 0. The references
  reach the drive bases through 2 kohm and 1 pF and settle with a time constant of about 4 ns, so a
  step of seven codes now gets 16 ns and a step of one code 8 ns. In the CI run of 97dcbc8 code 8 still moved 0.115 deg (tt)
  and 0.059 deg (slow_hot) between its last two windows 8 ns after the step from code 7, so the
  single-code steps need longer still; the trim rows are listed in signoff/pending.
- Trim settling after a carry. A trim run at tt with the references, drive bases and DAC nodes saved
  (working tree of branch helper-trim on 7c82d16) showed that the step from 15 to 16 first moved the
  quadrature the wrong way (by -0.52 deg 2 ns after the step, against +0.47 deg for the whole step),
  and code 16 still moved about 0.12 deg a ns 6 ns after the step. A deck of the trim DAC alone on
  the divider's reference load (replica diodes, 500 ohm, 2 kohm and 1 pF to each drive base, no
  clock; outside CI) gave the cause: every bit had the same small level shifter (2 um pull-downs)
  whatever the size of its switch (1 to 16 um), so at a carry the small bits handed their current to
  the other side about 0.35 ns before the large bit took its current back. The carry from 15 to 16
  put -34 fC of difference current into the references, as much as 4.7 ns of the whole step, and this
  charge leaked out with the references' time constant. Scaling each shifter with its switch left
  -36 fC, because the larger pin load then slowed the larger bits. Now every bit has the same shifter
  (8 um pull-downs) and drives the same gate area, since dummy gates bring each smaller switch up to
  16 um. The same deck then gives +0.7 fC (15 to 16) and -0.5 fC (16 to 15). With this DAC (commit
  d924ab9), code 16 settled, but code 24 still moved 0.073 deg (tt) and 0.056 deg (slow_hot) between
  its last two windows. The step itself settles with the time constant of the drive bases' feed, about
  3.2 ns (after the step from 0 to 7 at tt, the remaining error fell to 0.73 of itself each ns), and
  8 ns is only 2.5 time constants. A 1 kohm feed (1 pF) settled at tt, but it raised the phase a code
  moves from 0.65 to 0.71 deg at tt, because the base current's drop across the feed no longer works
  against the code. That came too near 0.8 deg at slow_hot, so it was not kept. The coupling
  capacitors are now 0.5 pF with the 2 kohm feed (commit d3b3c1a). In the trim bench the steps then
  settle with about 1.7 ns: every code's last two windows agree within 0.016 deg at tt and 0.03 deg
  at slow_hot, except where the edges jitter (below). A code moves 0.655 deg (tt) and 0.787 deg
  (slow_hot), against 0.647 and 0.771 deg with 1 pF (d924ab9), read as (code 31 - code 0)/31.
- Whole-circuit runs at 16 GHz show bursts of edge-time jitter that the circuit does not explain. The
  edges of one kind jump by 0.2 to 0.5 deg (70 to 170 fs) from one output period to the next and stay
  there, while the other kind does not move. Examples are code 16 at 65 to 68 ns (trim, tt, commit
  d3b3c1a), code 24 at 91.3 and 92.1 ns (trim, tt, the 1 kohm copy), code 0 at 17 to 22 ns (trim,
  slow_hot, d924ab9 and d3b3c1a), and untrim sample 11 at 24 to 26 ns (tt, d3b3c1a), which had
  agreed within 0.005 deg from 23 to 25 ns. A cubic fit through the same points gives the same
  jumps, so they are in the simulated waveform, not in the interpolation of the crossings. They can move a 1 ns window
  by 0.07 to 0.14 deg, which is more than the settling check allows. With commit d3b3c1a this is what
  is left failing: code 16 at tt (+0.066 deg), code 0 at slow_hot (+0.141 deg, with the power-up not
  quite over), code 7 at fast_hot (+0.055 deg, where 1 ns windows wander by about 0.1 deg) and untrim
  sample 11 (-0.080 deg); slow_cold passes (11.566 deg down, 10.83 deg up). A tighter step bound would cost CPU time that CI
  does not have.
- Cause of the jitter bursts: the step control. With gear, reltol 1e-4 and the 3.9 ps bound, ngspice
  rejected 2399 of 10982 steps of one untrim sample (tt, seed 1, commit 4456639), most of them on
  the output edges, so the pattern of steps, and with it gear's phase error, changed from one
  output period to the next. Read in 2 ns windows from 18 to 26 ns, that sample gave -0.234 to
  -0.297 deg so; gear at 2 ps (reltol 1e-4 or 1e-3, no step rejected) -0.417 to -0.423 deg; gear at
  1 ps -0.335 to -0.340 deg (345 s); trapezoidal with reltol 1e-3 -0.388 to -0.398 deg at 3.9 ps,
  -0.364 to -0.372 deg at 2.6 ps and -0.332 to -0.338 deg at 2 ps (171 s). Gear's error falls with
  the square of the step (0.27 deg from 3.9 to 2 ps, 0.08 deg from 2 to 1 ps), which puts its
  limit near -0.31 deg; trapezoidal at 2 ps reads within 0.003 deg of gear at 1 ps for half the
  CPU. trim and untrim now take trapezoidal steps of at most 2 ps with reltol 1e-3 and KLU (KLU
  gives the same windows to 0.0001 deg, 158 s against 171 s). With these, every code of the trim
  bench passes the settling check at the four corners and untrim samples 2 and 19 settle (+0.002
  and -0.000 deg between their last two windows; hand runs of the decks of branch helper-b-2 on
  4456639). The largest change left is code 0's: +0.023 deg at tt and +0.039 deg at slow_cold,
  where code 0 still drifts by about 0.04 deg a ns from 17 to 22 ns as the power-up settles, so
  down_deg at slow_cold holds that drift.
- The trim bench's code windows are not longer than they need be: at slow_hot a single-code step
  still moves 0.01 to 0.02 deg a ns at the end of its 8 ns (codes 8 and 24), and a seven-code step
  0.004 deg a ns at the end of its 16 ns (code 31), read in 1 ns windows of the same runs.
- trim with trapezoidal steps at the 3.9 ps bound (tmax 1/(16 fin)) settles too, for half the CPU
  (382 s at tt, 334 s at slow_hot), but reads down_deg 10.387 and 12.424 against 10.080 and 12.217
  with 2 ps, and lsb_deg 0.6440 and 0.7776 against 0.6244 and 0.7624: the step's phase error grows
  with the code, so it does not cancel in the differences, and trim stays at 2 ps. Scaled with the
  square of the step, the 2 ps figures may still lie about 0.1 deg (1 %) above the limit of a
  vanishing step; this has not been run.
- Cost of func, trim, untrim and wake (hand runs of the decks of branch helper-b-2 on 4456639, CPU
  seconds of one ngspice thread, against the 2 ps trapezoidal reference runs and the CI run of
  4c0969e, whose cells are the same). The decks of 4456639 took 274 s (func, tt, 16 GHz; 5570
  steps rejected) and 468 s (wake, tt; 7245 rejected) in the same way. Most of a run goes to loading the devices (595 of 754 s in
  the trim run at tt) and the rest to the matrix: KLU takes factor and solve from 131 s to 99 s in
  a trim run and reads the same windows to 0.0001 deg. With reltol 1e-3 gear rejects no step at
  the 3.9 ps bound (2399 of 10982 were rejected with 1e-4 in untrim). The whole circuit has no
  operating point with self-heating on, so every run still powers up from zero, and the records
  set what is left: func at 16 GHz reads each code 8 ns after its step (within 0.6 % of 10 ns,
  records of the CI run); wake keeps 45 ns after release, because the detector inputs still drift
  by 0.3 to 1.1 mV from 30 to 45 ns and t_det_ns moved by up to 3 ns with a shorter record; trim
  keeps its windows (above); untrim reads at 24 ns (within 0.005 deg of 26 ns in samples 1, 2 and
  19). func at 2 GHz keeps its 2 ps bound: with 4 ps the hand runs with 10 ns a code finished
  at the four corners (699.2, 642.5, 560.2, 752.3 mVppd at tt, slow_cold, slow_hot, fast_hot
  against 695.7, 639.4, 559.3, 750.3 at 2 ps, 90 to 126 s), but a signoff sim of the deck with
  8 ns a code stopped at tt at 32 ns with "timestep too small" in the detector's xdet.xa.xq4a.
  With 2 ps, the signoff sim at tt reads 695.7 mVppd and 85.37 mW, as CI, in 202 s.
  func at 16 GHz: swing 572.2, 468.1, 710.2 mVppd, power 67.67, 66.28, 105.40 mW, vce 1.4094,
  1.3025, 1.3386 V at slow_cold, slow_hot, fast_hot (CI 575.9, 469.7, 705.8; 67.80, 66.27,
  105.44; 1.4117, 1.3039, 1.3384), 116 to 148 s; at tt 636.3 mVppd, 84.75 mW, 1.3772 V, 117 s
  (638.5, 84.84, 1.3772 with 10 ns a code) against the 2 ps reference's 638.0, 84.96, 1.3833. 8 GHz (2 ps): the CI's
  swing and power to 0.1 mVppd and 0.01 mW at the four corners, 124 to 163 s.
  wake: vce_max_v 1.4247, 1.4050, 1.3047, 1.3401 (CI 1.4247, 1.4080, 1.3047, 1.3404), t_valid_ns
  6.268, 8.462, 7.648, 5.640 (CI 6.331, 8.462, 7.711, 5.577; 6.330 in the 2 ps reference at tt),
  218 to 320 s against 579 s for the reference; t_valid moves by half an output period (62 ps,
  1 %) with the step method. trim 751 to 905 s, untrim 126 s a sample (sample 2, 24 ns).
  Two figures that no row reads move more than that: hold_droop_pct at code 16 reads 1.29 at tt
  (1.68 with 10 ns a code) against 0.57 in the 2 ps reference (1.15 in CI), and -5.07, -6.56 and
  5.64 at slow_cold, slow_hot and fast_hot against -4.19, -4.77 and 3.85 in CI, since the droop is a small difference of two readings of the
  latch; t_det_ns reads 20, 22, 23, 13 (20 in the 2 ps reference at tt; CI 18, 23, 24, 14).
- The power figure failed at 8 GHz with "window lies outside the record": the record ended a rounding
  step before its stop time. The window now ends at the record's last point.
- The func bench reads swing and power 22 to 42 ns after power-up, while the divider's references
  still settle: on 7c82d16 at tt ref_m rose from 1.511 to 1.605 V between 19 and 41 ns. On branch
  helper-inbuf the references lag further (52 mV lower at 19 ns, 10 mV at 39 ns; the cause is not
  traced), and the bench read 625.5 mVppd and 84.25 mW against 638.6 mVppd and 84.81 mW.
  A copy of the deck holding code 16 from power-up to 82 ns reads 649.8 mVppd and 85.21 mW against
  647.5 mVppd and 85.11 mW (working tree of branch helper-inbuf against 7c82d16), so the settled
  swing and power are unchanged and the bench's figures depend on how far the power-up has settled.

## Noise estimate

The first estimate at tt (noise bench, this divider with its emitter drive) reads a floor of
-162.5 dBc/Hz and 18.9 fs, against -164.4 dBc/Hz and 15.2 fs for the same latches on a clock pair and
tail current source. So the estimate does not show the emitter drive's lower noise. The tail-source
copy is DC-coupled to the buffer's followers and its crossing slope is 53 V/ns against 48 V/ns for
the emitter-driven latch, and both are read at one balanced operating point, which leaves out the
noise that the drive devices add while they switch. The cause has not been found yet.

## Power-down current

With the emitter-driven divider, the input buffer's referenced second-stage tail and the sequencer
merged, the power-down current rose from 0.76 to 12.0 uA at tt and from 3.3 to 21.1 uA at fast_hot
(pd bench, CI run of 97dcbc8), over the 20 uA limit at fast_hot. On 7c82d16 the pd bench read
13.5 uA (tt) and 15.5 uA (fast_hot). A copy of the pd deck with an ammeter in each block's vcc,
run to 300 ns at fast_hot, put 12.8 uA of it in the input buffer and 1.8 uA in the divider over the
bench's window (40 to 70 ns after entry), falling to 1.8 and 0.5 uA at 240 to 270 ns. Two causes:

- The second stage's tail nMOS (24 units, on the unswitched ground) kept its gate at 0.41 V at
  100 ns and 0.35 V at 300 ns. Its reference, an HBT sink on vbn into a pMOS mirror, sat on the
  open footer's node gsw, and with vbn pulled to vcc that sink went on charging gsw as a follower;
  the mirror copied its current into the tail, 24 times, through the second stage from vcc.
- gsw of the input buffer and ret of the divider (9.6 pF) were left to float up through resistors
  and the drive diodes, so they were still charging 40 ns after entry (gsw 2.42 V at 50 ns, 2.61 V
  at 300 ns at fast_hot).

The tail's mirror is now fed by a pMOS on the bias cell's vgp line, which is at vcc in power-down,
and a small nMOS on gsw grounds the mirror gate while the footer is open. A pMOS lifts the input
buffer's gsw to vcc in power-down, and one on the divider's gsw lifts ret through 60 ohm. The pd
bench then reads 0.90 uA (tt), 2.09 uA (slow_cold), 4.50 uA (slow_hot) and 0.82 uA (fast_hot)
(working tree of branch helper-inbuf). At the slow corners the window still holds the last of the
entry's settling: at slow_hot the ammeter copy puts 3.5 uA in the input buffer over the window and
5 nA at 240 to 270 ns after entry.

## Power-down entry and wake

- On 7c82d16 the input buffer's sink reference HBT (xqu) reached 1.64 V at tt just after the
  footer closed at wake (wake bench; 1.647 V with the two pull-ups and the mirror-gate switch
  added): its emitter fell with gsw within a nanosecond while its collector, under the pMOS mirror
  diode, was still near vcc - Vth, and even along a slow edge the device passes 1.6 V at a
  microamp, where the diode's drop is only a threshold. The reference HBT and its mirror are gone:
  the tail's nMOS mirror diode is fed by a pMOS on vgp (eight 2u/2u units, 1.82 mA in the tail at
  tt against 1.81 mA before, func bench), so no HBT stands in the reference path.
- On entry the input buffer's followers (xqfp, xqfn) reached 1.53 V at tt (same runs): the bias
  pulled vbn to vcc before the footer had opened (vbn 0.98 to 1.65 V while gsw still sat low), so
  the reference sink's current rose, the mirror raised the tail current and pulled both limiter
  outputs and the followers' emitters down (o2p 2.06 to 1.75 V, ck 1.18 to 0.98 V). With the
  reference on vgp the current falls instead when the bias lines are pulled up, and no HBT passes
  its running level on entry.

With both, the wake bench's largest VCE over entry, hold, release and wake is 1.425 V (tt), 1.408 V
(slow_cold) and 1.339 V (fast_hot), with t_valid 6.33, 7.65 and 5.64 ns (working tree of branch
helper-inbuf). At tt and slow_cold the largest is now the bias core's xq1 just after release.

## Trim reach with the detector off the latch outputs

With both ports of each Gilbert cell on the followers, the latch outputs no longer carry the top
quads, and the latch's delay depends less on its current: the clean-clone CI run of b904e5c read
trim_down and trim_up 8.997 and 8.289 deg at tt and 8.515 and 7.891 deg at fast_hot, under the
8 deg row, against 10.07 and 9.28, 9.14 and 8.62 deg before. The DAC's unit is now 3.9 uA in place
of 3.5 (element width 0.68 in place of 0.61 um): trim at fast_hot reads 9.245 and 8.671 deg, a code
0.578 deg, and at slow_cold 10.945 and 9.857 deg, a code 0.671 deg (signoff sim on the working tree
of b67c35a with the wider element).

## Whole-circuit benches' start

Runs named here are signoff sim at tt on branch helper-b-3 (from e7212c2) unless said otherwise;
CPU seconds are one ngspice thread.

- The whole circuit has an operating point once its supplies stand at full value from time zero
  (chip.spice, up=1): with KLU it converges at once (1.8 s) at tt, slow_cold, slow_hot and
  fast_hot without mismatch, bias running (ana_ok and en high). The failure under "Whole-circuit
  operating point" was with the supplies at the start of their ramp. With mismatch it is less
  sure: in the 20 untrim samples at tt (CI seeds) KLU's gmin stepping gave up on samples 3, 4, 15
  and 16 ("Transient op failed"); KLU stops with "out of memory" wherever nodesets are given. The
  sparse solver found sample 3 alone; with the noise bench's nodesets for the bias core and
  sequencer and 10 Gohm shunts it found all 20, each after dynamic gmin stepping. Holding the input
  buffer's first-stage outputs (and the latch outputs) at a balanced level with .ic in the
  operating point gave no operating point at all (gmin and source stepping failed).
- From the operating point the part still settles slowly. The clock raises the drive devices'
  mean current, so ret sits at 0.47 V in the operating point and near 0.70 V running (tt, sample 1).
  ret moves only as fast as the drive bases follow it through 2 kohm and their 0.5 pF couplings
  (1 ns), and the four drives' 33 ohm against ret's 60 ohm stretch that by about 1 + 4 x 60/33, so
  ret, the references, the drive bases and the trim DAC's nodes settle together with 7.3 ns (read
  from a record of every node of sample 1 to 40 ns). The operating point also leaves the input
  buffer's offset standing with no clock: in sample 1 its second stage sat 76 mV off balance, xq3
  1.9 K above xq4 and the master latch's devices up to 1.2 K apart, which decays with the devices'
  own thermal time constants (about 5 ns) once the clock runs.
- untrim now starts from the operating point with the clock from time zero and reads at 16 ns.
  Sample 1: -0.3253 deg (-0.3358 from power-up at 24 ns; the same sample reads -0.311 deg at 40 ns
  from the operating point and -0.320 at 50 ns from power-up, both still creeping by 0.0005 deg a
  ns). Sample 2: 1.6356 (1.6472). The 20 samples: mean 0.014 deg, sigma 1.554 deg (CI run of
  39ef380: 0.007, 1.56), every last two windows within 0.011 deg. 75 s a sample against 96 s.
- trim from an operating point at each code (8 ns a code, 289 s against 440 s for the stepped
  run) did not settle: codes 0 and 31 still moved +0.049 and -0.050 deg between their last two
  windows and read -9.753 and +10.063 deg against -9.613 and +9.734 stepped, since the end codes
  carry the 7.3 ns settling of ret at full size; trim kept its stepped run from power-up then.
- trim now reads codes 0, 16 and 31 alone (the carries of the binary array moved to trimsteps,
  outside CI) from the operating point, 16 ns a code. With code 0 first it read -9.316 deg, which
  still carries the settling of ret (-9.753 at 8 ns). Mid code first, where untrim reads within
  0.015 deg of its 40 ns figure at 16 ns, then 0 and 31 (signoff sim trim at tt, uncommitted tree
  of 74f215f): +0.378, -9.276 and +9.451 deg, each within 0.003 deg of the window 2 ns before;
  down 9.654 and up 9.073 deg, against 9.823 and 9.043 from the stepped run from power-up, whose
  code 0 came 24 ns after the supplies' ramp. 48 ns of simulated time against 104 ns.
- func from the operating point (16 GHz, code 16) read 556 to 624 mVppd and 82.8 to 85.3 mW in
  windows ending 2.75 to 13.75 ns, still rising 3.5 mVppd and 0.12 mW a ns, and vce 1.369 V,
  against 636.4 mVppd, 85.74 mW and 1.3772 V from power-up at 30 ns; it would need as long as the
  power-up, so func keeps it. wake was left as it is: its 45 ns after the release, which the
  detector's drift sets, are most of its 77 ns.
- func's record now starts 22 output periods before its first window ends, at any input (R4.7),
  and the 3.9 ps bound is kept for 16 GHz alone. At 12 GHz (`signoff sim signoff/selquad.toml func
  --corner tt --at fin=12e9`): 20 good periods at codes 0, 16 and 31, least swing 720.6, 667.5 and
  750.2 mVppd, power 86.12 mW, vce 1.4023 V (the input buffer's xq1 at code 0), hold droop 2.31 %,
  138 s. At 16 GHz the figures are unchanged (636.4 mVppd, 85.74 mW, 1.3772 V), 90 s.
- ngspice keeps the step bound for the whole transient (before tstart too), so the power-up cannot
  run on coarser steps than the windows it leads to.
- Every time point of the whole circuit takes 4 Newton iterations (rusage over 3 ns from the
  operating point, 1535 points, 6125 iterations), against 2 for one HBT, one MOS, one rppd or one
  MIM capacitor alone. The count stays at 4 with no clock, without the detector, without the logic
  buffers, with self-heating off in a scratch copy, and with reltol 3e-3, abstol 1e-9, vntol 1e-4,
  gmin 1e-10 or rshunt 1e10; 3 during the first 3 ns of the power-up. Its cause is not found; two
  iterations a point would halve every whole-circuit bench.

## Core layout

The divider drawn from SG13_dev's PCells (layout/divider.py, `make layout`), checked with signoff's
drc and lvs on a configuration that lists the divider alone, and simulated in the core bench at tt
with the divider extracted and the input buffer from its schematic.

- LVS, port ref_s open (and DRC Pin.f_M2): its label lay past the end of the ref_s line. Cause: the
  label's box was placed by hand beyond the line. Fix: the label on the line.
- DRC TGO.e (thick-oxide space 0.86 um): the three PMOS PCells each draw their own ThickGateOx,
  0.6 um apart. Fix: one ThickGateOx box over the three.
- DRC V1.b (Via1 space 0.22 um, 14 places): the replica and degeneration resistors' lower ends had a
  via array of their own under the ret bus's array. Fix: the bus's Metal1 covers those ends; their
  own vias were taken out.
- LVS, port ib open (and DRC Pin.f_M4): ib has no track in the bottom channel (no row-0 base is ib),
  so its column starts higher, and the label at row 0's height lay off the metal. Fix: each column's
  label at the middle channel's height.
- Latch swing lost to the output tracks: the first extraction put 48 to 64 fF on each latch output,
  19 to 24 fF of it between i and ib and between q and qb (tracks 0.5 um apart in the order i ib q qb,
  and columns on both sides in the same order); the two sides of a pair swing apart, so their
  coupling counts twice. The core bench at tt read a least output swing of 545.5 mVppd against
  674.8 mVppd on the schematic (20 good periods in both). Fix: tracks ordered i q ib qb in every
  channel at a 2 um pitch, each track only as long as its stubs need, one Metal4 column per net:
  16 to 21 fF a net, least swing 594.4 mVppd.
- What is left of the loss (594.4 against 674.8 mVppd, core bench at tt): the same run repeated by
  hand on its own deck with groups of the extracted capacitors taken out gave 674.8 mVppd with none,
  631.2 without those on the four drive bases (5.5 to 8.4 fF each), 649.8 without the bases' and
  ck's and ckb's (7.3 fF each to ground, 6.1 fF between them where the two lines are stacked),
  622.3 without the latch outputs', 598.0 without the emitter nodes'. The drive bases are the
  sensitive nodes, about 4 to 5 mV of swing per fF; the lower caps' base lines (about 40 um of Metal3
  down the cluster's sides) and the stacked clock trunk are where the layout adds it. The drive
  stage was redrawn for it (second round, below).

Second round: the drive stage redrawn, substrate ties added, and ck and ckb entering where the input
buffer's leave (layout/divider.py). Each check below is `signoff run --only drc,lvs` on a temporary
configuration of kind analog that lists inbuf and divider with their layouts; each swing is the core
bench at tt through `signoff sim` on that configuration, with both cells extracted, or with the
divider extracted and the input buffer from its schematic (a second temporary configuration), or
with `--schematic`. On the finished drawing, `signoff run signoff/core.toml --only
lock,drc,lvs,pex,lef,rebuilt,goals,faults` passed: DRC clean and LVS matched for both cells, 436.1 fF
of the divider's wiring extracted, and the planted fault (tests/faults/latch_emitter_open.patch)
caught by LVS; its spec row (the core bench at every corner) was not run.

- LU.b (the figure that `make layout` prints): 24.56 um from an N+ region outside a well to a
  substrate tie, against 20. The far regions were the collector contacts of the drive row (y 65.5 um,
  up to 30 um from the ring along the row) and of latch row 0's middle devices (y 89.5 um, 21 um from
  the array's side ties). Fix: a tie row under the drive row, joined to the ring's left side, and a
  tie row between the two latch rows from side tie to side tie (under the middle channel, between
  the q and ib tracks, so the array stays symmetric): 11.03 um.
- DRC CntB.a, CntB.b, M1.c1 (12, 41 and 6 places at x 0.8 to 1.7 um, y 52.7 um): the new tie row
  under the drives began inside the ring's left tie, so the two ptap1 PCells' contact bars
  overlapped. Fix: the row starts 0.4 um clear of the ring's tie and joins it on Metal1.
- DRC Cnt.b and M1.b (x 24.8 and 79.2 um, y 94.2 um): the tie row between the latch rows ran into the
  side ties in the same way. Fix: the row ends 0.4 um short of each side tie; a Metal1 bar joins them.
- DRC TM2.b (TopMetal2 space 2.0 um): ck's bar over the two inner caps sat 1.88 um above ck's trunk
  beside the axis. Fix: the bar 2.1 um above the trunk, still on the plates. LVS matched from the first
  drawing (41 devices, 11 ports).
- Swing before and after (core bench at tt, 20 good periods in every run; the quadrature error is
  read from each run's core.raw over the same 20 periods with measure/phases.py's
  quadrature_error_deg): 674.8 mVppd and 0.38 deg on the schematic; the first round's divider
  594.4 mVppd and 1.22 deg with the input buffer from its schematic, 595.8 and 1.50 with both
  extracted; the redrawn divider 608.0 mVppd and 1.24 deg with the input buffer from its schematic,
  607.5 mVppd and 1.51 deg with both extracted. Extracted, each drive base now
  carries 8.0 to 8.2 fF (12.2 to 15.0 before): 5.3 to 5.8 to ground, nearly all the cap's own bottom
  plate, 1.4 to its own clock, 0.5 to its emitter; each cap sits right under its drive and its plate
  is reached by 3.5 um of Metal5 from one pad beyond the base strip's end, clear of the emitter line.
  ck and ckb carry 20.6 and 21.1 fF (14.7 and 15.4 to ground, 2.3 between them, 2.8 to 2.9 to their
  own drives' bases) against 16.5 and 17.9 fF (7.4 and 7.3 to ground, 6.1 between them) before: side
  by side in place of stacked, their coupling fell, but ckb's branch line and risers to the outer caps
  and ck's balancing stub (next entry) added ground; counted with the coupling twice, the clock load
  is about what it was, and the gain is the bases'.
- Quadrature error from unequal clock loads: the redrawn divider with nothing on ck past the axis
  read 2.14 deg (609.1 mVppd) with both cells extracted, against 1.50 for the first round. ckb, which
  feeds the outer caps through a 58 um branch line and two 20 um TopMetal1 risers, carried 15.5 fF to
  ground against ck's 8.7; the same run with the extracted capacitors on ck and ckb taken out read
  1.42 deg, and with 5 fF added from ck to ground in the extracted netlist 1.40 deg at the same swing.
  Fix: ck's trunk goes on past the axis and into an open-ended TopMetal2 stub (down the ret column's
  side, back and up), 14.7 fF to ground: 1.51 deg, 607.5 mVppd. The steps on the way, both cells
  extracted: a pad at each end of each base strip and the four caps at one 21 um pitch, 605.4 mVppd
  and 2.10 deg; one pad, 606.4; the outer drives and caps 4 um farther out (SPREAD), which took the
  coupling of the facing ck and ckb cap plates from 2.2 to 1.4 fF, 609.1 and 2.14; the trunk past the
  axis alone, 607.6 and 1.89; with the stub down and back, 607.7 and 1.62.
- What is left of the loss (607.5 against 674.8 mVppd, both cells extracted): the same run repeated
  on its own deck with groups of the divider's extracted capacitors taken out gave 672.9 mVppd with
  none (the input buffer's wiring accounts for the rest), 627.4 without those on the four drive bases
  (8.0 to 8.2 fF each), 647.4 without the bases' and ck's and ckb's, 636.5 without the latch
  outputs'. The bases' remaining load is mostly the caps' own bottom plates (5.3 to 5.8 fF each); the
  clocks' is their lines and ck's balancing stub; the latch outputs' is the channel tracks of the
  first round. Open.

## Input buffer layout

layout/inbuf.py draws cell inbuf from the kit's PCells; each entry is from `signoff run` with
`--only drc,lvs` on a temporary configuration of kind analog that lists inbuf alone (schematic
build/xschem/inbuf.spice, layout build/gds/inbuf.gds). No PCell broke a rule alone; every failure
came from two devices placed too close or a tie too few. LVS matched from the first full drawing
(27 devices, 19 nets, 7 ports), so there is no mismatch to note.
- Sal.b (salicide block space 0.42 um): XRINP, XRINN and XRBOT, 0.5 um wide, side by side at a
  1.3 um pitch. The rppd PCell draws its SalBlock 0.2 um beyond the body on each side, which left
  0.4 um between blocks. Fix: a 1.4 um pitch, 0.5 um between blocks.
- TGO.e (thick-gate-oxide space 0.86 um): the mirror's XMNG, XNTD and XNT2 each carry their own
  ThickGateOx 0.27 um beyond the diffusion, and 1.37 and 1.39 um between their diffusions left
  0.83 and 0.85 um of gap. Fix: one ThickGateOx rectangle over the three. Its first lower edge, at
  22.50 um, sat 0.02 um above the PCells' own oxide (22.48 um) and left a notch under 0.86 um; it
  now starts at 22.45 um.
- TGO.b (thick oxide to an Activ outside it, 0.27 um): XPG's n-well tie was 0.24 um from XPG's
  oxide. Fix: at least 0.38 um (the ties moved with the next fix).
- LU.a (every P+ Activ in an n-well within 20 um of an n-well tie): XPG's diffusion is 19.3 um
  wide and had one tie, at its right end, so its left end was farther than 20 um from it. Fix: a tie
  at each end, each on the vcc line that feeds XPG's sources; XPG moved 1.5 um right and the ground
  strip's riser to the right side to make room for the left tie.

## Logic

The calibration logic, its model and its benches, run with `signoff sim signoff/selquad.toml BENCH
--corner tt` (BENCH logic, reset, flow) and `make logic`. The design passed its checks on the first
complete run; the failures below were the benches' own.

- The reset test on the RTL first read one unknown output bit (cal_en), and the logic bench counted a
  strobe 5 ns after time zero. Both benches held rst_n low by a declaration initializer, which
  gives no falling edge, so the RTL's asynchronous reset, written as `negedge rst_n`, never fired and
  cal_en stayed X until its first clock. The synthesised netlist passed, since the kit's flip-flop
  models take the reset as a level. Fix: each bench drives rst_n from X to 0 at time zero, as a
  real reset arrives.
- The logic bench first counted 55 cycles from cal_req to cal_done against the 54 of the design. It
  read cal_done at the clock edge before the edge's updates. Fix: the count reads 1 ps after each
  edge.
- The planted fault sar_lsb_kept (tests/faults) keeps the last trial bit whatever its compare says.
  The logic bench catches it with 100 failures: every search whose nearest code is even ends one
  code high. A filter wait one cycle short (8 in place of 9) was tried the same way by hand in a copy.
  It fails two checks, the filter-wait monitor (80 ns from a code change to a strobe against 90 ns)
  and the sleep at cycle 44 of the first search after reset, which the shorter search had already
  finished.

## Calibration bench

The cal and agree benches (benches/cal.py) take the model's parameters from block simulations of
one corner and sample. Runs named here are `signoff sim signoff/selquad.toml BENCH` on branch
helper-C-1 from 02f1c33, with the extracted input buffer and divider; CPU seconds are one ngspice
thread.

- The clock path first ran with the bias cell and the trim DAC as transistors: 136 s of CPU for
  44 ns at tt (3.1 s a ns), most of it the DAC's and bias's 330 PSP devices in the matrix load,
  although they hold still while the divider runs. Fix: benches/caldac.sp reads the DAC and bias
  from a DC sweep and three AC points (1.1 s at tt, 3.5 to 12 s at the other corners), and the clock
  path (benches/calclock.sp) feeds each reference with the DAC's mid-code current behind its
  output conductance (4.5 uS) and capacitance (82 to 88 fF), and vgp behind the bias's 5.9 kohm and
  148 fF: 0.75 s a ns. The same 12 ns from the operating point read the references within 0.6 mV
  of the run with the DAC and bias as transistors, and its quadrature error at mid code (+1.496
  deg at +3.85 uA) is within 0.03 deg of untrim's (+1.517 deg, tt, no mismatch), the detector's
  load on the outputs, which the clock path leaves out (0.031 deg in a run with and without it).
- A skew step of 60 uA (6 deg at tt) took 9 ns to settle within 0.05 deg between windows: the
  drive bases follow the reference through their 2 kohm feed and 0.5 pF coupling with 1.66 ns.
  Five skews at that pace were 52 ns (43 s). Fix: each step of the bench's skew source leads with
  a decaying overshoot, (1 + s tau_base)/(1 + s 0.4 ns), so the bases move at once; a 6 deg step
  settles in 4 ns. tau_base is the bases' time constant at the corner: with 1.7 ns at every corner
  the steps over-shot by 0.19 deg at fast_hot and crept at slow_hot, and a step moved 0.10 to 0.13
  deg between its last windows; 1.5 ns at fast_hot and 1.9 ns at the slow corners leave at most
  0.03 deg.
- With the first window at the -120 uA end from the operating point, tt sample 10001 still moved
  0.0495 deg between its last windows at 12 ns (from -13.2 deg at 3 ns): the operating point lies
  far from the running state at the ends. Fix: mid skew first, read at 14 ns (0.006 deg between
  windows), then -60, -120, +60 and +120 uA. At 10 ns the mid window still moved 0.039 deg in both
  samples and its reading lay 0.05 deg from the same skew read later in the run.
- The jump from -120 to +60 uA (22 deg at slow_cold) moved 0.053 and 0.059 deg between its last
  windows after 6 ns in both slow_cold samples. Fix: 8 ns for that step (0.016 and 0.022 deg).
- The DAC deck first held the references at 1.56 V, the level of a run on the schematic core; the
  extracted core runs them at 1.515 V at tt and 1.35 V at slow_hot, and mismatch moves them by up
  to 35 mV. Fix: a hold level for each corner, and a run whose references stray more than 0.1 V
  from it fails. 0.1 V moves each reference by 0.45 uA and dI by under 0.01 uA.
- agree's first sequence gave a seven-code step 8.5 ns, and code 23 moved 0.065 deg between its
  last windows: the whole circuit's code steps also settle the DAC's own nodes. With 12, 9 and
  14 ns (92 ns in all) every code settled within 0.009 deg and max_err read 0.1724 deg, but the run
  took 637 s of CPU; the windows now take 9.5, 7 and 11.5 ns (73.5 ns).
- The bench's own faults: ngspice names a vector made by `let` from a branch current i(NAME), so
  the DAC's raw file had no i_m; the DC branch current of a holding source is the DAC's output
  current, while the AC admittance is its negative; and the detector figures of deterr.py read vddl
  and fin from the deck's text, which first held the header and chip.spice as includes. The deck
  now holds the header inline and the script reads the included project files.

## CI with the extracted core

The first clean-clone run of `.ci/run` with the input buffer and divider extracted and the cal and
agree benches (e933d94, empty HOME) took 2047 s of wall time and 14,912 s of CPU and ended SIGNOFF
FAIL; core.toml passed. Its failures, and what was run to fix each (files of that run's folders,
rerun by hand with ngspice in copies of them):

- agree stopped after its 512 s of whole-circuit simulation: benches/cal.py read the deck's
  parameters through its includes, and took chip.spice's nested include of chip_part.spice (where
  fin is set) relative to the run folder, not to the project. Fix: the project's includes are read
  from its root.
- untrim tt sample 11 found no operating point ("Transient op failed" in the bias core's xq1):
  the extracted core changes the mismatch draws, and with the guesses for the bias core and
  sequencer from benches/chip_op.spice this sample had none. An operating point alone of each of the
  20 tt samples with and without those guesses: with them 19 found one, without them all 20, at the
  same vbn and outputs to the printed digits where both did; trim at the four corners and the core
  bench at the four corners found theirs without them too. Fix: chip_op.spice dropped its guesses
  for the bias core and sequencer; the rest went when the whole-circuit decks moved to KLU (below).
- startup at slow_hot stopped with "timestep too small" at 3.20185 us, 1.85 ns after the fast rig's
  power-down release, in the rig's probe HBT (xqp, which reads the unit current). At slow_hot:
  method=trap passed (but stopped at fast_hot), a 1 ns step bound passed at twice the CPU, a 1.5 ns
  bound, reltol 1e-3, the sparse solver and maxord=2 each stopped. Fix: 50 fF on the probe's
  emitter, a part of the bench's probe alone. With it startup passed at every corner with
  iref_ratio 1 and t_start_ns 7.613, 6.329, 9.646 and 7.061 at tt, slow_cold, slow_hot and
  fast_hot (7.69, 6.317 and 7.141 without it at tt, slow_cold and fast_hot), and at tt it took 368 s
  of CPU against 360 s without it (two threads, reruns of the CI run's decks).
- pd at slow_hot stopped with "timestep too small" at 34.6 ns in a sampler load's HBT, as the logic
  woke the part with no clock at the 50 ps step bound; with method=trap or reltol 1e-3 it stopped
  too. pd at slow_cold read 28.7 mA: the synthesised logic woke the part at 32 ns and did not raise
  pd again after sleep rose at 45 ns (read from a rerun's record of pd, sleep, cal_clk, ana_ok,
  ready, half and cal_en to 140 ns: pd stays low, no search starts, ready stays low). The netlist
  is the synthesis netlist, without the flow's clock tree and resizing, so the gated clock's one
  sg13g2_lgcp_1 drives every gated flop; that the placed netlist with its clock tree enters sleep at
  slow_cold has not been simulated (signoff/pending, logic_netlist_slow_cold). Fix for the row:
  the logic is held asleep from reset, so pd reads the logic with its clock gated and the part
  off, over 70 ns from the supplies' rise, averaged from 40 to 70 ns. The VCC side's pull-ups still
  settle then: with the logic held asleep from reset, its current fell from 0.9 to 0.1 uA between 40
  and 100 ns at tt and from 6.5 to 0.14 uA at slow_hot (10 ns averages to 110 ns), so the figure
  lies above the settled current. At tt it reads 8.17 uA
  (signoff sim pd at tt on b73dc86's tree), against 8.79 uA read 38 ns after an entry from awake.
- The run's CPU: cal 3575 s (40 runs), untrim 2097 s (20), func 1811 s, deterr 1499 s, trim 1313 s,
  wake 977 s, pd 824 s, startup 722 s, agree 600 s, noise 318 s, bias_wake 268 s, det 134 s, flow 82 s
  (sums of each run folder's first to last file time). untrim now reads the clock path at mid code
  (benches/cal.py untrim: caldac.sp for the trim DAC's mid-code currents at the sample's mismatch,
  then calclock.sp at the bench skew 0 alone to 16 ns): 23 s of CPU a sample against 105. On two tt
  samples it read -0.0901 and -0.9923 deg; the cal runs of the same samples read the same skew at
  14 ns as -0.0805 and -0.9669 deg (the decks' mismatch draws match, the whole circuit's do not).
  Over the CI run's samples the whole circuit gave mean 1.950 deg and sigma 1.710 deg (19 samples)
  and the clock path at mid skew mean 1.364 and sigma 1.808 deg (cal's 10 tt samples). The clock
  path leaves out the detector's load (0.031 deg at tt, Calibration bench above); the whole
  circuit's deck stays as untrim_chip in benches/outside_ci.toml.
- The clean-clone run of a8da60d, with these fixes and untrim on the clock path, ended SIGNOFF OPEN
  (det_error alone missed, on the pending list) in 2062 s of wall time and 14,943 s of CPU, above
  the 30 minutes and 14,000 s allowed: core.toml's four core runs beside selquad's first runs
  stretched both (core's spec 247 s against 124 s alone), and agree's whole-circuit run, which
  starts after the pd row's benches, ended the run at about 1980 s of the spec's 1988.
- The whole-circuit benches that start from the operating point (trim, agree, the core bench,
  untrim_chip) and the clock path (calclock.sp) ran on sparse, since KLU stops with "out of memory"
  where nodesets are given. KLU with no nodesets found the operating point of the 20 tt samples of
  untrim, trim and the core bench at the four corners, agree at tt and 12 cal samples over the four
  corners (operating points alone, at the outputs that sparse found with its guesses), and ran
  trim at tt to 12 ns in 110 s of CPU against 224 s on sparse, with the same quadrature error to
  four decimals at 6, 8, 10 and 12 ns; calclock took 16.4 s against 19.0 s for untrim's 16 ns and
  read the same two samples to four decimals. Those benches now run on KLU from an operating point
  with no guesses.
- The detector bench's search now makes ten decisions, not twelve: the tenth moves the push by
  0.02 mV, under the 0.05 mV by which the trip moves with the last decisions, and det at tt read
  offset_deg 0.0027 against 0.0019 and the same gain (signoff sim det at tt). Shorter trim windows
  (12, 12 and 15 ns for codes 16, 0 and 31 against 16 each) failed at slow_cold: code 0 moved
  0.053 deg between its last two windows; trim keeps 16 ns a code.
- The clean-clone run of 16fc463 (KLU on the whole-circuit benches and the clock path, ten search
  decisions) ended SIGNOFF OPEN for selquad and SIGNOFF PASS for core in 1618 s of wall time and
  12,161 s of CPU; the run of c38c9f4 (its documentation) with the same verdicts in 1508 s and
  11,308 s.
- agree at the four corners (`make agree_corners` on 16fc463's tree, outside CI) ended at tt and
  fast_hot (max_err 0.133 and 0.180 deg); at slow_cold and slow_hot code 31 moved 0.051 and 0.055 deg
  between its last two windows, and codes 0 and 8 did not settle either, since agree's windows are
  sized at tt. Not fixed: the agree row is held at tt alone; doc/qerr_code.png draws those codes
  as crosses, read from the same record.
- Tried for the budget and not kept: holding the divider's ret node at its running level with .ic
  in the operating point (0.70 V against 0.58 V) moved untrim sample 1's quadrature error by at most
  0.03 deg from 6 ns on (+3.4665 and +3.4659 deg at 16 ns), so its settling from the operating point
  is not ret's; untrim at a 3.9 ps step bound took as much CPU as at 2 ps and read samples 1 to 3
  0.29, 0.26 and 0.08 deg away.

## Bias core at the fast cold corner

The specification's 1.5 V binds at the fast corner and top supply at -20 C as well as at 85 C, and
CI's fast corner is at 85 C. benches/outside_ci.toml holds the corner fast_cold (ff, bcs passives
and HBTs, 2.625 V, vddl 1.32 V, -20 C) and wake_settled, a wake after the supplies have risen with
pd high and rested 2 us. On 2d57e24's circuit the part woke and divided in every case, but the bias
core passed 1.5 V (signoff sim of the benches of 5ca9918):

| case | bench, corner | largest VCE before | after (1036d96) |
|---|---|---|---|
| entry while dividing | wake, fast_cold | 1.543 V, xq2a to xq2h | 1.242 V, xq1 |
| release after 12 ns off | wake, fast_cold | 1.528 V, xq1 | 1.431 V, xq1 |
| release after 2 us off | wake_settled, fast_cold | 1.553 V, xq1 | 1.483 V, xq1 |
| release after 2 us off | wake_settled, fast_hot | 1.359 V, xq1 | 1.319 V, input buffer's xqfp |
| supply ramp | bias_wake, fast_cold | 1.498 V, xq1 | 1.407 V, xq1 |

- Entry. The pull-ups act as soon as on_h falls, but the footer's 200 um gate was pulled down by a
  2 um MFD, so the footer held ep8 near 0.2 V while MU4 lifted mir to 1.76 V (bias_wake at
  fast_cold, 0.8 ns after pd_h rose). MFD went to 8 um, so the footer let go before mir moved
  (replaced by a weak MU4 since: Bias core after a long power-down, below).
- Release. The kick leaves mir near 1.3 V as the footer closes, so P1 drives 70 to 90 uA into err
  for about 1 ns while xq1, still at low current, sinks 3 to 25 uA. err then sat on QC1 at vbg plus
  a VBE, and vbg at ep plus a VBE: two VBEs over xq1's emitter, 1.53 to 1.56 V at -20 C and about
  1.36 V at 85 C. From a settled power-down err starts at 2.03 V and the start-up follower adds
  about 20 uA. QC1 now clamps from a tap of r3 (R3A 10 um over R3B 30.7 um), 0.25 V under vbg in
  operation, so err stays under one VBE over that tap. In operation QC1 carries 60 nA at fast_hot
  (bias_wake, 30 ns after release).
- The wake from 9 ns at rest after a 2 ns supply ramp (a copy of the settled deck run with ngspice,
  not kept as a case) read 1.539 V at xq1 before and 1.487 V after, where the largest is the
  detector's xb.xqs0 to xqs9 (1.474 V before).

CI's benches at tt, slow_cold, slow_hot and fast_hot (signoff sim on 1036d96, against the same runs
on 2d57e24's circuit): vce_max_v of wake 1.374, 1.430, 1.334 and 1.390 V (1.424, 1.429, 1.334,
1.375), vce_powerup_v 1.323, 1.336, 1.235 and 1.289 V (1.401, 1.405, 1.285, 1.309), bias_pm 75.9,
80.3, 78.7 and 71.4 deg (73.4, 77.9, 75.0, 68.0), startup's iref_ratio 1 at each, pd 8.17, 8.11,
9.69 and 10.95 uA (the same to 0.01 uA), bias_wake's i_unit within 0.12 %. What moved:

- t_valid_ns of wake is 6.584, 10.843, 17.22 and 5.894 (6.46, 9.655, 12.533, 5.707), 5.329 at
  fast_cold (5.205). After release the bias current now rises about 0.7 ns later at slow_hot and
  overshoots less (7 % against 10 %); at slow_hot the Q pair's swing then rises slowly through
  the 400 mVppd of a valid period until 17.2 ns (12.5 ns before, where the overshoot carried it over
  and it dipped to 399 mVppd at 11.8 ns). With MFD alone t_valid read 13.97 ns, with the clamp alone
  16.53 ns (copies of wake's slow_hot deck run with ngspice).
- The detector's xa.xqs0 reaches 1.390 V at fast_hot after release (1.375), and the comparator
  inputs at fast_cold overshoot their final value by 4 mV between 17 and 25 ns, so t_det_ns there
  is 24 (13); at the CI corners it is 16, 19, 19 and 14 (16, 19, 18, 13).
- The input buffer's power-up peak in bias_wake (signoff/pending, inbuf_powerup_vce) is 2.063,
  1.943, 1.834 and 2.451 V (1.992, 1.925, 1.831, 2.422), 2.266 V at fast_cold (2.125).

Tried and not kept (copies of the benches' decks run with ngspice):

- A weaker mirror kick, RK4 at twice its length without the tap: 1.508 V at xq2a on release at
  fast_cold, since mir then stays high while ep8 falls. With the tap and RK4 at 75 um, the settled
  release read 1.464 V (a bias-only copy released from its operating point with pd high), but at
  slow_cold en came 14.4 ns after release in bias_wake (3.76 ns with RK4 as it is).
- The tap at 0.70 of vbg: 1.476 V in wake_settled at fast_cold, against 1.488 V at 0.754 (both from
  the operating point), for 0.30 uA through QC1 in operation at fast_hot and the unit current 0.3 %
  lower there; the clamp's own current lifts the tap, so a lower tap buys little.
- wake_settled first started from the operating point with pd high: 1.5565 V at fast_cold on
  2d57e24's circuit, 1.4882 V on 1036d96's, but the operating point stopped on xq1's self-heating
  at fast_hot with either circuit. The deck now ramps the supplies with pd high, as hold does.

## Detector in the part

The cal bench took each sample's detector zero from benches/deterr.sp, whose latch-level phases are
balanced tanh sources. Inside the part the detector trips where the outputs' shape puts it, and the
divider's own mismatch shapes the outputs. benches/calclock.sp now carries the detector on the
clock path's outputs, as spice/qdet.spice joins them, and the cal bench reads
each cell's line against the outputs' quadrature error there (trip_circuit_deg and half_step_deg,
rows det_trip_circuit and trim_half_step of signoff/selquad.toml).

- On the detector of 2d57e24 that bench (`signoff sim signoff/selquad.toml cal --corner
  tt,slow_cold,slow_hot,fast_hot`, seeds 1 to 10) read the trip's sigma over the samples at 0.586,
  0.457, 0.769 and 0.619 deg at tt, slow_cold, slow_hot and fast_hot, mean -0.13 to -0.19 deg, and
  half a step plus |mean| + 3 sigma at 2.37, 2.03, 2.97 and 2.44 deg against 1.5. tt had 7 of its
  10 samples: three stopped at the bench's first check, a residual on each cell's line. The cells
  bend opposite ways, by 0.1 deg over the five skews, and their sum by 0.01 deg, so the sum's line
  is the one held now. qerr_trimmed read at most 0.87, 0.69, 1.15 and 1.05 deg on those samples.
- The outputs' shape: each output carries a third harmonic of about 0.29 of its fundamental at tt,
  and a sample's mismatch turns its phase against the fundamental by up to 21 deg between I and Q
  (calclock records of the cal seeds at tt). A product of the recorded outputs of samples 1 and 2
  nulls at their crossings within 0.003 deg when both factors limit hard, 0.23 and 0.63 deg away as
  tanh(v/100 mV), and 1.3 and 2.9 deg away when linear. The detector read -0.49 and -0.88 deg there.
- A study deck, not committed: the detector alone, its outputs from 15 ohm sources carrying a third
  harmonic of 0.29 turned by +6 deg in I and -6 deg in Q, then the reverse (tt, no mismatch). The
  detector's zero moved 0.42 deg from the crossings for the 6 deg. Eight units a device in the quad
  and the pair (0.39), and 0.5 V more under the summing loads with 0.3 V more at the top bases
  (0.42), moved it little. With the top ports driven from the sources as well (0.47 so), an ideal
  2 mA tail with no capacitance gave 0.057, with 48 fF 0.086 and with 96 fF 0.41. The tail dips at
  every bottom crossing, and the twenty unit sinks' collectors with the pair's emitters (about
  90 fF, worked from the model card) draw a 16 GHz current from it that scales the cell's current
  in step with the shape of the crossings.
- Fix: five sinks of 390 uA (rppd 4 by 5.6 um each, a quarter of the unit sink's resistor less its
  36 mV more VBE) in place of twenty unit sinks, the same 2 mA a cell: 0.070 deg in the study deck.
  In the clock path with the detector (tt, seeds 1 to 10, every block's mismatch) the cells' zero
  moved from mean -0.204 and sigma 0.369 deg to -0.137 and 0.174. The cal bench on it: trip sigma
  0.207, 0.204, 0.544 and 0.268 deg, half a step plus |mean| + 3 sigma 1.23, 1.26, 2.26 and
  1.39 deg, qerr_trimmed at most 0.86, 0.82, 1.32 and 0.74 deg. Each cell now sits 9 to 12 deg
  from its own zero, against 6 to 7, since the bottom pair no longer switches against a heavy tail.
- slow_hot stays above 1.5 in that sum: its outputs carry 240 mV of fundamental against 340 mV at
  tt, and there the switching pairs' own softness sets the error. The study deck at slow_hot (the
  same shapes at 240 mV) read 0.58 deg for twenty sinks and 0.34 for five; a tanh pair of 2 Vt
  (62 mV at 85 C) reads 0.126. Tried there and not kept: eight top units and four bottom ones over
  three or two sinks (0.18 and 0.144), which in the clock path at slow_hot (three sinks, seeds 1 to
  10 but 6, which found no operating point) gave the cells' zero a sigma of 0.34 deg against 0.53
  but set each cell 21 deg from its
  zero and cut the gain by 16 %; four to sixteen top units over five sinks (0.30 to 0.22); half
  the cell current (0.27 and 0.23); a split tail with a capacitor between its halves (0.45 and
  0.44 at tt, against 0.42); 100 ohm in series with each top port, which brought the cells to
  their zeros at tt but raised the study deck's figure to 0.085 and makes each port's delay follow
  the top devices' area through the resistor.

## CI of the detector in the part

The clean-clone CI run of 66e2f55 (the detector's five sinks, the bias core's clamp from the r3 tap
and the cal bench reading the detector in the clock path) ended SIGNOFF FAIL for selquad after
3539 s of wall time and 26,834 s of CPU.

- deterr's tt sample 6, and the cal bench's deterr of the same sample, found no operating point:
  NaN in the bias core, reported at its xq1. On the bias core of 2d57e24 the same sample converged.
  Disabling xq1's self-heating did not help; with the starting guesses of benches/biasop.spice at
  the running values of the new core (vbg_tap, ep, ep8, comp, drv_e and gcore added, mir 1.27 V)
  it still stopped, and it converged once the guess of fol_b was dropped. Fix: those guesses with
  fol_b left to the solver; op-only runs of deterr.sp and caldac.sp found the operating point of
  all 48 and 40 CI samples (signoff sim on a copy of the tree).
- untrim stopped on every sample with "unknown subckt detcouple": its bench in signoff/selquad.toml
  did not list the detector's cells that calclock.sp now holds. Fix: the cells listed.
- CPU. `signoff sim BENCH --corner tt -j 1` on 66e2f55 (CPU of the whole command): cal 187 s a
  sample (calclock 157, deterr's search 22, caldac 5 to 9), func 915 s for its three inputs (2 GHz
  644, 8 GHz 265, 16 GHz 271), trim 558, wake 514, startup 394, core 221, noise 187, bias_wake
  166, pd 161, deterr 57 a sample, det 65, untrim 68 a sample (with the detector), bias_loop 18.
  The same command on 2d57e24 gave cal 145 s a sample (calclock 82, deterr with its held run 58,
  caldac 5), deterr 61, trim 547, wake 495, startup 397 and pd 166, so the cal bench's calclock is
  the only cost this work added, and cal's deterr lost its held run beside it; this machine takes
  about twice the CPU recorded before: deterr took 28 to 35 s a sample at tt with twelve
  decisions (Quadrature detector, above) and takes 57 to 61 s with ten here. The comparator,
  unstrobed in calclock.sp, is taken out of it: 121 and 134 s against 157 and 156 s of CPU for
  calclock on tt samples 1 and 2, so a cal sample takes 157 s.
- Tried for CPU and not kept: func at 2 and 8 GHz with a step bound of 1/(16 fin) (31 and 7.8 ps
  against 2 ps): six of the eight runs at the four corners stopped on "timestep too small" in a
  sampler load's xqn as it first turned on, and slow_cold at 8 GHz read 619.5 mVppd against 594.7.
- The clean-clone CI run of 92a20c0, with these fixes, ended SIGNOFF OPEN for selquad (det_error
  alone failed, on the pending list) and SIGNOFF PASS for core, in 3747 s of wall time and 28,199 s
  of CPU, above the 30 minutes and 14,000 s allowed (signoff/pending, ci_time). Its run folders'
  first to last file times: cal 8263 s (calclock 6397 s as cal printed it), func 4997, deterr 3334,
  trim 2426, wake 2353, startup 1693, untrim 1320, agree 1216, pd 760, noise 674, bias_wake 617,
  det 288, flow 142, bias_loop 65.

## Bias core after a long power-down, and the divider at an awake power-up

Two cases at the fast corner passed 1.5 V in benches that CI did not hold.

- A long power-down (ff, bcs, 2.625 V, -20 C). A copy of bias_wake's deck with pd high from the
  supplies' rise, released after 4 us at rest, read 2.031 V on err before the release and 1.485 V
  at xq1 after it, and 1.460 V when the power-down was entered awake (bias_wake's rig, on the bias
  core of 1e986ff). Nothing defined err in power-down: Q1's base (vbg, pulled to vcc) and the
  start-up follower MS (gate start, held at vcc by MU9) charge it by leakage alone, so err climbs
  about 55 mV a decade of power-down time and the release peak with it (1.507 V at xq1 after
  400 us in issue 24's run of the whole part). Fix: MPD (0.3/20 um on pd_h) takes 2 to 4 uA off
  err in power-down (3.9 uA at fast_cold in the rig), so err waits a defined level under vbg
  (1.878 V at fast_cold, 2.025 V at fast_hot, the rig after 4 us) whatever the length; the rig's
  release peak is 1.465 V settled and 1.428 V awake. The power-down current rises by that sink:
  pd_current 10.66 to 13.62 uA at the CI corners (8.15 to 10.93 before; CI run of 4667f29). The whole part after 400 us (benches/outside_ci.toml,
  signoff sim on 4667f29): wake_long reads 1.469 V at xq1 at fast_cold and wake_long_awake 1.434 V
  (the input buffer's xqfp, xq1 1.428 V); at fast_hot 1.435 and 1.485 V at the detector's xqs
  devices (xq1 1.279 and 1.256 V). The same wake_long_awake deck on 1e986ff's bias core and
  sequencer read 1.476 V at the detector's xb.xqs0 (xq1 1.302 V).
- An awake power-up (ff, bcs, 2.625 V, 85 C): both supplies up in 2 ns with pd low and the clock
  from 8 ns (benches/powerup.sp, new). With a straight ramp the divider's drives xqdmh and xqdmt
  read 1.532 V on 1e986ff (1.314 V along the raised cosine). en_div closed the divider's footer
  about 0.5 ns after en, while vgp (1.82 V against 0.73 V) and the trim DAC's rail were still
  coming down, so the references sagged to 1.12 to 1.18 V, the divider's return node to 0.32 V and
  the drives' emitters to 0.36 to 0.42 V under hold-pair emitters at 1.78 V; the clock's first
  edges added the rest. Small changes of the power-up moved the result either way: MFD at 2 um
  alone read 1.314 V on the straight ramp, MPD with MFD at 8 um 1.587 V, and MPD with MFD at 2 um
  and a weak MU4 1.582 V straight and 1.537 V along the cosine. Tried and not kept (copies of the
  powerup deck with the new bias core, straight and cosine): a follower from the DAC's rail onto
  each reference (1.571 and 1.531 V: the rail settles before the references do); 50 fF on the pd
  level shifter's nodes, which keep pd_h low during the ramp (1.622 and 1.293 V); twice the vgp
  mirror's current (1.549 and 1.510 V). Fix: en_div rises 3 to 4 ns after en (RDL 20 kohm and CDL
  to vcc before the MD3 inverter; it still falls at once through ok_h). With CDL at 200 fF the
  references started too high and the output followers' xqna read 1.509 V after a 400 us
  power-down at fast_cold; at 80 fF the straight ramp read 1.367 V at xqdmh again; at 120 fF
  the powerup bench reads 1.314 V on both ramps.
- MFD and MPD both pull down on pd_h, which rises partway during a 2 ns ramp before vddl is up
  (0.71 V with vcc at 1.31 V, bias_wake's rig at fast_hot), and the runs above moved with either.
  MFD is back at 2 um, and the entry fix of Bias core at the fast cold corner is now MU4 at
  0.3/2 um, so mir rises only after the footer has let go: entry while dividing at fast_cold reads
  1.420 V (the input buffer's xqfp) in the wake bench and 1.343 V at xq2a in bias_wake's rig
  (1.544 V with MFD at 2 um and MU4 as before).
- The clean-clone CI run of 4667f29 ended SIGNOFF OPEN for selquad (det_error alone failed, on the
  pending list) and SIGNOFF PASS for core, in 3320 s and 24,731 s of CPU. det_error read 0.72,
  0.67, 0.92 and 0.88 deg (0.56 to 0.74 on 92a20c0), the cal bench's trim_budget 2.23 deg at
  slow_hot (2.06) and qerr_trimmed_stretch missed at tt and slow_cold as well. The new instances
  (MPD, RDL, CDL) move the kit's mismatch draw of every device after them: with MPD's drain and RDL
  off their nets, the same instances, deterr's twelve tt samples read 4667f29's offsets to four
  digits (signoff sim on a copy of the tree), so the detector's figures are another draw of the
  same circuit. cal was not run on such a copy.
