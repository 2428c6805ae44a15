Design review
=============

The plan was reviewed four times by reading it against the specification: once before any circuit
existed (DR1 to DR12), once on the first cells (R2.1 to R2.4), once on the first landing of the
whole circuit (R3.1 to R3.10) and once on its third landing (R4.1 to R4.7); F1 to F3 were found
later in the part's own runs. Each finding was worked through on the circuit or the logic as built.
The table gives the failing case, its severity, the fix or the reason for none, and the test or run
that covers it. Unless a row names another run, "CI" means `signoff run signoff/selquad.toml` in
`.ci/run`, on the schematic netlists with estimated wire loads, and its figures are in the README.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - case
     - failing case
     - severity
     - fix
     - shown by
   * - DR1
     - A common-emitter drive with 0.4 V of degeneration and 150 mV of clock keeps both drive devices
       on all cycle, so the hold sags to a third of the swing.
     - high
     - A larger limited clock from the input buffer and small degeneration of each drive device, so
       each conducts about half a cycle (see R3.7 for the drive as built).
     - func at 16 GHz prints ``hold_droop_pct`` (master latch, code 16, every corner). The core bench
       (commit 7c82d16) reads 0.9 to 5 % at codes 15 to 17 but 24 to 28 % at codes 0 and 31 at tt
       and fast_hot, so the sag returns at the ends of the trim range; run again at 39ef380 it reads
       -0.8 to 5.0 % at codes 15 to 17 and 23.9 to 27.6 % at codes 0 and 31; listed in
       signoff/pending (hold_droop_end_codes).
   * - DR2
     - A PTAT bias over rppd loads makes the swing follow temperature by 1.41 times from -20 to 85 C.
     - high
     - The bias sums dVBE/R and VBE/R in rppd, so the unit current times rppd is flat.
     - swing at slow_cold and slow_hot in CI; the bias unit current moves 0.4 % from -20 to 85 C
       (bias_wake, slow_cold against slow_hot).
   * - DR3
     - 15 steps of 0.55 deg miss the 8 deg reach at the corners, and a comparator-only SAR truncates.
     - high
     - One-Iu half cell during compares (the search rounds), Iu a fixed ratio of the latch
       current, reach checked at every corner.
     - trim_down and trim_up in CI. The rounding is shown by the logic bench around the model (see
       R2.1), and by cal (qerr_trimmed) with the model's parameters from block simulations.
   * - DR4
     - With cal_clk running in power-down, about 20 flops and an ungated strobe draw 60 uA or more.
     - high
     - Clock gate in sleep except a two-flop synchroniser, strobe only while cal_en.
     - The logic gates its clock with sg13g2_lgcp_1 once asleep, and its cal_en covers exactly one
       strobing edge a compare: in the logic bench no gated edge comes in 50 cycles asleep, one
       comes for a cal_req while asleep, a search strobes five times and no strobe falls outside a
       search (``signoff sim signoff/selquad.toml logic --corner tt``, commit ee4dd66). pd in CI
       holds the logic as the kit's cell transistors (synthesised by the stock flow, 197 cells) with
       cal_clk running, asleep from reset with its clock gated: both supplies draw 10.66, 10.32,
       11.28 and 13.62 uA at tt, slow_cold, slow_hot and fast_hot against 20 (CI run of 4667f29). The
       synthesis netlist, without the flow's clock tree, woke the part and did not enter sleep again
       at slow_cold (signoff/pending, logic_netlist_slow_cold).
   * - DR5
     - Turning the detector off after calibration moves the latch loading by 0.2 deg.
     - medium
     - The detector stays biased whenever the analog part is on.
     - func, trim and untrim run with the detector on; power counts it.
   * - DR6
     - At release the footer closes before the bias and the coupling nodes settle, so drive devices
       see 2.3 V.
     - high
     - Ordered release by the sequencer: bias, then en, then en_div; the reverse on entry.
     - wake in CI, row vce_max_wake at every corner; bias_wake prints the order of the edges.
   * - DR7
     - A PMOS-input shift cannot take the detector output near VCC.
     - high
     - Followers first, then an sg13_hv PMOS pair with rppd loads to ground.
     - det_gain in CI at every corner.
   * - DR8
     - Sleep in mid-search keeps a trial code, and cal_req while asleep searches a dead detector.
     - high
     - A held-code register written only at a completed search.
     - The logic bench (commit ee4dd66) puts sleep at each of the 59 cycles after a request: an
       aborted search leaves the held code on the pins and valid, and runs again after the wake,
       while a finished one wakes without a search. Sleep in the first search after reset leaves
       code 16, not valid. A cal_req while asleep is recorded and searched after the wake, and a
       reset at four points of a search gives code 16 and a new search. All met.
   * - DR9
     - Skewing master against slave current may move the quadrature far less than 8 deg.
     - high
     - Measure degrees per uA on the working divider before sizing the DAC; each latch's drive
       thresholds follow the references so that the skew moves the switching instant.
     - doc/failures.md (three recorded attempts on the first divider); trim in CI. The emitter-driven
       divider moves 0.0899 deg per uA of I_m - I_s at tt and 0.078 at fast_hot, 0.64 and 0.62 deg a
       code, reaching -10.2/+9.6 and -9.9/+9.2 deg (core bench, benches/outside_ci.toml, commit
       7c82d16); run again at 39ef380 (0.5 pF drive coupling, vgp input buffer) it reads 0.0899 and
       0.0762 deg per uA, reaching -10.25/+9.65 and -9.62/+9.05 deg.
   * - DR10
     - VDDL and reset up before VCC: the search runs on a dead detector.
     - high
     - ana_ok from the sequencer, pulled low on the VDDL side without VCC; no search before it.
     - startup in CI (VCC ramped after VDDL). In the logic bench (commit ee4dd66) no search and no
       ready come while ana_ok is low after a reset or a wake, the first strobe comes 122.5 ns after
       ana_ok rises, and a drop of ana_ok while idle or in mid-search clears the valid code and is
       followed by a new search. All met.
   * - DR11
     - A quadratic fit of phase against skew leaves a 1.3 deg cubic bend.
     - medium
     - Cubic fit from five skews in the model.
     - The cal and agree benches fit phi_u, k1, k2 and k3 on five skews of the clock path (-120 to
       +120 uA) in every run, and a run whose cubic leaves more than 0.1 deg at a skew fails. agree
       at tt: max_err 0.047 deg over eight codes from 0 to 31 (CI run of 92a20c0); the model against
       the transistors at every corner is doc/qerr_code.png (``make agree_corners``).
   * - DR12
     - Settled detector searches as CI benches cost 25 to 60 min.
     - medium
     - From the detector rig's operating point, each Gilbert cell's output current is averaged over
       whole 8 GHz periods at two held phases (no wait on the filter), and the comparator's trip is
       found by a static strobed search of a push on the summing node, with the cells' static
       currents taken up by the bench. det reads its gain from the same deck. The settled search of
       the phase is kept outside CI (``make detsearch``) and agrees within 0.026 deg on four seeds at
       tt (doc/failures.md).
     - det and deterr in CI, 57 to 61 s of CPU a sample at tt on the machine of the CI run of
       92a20c0 (``signoff sim ... deterr --corner tt --samples 2``); ``.ci/run`` prints its wall
       time and CPU.

Review of the first cells
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - case
     - failing case
     - severity
     - fix
     - shown by
   * - R2.1
     - With the half cell adding one Iu to the master during compares, a target exactly at a code
       is cleared and the search ends one LSB low.
     - high
     - The half cell carries Iu/2 and moves from master to slave while ``half`` is 1, so trial c is
       compared at the midpoint between codes c - 1 and c.
     - The logic bench runs 66 searches on the model's trim DAC, which moves Iu/2 from master to
       slave while ``half`` is 1, with the comparator's zero placed 0.3 and 0.7 of a code from -0.7
       to 31.7 (zero crossings of both signs, and beyond both ends). Every search ends at the code
       nearest the zero, in 54 cycles from cal_req (commit ee4dd66).
   * - R2.2
     - In power-down the drive bases fell to 0 V while the collectors rose towards VCC (2.6 V).
     - high
     - pMOS switches lift both references to VCC while ``en_div`` is low, so the divider floats.
     - wake in CI (vce_max_wake), entered from running.
   * - R2.3
     - Swing, order and VCE were checked at code 16 only.
     - medium
     - func runs codes 0, 16 and 31 at 16 GHz and reports the worst of the three.
     - func in CI, rows divide, swing and vce_max.
   * - R2.4
     - After a wake with a valid code the logic sets ``ready`` 20 ns before the phases are valid.
     - high
     - ``ready`` waits for ``ana_ok``, 20 ns after pd falls and the detector's settling (R3.9).
     - The logic counts two cycles from pd falling and takes ana_ok through a two-flop
       synchroniser. In the logic bench (commit ee4dd66) ready rises 30 ns after pd falls and 25 ns
       after ana_ok, with the model's ana_ok 5 ns and its detector settled 14 ns after the release.
       With VCC absent at the wake ready stays low for 1 us, and rises 22.5 ns after ana_ok once
       VCC comes.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - case
     - failing case
     - severity
     - fix
     - shown by
   * - R3.1
     - Wake 24.1 ns at tt and 27.7 ns at slow_cold: the input buffer's bypass and divider-tap
       capacitors returned to its switched footer, whose edge kicked inn and vb1 by over a volt.
     - high
     - Both capacitors go to the unswitched ground. The sequencing moved out of the bias into its own
       leaf cell, which raises en within 5 ns of pd falling at every corner and en_div 3 to 4 ns
       after en.
     - wake in CI prints t_en_ns, t_en_div_ns, t_ana_ok_ns and t_valid_ns at every corner (valid
       phases 5.45 to 7.46 ns after release, CI run of 97dcbc8); bias_wake prints the sequencer's
       edges.
   * - R3.2
     - VCE over 1.5 V at the en edge: detfilt's tail device 2.2 to 2.45 V, the input buffer's sinks
       1.83 V, the bias replica 1.54 V.
     - high
     - The input buffer's tails are resistors, the bias replica's collector sits one diode drop
       down, and detfilt's tail is a resistor from VCC with no HBT (commit 8c7f92e). The input
       buffer's devices are then the worst: xqfp 1.54 V during entry and xqu 1.64 V at the release
       at tt (wake, commit 7c82d16). A 3 us hold at fast_hot (hold bench, outside CI) lifted xqu to
       2.03 V at the release, since its collector drifts up on the pMOS mirror diode while its
       emitter is pulled down by the footer (doc/failures.md). The second stage's tail mirror is now
       fed by a pMOS on vgp, with no HBT in the reference path, and the footer nodes are lifted to
       VCC in power-down (merge 2d8c9fc): 1.305 to 1.425 V at the four corners (wake, branch
       helper-inbuf), the worst now the bias core's xq1 just after release.
       The 3 us hold at fast_hot run again at 39ef380 reads 1.399 V at the release (the divider's
       xqdmt) and 1.269 V during entry and hold.
     - wake in CI (vce_max_wake) at every corner (1.327 to 1.432 V, CI run of 4667f29); at
       fast_cold, wake and wake_settled in benches/outside_ci.toml (1.431 and 1.483 V, F2); the hold
       bench in benches/outside_ci.toml, outside CI.
   * - R3.3
     - det_error -0.56 to -0.82 deg at three sigma: the kit draws one area factor a device whatever
       its Nx, and the Gilbert pairs and followers were single devices.
     - high
     - Every matched HBT of the detector and the output followers is four or more unit instances,
       and det and deterr are biased by the bias cell (commit 8c7f92e). deterr runs one transient
       whose search moves the q phase against the comparator's decisions (merge 7fed06f). At tt it
       reads 0.82 deg at three sigma (12 samples, mean +0.157, sigma 0.222 deg, branch helper-det).
       In the CI run of 39ef380 the mean's magnitude plus 3 sigma is 1.06, 1.36, 1.19 and 0.83 deg at tt, slow_cold,
       slow_hot and fast_hot. Held-phase runs with one device type's mismatch at a time (four
       samples at tt, branch helper-c-2) put nearly all of it in the Gilbert cells' HBTs, about half
       as output phase moved through the divider's 82 ohm latch outputs, which the detector does
       not see; eight unit instances a device did not help. Still missed.
     - deterr in CI, 12 samples at every corner; listed in signoff/pending.
   * - R3.4
     - The power-up stopped at 2.1 ns ("timestep too small" in the bias) at several inputs and
       corners, so swing went unmeasured.
     - high
     - The supplies rise along a raised cosine, the sequencer holds the bias's ok latch reset
       through start-up, and every whole-circuit bench bounds its step (2 ps below 16 GHz), since
       with 4 or 8 ps a sampler load's HBT stalled as it first turned on at fast_hot.
     - func at 2, 8 and 16 GHz at every corner in CI: every run finished (CI run of 97dcbc8).
   * - R3.5
     - Trim step 1.05 to 1.18 deg: half a step plus det_error plus the DNL allowance is 1.76 deg.
     - high
     - Iu = 3.5 uA from the emitter-driven divider's degrees per uA; the DAC's bits hand their
       current over without a carry glitch and the drive coupling is 0.5 pF (merge 0597c53). A code
       moves 0.624, 0.697, 0.762 and 0.573 deg at tt, slow_cold, slow_hot and fast_hot, and the
       largest step between adjacent codes is 0.616, 0.681, 0.745 and 0.570 deg, with a reach of
       8.62 to 12.22 deg each way (trim, CI run of 39ef380).
     - trim in CI prints lsb_deg and largest_step_deg at every corner; the error budget below. With
       the input buffer and divider extracted a code moves 0.789, 0.866, 0.990 and 0.742 deg (CI run
       of 16fc463), above 0.8 at slow_cold and slow_hot (signoff/pending, trim_step_extracted).
   * - R3.6
     - Phase figures were read 24.5 to 27 ns after power-up, before the circuit had settled.
     - high
     - Each phase figure is read on the last of two 8-period windows, and a run whose two windows
       differ by more than 0.05 deg fails. The trim and untrim runs that failed the check were
       gear's step rejections at the 3.9 ps bound, which moved the phase by 0.03 to 0.06 deg from
       window to window; both now take trapezoidal steps of 2 ps, which read one untrim sample
       within 0.005 deg of a 1 ps gear run (doc/failures.md).
     - func, trim and untrim in CI, all settled at every corner (CI run of 39ef380);
       tests/test_phases.py tests the check. cal holds each of its five skew windows and agree each
       of its eight codes to the same check.
   * - R3.7
     - The divider was not voltage driven: each latch's two drive devices shared one emitter
       resistor, a clock pair on a resistor tail.
     - high
     - Each drive device has its own 33 ohm degeneration to a return node held by 9.6 pF, so its
       current follows its own base voltage (reference plus the limited clock).
     - func and trim in CI; the noise bench compares it with a tail-source latch. The core bench
       (commit 7c82d16) reads each latch's drive sum swinging by 30 to 33 % of its mean over the
       cycle at codes 15 to 17 (tt and fast_hot), against 6 % with the shared resistor
       (doc/failures.md).
   * - R3.8
     - bias_loop and startup loaded vbn with 320 unit sinks against the part's 61.
     - medium
     - Both benches instantiate the part's own cells on vbn.
     - bias_loop and startup in CI.
   * - R3.9
     - After a wake the comparator inputs settled only 37 to 47 ns after release.
     - high
     - The detector's filter is faster (merge d4beab4): 2 pF loads with about 270 ohm filter
       resistors keep the 16 GHz ripple at the comparator (0.092 mV at tt), the followers are W/L
       100 at the same 1600 um2 on 1.8 kohm sinks, and the pMOS pair is 896 um2, so no node waits
       on the 6 pF of gate that the 1 kohm filter charged. The comparator inputs settle 13, 15, 17
       and 11 ns after pd falls at tt, slow_cold, slow_hot and fast_hot (wake, CI run of 39ef380),
       under the 20 ns the logic waits. The filter draws 1.4 mA against the plan's 1.0 mA; power
       is 85.74 mW at tt in the same run (limit 100 mW).
     - wake in CI prints t_det_ns at every corner. After a wake the logic raises ready 30 ns after
       pd falls, and a search strobes 90 ns after its first trial code (logic bench, commit
       ee4dd66).
   * - R3.10
     - No bench gave the noise estimate of use case 4.
     - medium
     - The noise bench runs .noise from the operating point of the input buffer, divider and loads
       biased by the bias cell, and divides by the crossing slope from a transient.
     - noise in CI prints floor_dbc_hz and jitter_fs, and the same for a tail-source latch.

Review of the third landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - case
     - failing case
     - severity
     - fix
     - shown by
   * - R4.1
     - det_error missed at every corner (0.83 to 1.36 deg), and its recorded cause aimed at a term that
       cancels; each cell sat one port on the latch and one on the followers.
     - high
     - Split per sample on the new bench (tt, 12 samples, 1.017 deg): the followers' own shift, which
       the top quads did not see, 0.268 deg sigma; the cells' port skew 0.229; gain mismatch times
       each cell's 18.7 deg distance from its zero only 0.069; comparator, filter and loads 0.102.
       Both ports of each cell now read the followers, the top quads through coupling caps (new leaf
       detcouple), and the switching units run near peak fT at 2 mA a cell with 200 ohm summing
       loads, so each cell sits 3.4 deg from its zero. Power at tt is 90.57 mW, under 95. Still missed: the mean's
       magnitude plus 3 sigma is 0.54, 0.52, 0.68 and 0.68 deg (CI run of 9cf387f); listed in signoff/pending with the attempts in doc/failures.md (Detector taps).
     - deterr in CI, 12 samples at every corner.
   * - R4.2
     - The detector benches drove the detector from tanh sources behind 82 ohm, not the divider's
       68 ohm loads and its collector capacitance.
     - medium
     - The rig's latch outputs take the divider's own 68 ohm rppd loads and 24 fF for the latch's
       collectors and bases (18 to 29 fF over its two states, from an AC run of those devices at the
       latch's levels). Both ports of each cell now read the followers, so the latch outputs carry only
       the output buffers, as in the part. untrim prints the detector's summing-node reading inside
       the whole circuit: over its 20 samples at tt the node reads zero at a mean output phase within
       0.011 deg of the bench's, but with a sigma of 0.43 deg against the bench's 0.13 deg, not traced
       yet.
     - det and deterr in CI; the cross-check against untrim's 20 runs in doc/failures.md (det_drive in signoff/pending).
   * - R4.3
     - deterr took about 356 s of CPU a sample, and DR12's row said a method was built that was not.
     - high
     - Held phases and a strobed search from the rig's operating point (DR12), 28 to 35 s a sample at
       tt; it prints each cell's gain, zero and static current and the comparator's offset. Against
       the settled search on the same four seeds at tt it reads within 0.026 deg.
     - deterr in CI; ``make detsearch``; the table in doc/failures.md.
   * - R4.4
     - The noise estimate puts the emitter drive 1.6 dB worse than the tail-source latch at tt and
       8.4 dB worse at slow_hot; the technique's benefit is not shown.
     - medium
     - None yet; the CI run of 9cf387f reads 1.3 dB worse at tt and 6.9 dB at slow_hot. The
       comparison stays stated in the README, and the estimate in the switching state
       (time-domain noise from seeded sources sized from .noise) waits until the specification's
       parts are built. Open.
     - noise in CI at every corner (stretch rows); signoff/pending (noise_slow_hot).
   * - R4.5
     - The bias core's xq1 reached 1.53 V at tt and 1.62 V at slow_cold while the supplies ramp.
     - high
     - The ramp carried the error node up through the compensation cap, and the kick that drains it
       did not fire at power-up. The cap is split between vcc and ground and the kick's delay cap tied
       to vcc. The input buffer's xq1 and xq2 reach 1.81 to 2.41 V in the same ramp; pMOS switches
       holding its inn and divider tap until en fixed that but slowed the detector's settling after a
       wake to 24 ns, and were taken out (signoff/pending, inbuf_powerup_vce).
     - bias_wake in CI, row vce_max_powerup at every corner: 1.236 to 1.333 V (CI run of 4667f29).
   * - R4.6
     - CI took 57.6 min on 8 cores and 27,169 s of CPU.
     - high
     - The detector benches above; untrim and trim from the whole circuit's operating point (75 s a
       sample against 96 s; trim 48 ns of simulated time against 104 ns); startup and bias_wake with KLU. The whole-circuit benches' other starts were
       tried and are recorded (doc/failures.md, Whole-circuit benches' start).
     - ``.ci/run`` prints its wall time and CPU: 1291 s (21.5 minutes) and 8269 s in the clean-clone
       CI run of d46c5e8, within the 24 minutes and 11,000 s aimed at, with trim from the operating
       point (codes 16, 0 and 31; the carries in ``make trimsteps``); 1602 s and 11,425 s on 9cf387f.
       With the extracted core, the cal and agree benches and the logic in pd: 1618 s (27.0 minutes)
       and 12,161 s on 16fc463 (1508 s and 11,308 s on c38c9f4), against 30 minutes and 14,000 s,
       with untrim on the clock path and
       KLU from the operating point (doc/failures.md, CI with the extracted core). With the
       detector read in the clock path and the bias core's clamp, the CI run of 92a20c0 took
       3747 s and 28,199 s of CPU, that of 4667f29 3320 s and 24,731 s, above the budget
       (signoff/pending, ci_time).
   * - R4.7
     - func read no figure between 10 and 13.3 GHz, its record too short for 20 output periods.
     - medium
     - Each window's record starts 22 output periods before the first window ends, at any input.
     - func at 12 GHz at tt outside CI: 20 good periods, least swing 667.5 mVppd (branch
       helper-b-3, doc/failures.md).

Findings after the third landing
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - case
     - failing case
     - severity
     - fix
     - shown by
   * - F1
     - The detector's trip spread 0.46 to 0.77 deg sigma in the part; its tail capacitance made
       it follow the outputs' shape.
     - high
     - Five 390 uA sinks a cell; cal reads both cells in the clock path.
     - cal, det_trip_circuit.
   * - F2
     - Bias core at fast_cold: xq2 1.543 V on entry, xq1 1.553 V on release.
     - high
     - QC1 clamps err from an r3 tap; a weak MU4 lifts mir late.
     - wake at fast_cold: 1.420, 1.433 V (F4's tree).
   * - F3
     - The datasheet gave the wake times without the power-down's length.
     - low
     - Its wake row and section 4 name 12 ns entered while dividing.
     - doc/datasheet.md, sections 4 and 6.
   * - F4
     - Fast corner: xq1 1.507 V after 400 us off; divider drives 1.53 V at awake power-up.
     - low
     - MPD holds err in power-down; en_div lags en 3 to 4 ns.
     - wake_long 1.469 V, powerup 1.314 V (outside CI).

Error budget after trim
-----------------------

The residual after the search is at most half a code's step plus the error of the detector and
comparator at the point where they trip inside the part, against the specification's 1.5 deg. The
cal bench reads both for each corner and mismatch sample: half_step_deg, half the mean step of a
code from the model, and trip_circuit_deg, the output quadrature error at which the model's
comparator trips with each Gilbert cell's line read in the clock path as the part's own divider
drives it (doc/failures.md, Detector in the part). The figures are from the clean-clone CI run of
4667f29, ten samples a corner: half the step of the sample with the largest, and the trip's
|mean| + 3 sigma over the samples.

.. list-table::
   :header-rows: 1

   * - corner
     - half a step, largest sample
     - trip in the part, |mean| + 3 sigma
     - residual (trim_budget)
     - qerr_trimmed, largest sample
     - against 1.5 deg
   * - tt
     - 0.421
     - 0.857
     - 1.28
     - 0.863
     - met
   * - slow_cold
     - 0.460
     - 0.917
     - 1.38
     - 0.879
     - met
   * - slow_hot
     - 0.537
     - 1.695
     - 2.23
     - 1.462
     - not met
   * - fast_hot
     - 0.398
     - 0.865
     - 1.26
     - 0.451
     - met

The row qerr_trimmed itself is read by the cal bench, which runs the model and the SAR logic with
each sample's parameters and found every sample within 1.5 deg, with 57 cycles in every run. At
slow_hot the trip's sigma is 0.55 deg against 0.24 to 0.25 at the other corners: the outputs carry
240 mV of fundamental there, and the Gilbert pairs' softness lets the trip follow the outputs'
shape (signoff/pending, trim_budget_slow_hot). The detector bench's det_error (0.67 to 0.92 deg,
balanced tanh phases, no divider) leaves out what the divider does to the outputs, so the budget
takes the trip in the part in its place.
