# Crossings of the specification's ranges

The four corners of `signoff/selquad.toml` (tt, slow_cold, slow_hot, fast_hot) move process,
supply and temperature together. The crossings below pair them the other way round, and move the
passive devices against the active ones. They are defined in `benches/outside_ci.toml` and were run
outside CI with `signoff sim benches/outside_ci.toml BENCH --corner CORNER` (func with
`--at fin=16e9`), first at commit 7c82d16 and again at 39ef380.

| corner | MOS | res, cap | HBT | VCC | VDDL | temp |
|---|---|---|---|---|---|---|
| cold_top | ss | wcs | wcs | 2.625 V | 1.32 V | -20 C |
| hot_low | ff | bcs | bcs | 2.375 V | 1.08 V | 85 C |
| passive_wcs | ff | wcs | bcs | 2.5 V | 1.2 V | 27 C |
| passive_bcs | ss | bcs | wcs | 2.5 V | 1.2 V | 27 C |

Each block's shortest bench: bias_loop (bias loops), startup (bias start-up and sequencer), pd (the
whole part in power-down), det (detector and comparator), func at 16 GHz (input buffer, divider,
output buffers, trim DAC at codes 0, 16 and 31).

They were run a second time at commit 39ef380 (the design of that CI run: the input buffer's vgp
mirror, the 0.5 pF drive coupling, the faster detector filter), with the same commands. Both runs
are in the table; every row is met in both.

| bench | figure | cold_top | hot_low | passive_wcs | passive_bcs | limit |
|---|---|---|---|---|---|---|
| bias_loop | phase margin (deg), 39ef380 | 78.2 | 68.3 | 79.2 | 68.3 | >= 45 |
| bias_loop | phase margin (deg), 7c82d16 | 78.2 | 68.3 | 79.2 | 68.3 (1) | >= 45 |
| startup | reference current ratio, 39ef380 | 1.000 | 1.000 | 1.000 | 1.000 | 0.9 to 1.1 |
| startup | reference current ratio, 7c82d16 | 1.000 | 1.000 | 1.000 | 1.000 | 0.9 to 1.1 |
| startup | unit current (uA), start-up time (ns), 39ef380 | 92.6, 8.73 | 110.2, 7.52 | 90.7, 9.11 | 112.8, 7.42 | |
| startup | unit current (uA), start-up time (ns), 7c82d16 | 92.6, 8.83 | 110.2, 7.49 | 90.7, 9.20 | 112.8, 7.45 | |
| pd | both supplies in power-down (uA), 39ef380 | 1.54 | 0.86 | 0.96 | 0.91 | <= 20 |
| pd | both supplies in power-down (uA), 7c82d16 | 12.8 | 15.0 | 14.8 | 12.3 | <= 20 |
| det | detector gain at the comparator (mV/deg), 39ef380 | 22.1 | 15.4 | 20.5 | 16.4 | >= 10 |
| det | detector gain at the comparator (mV/deg), 7c82d16 | 17.9 | 12.2 | 16.7 | 13.1 | >= 10 |
| func | good periods of 20, 39ef380 and 7c82d16 | 20 | 20 | 20 | 20 | 20 |
| func | least swing, codes 0, 16, 31 (mVppd), 39ef380 | 640.6 | 637.8 | 705.3 | 553.5 | >= 400 |
| func | least swing, codes 0, 16, 31 (mVppd), 7c82d16 | 628.7 | 636.9 | 702.3 | 557.2 | >= 400 |
| func | power, both supplies (mW), 39ef380 | 85.8 | 85.5 | 81.7 | 90.1 | (tt only) <= 100 |
| func | power, both supplies (mW), 7c82d16 | 84.6 | 84.4 | 80.6 | 89.0 | (tt only) <= 100 |
| func | largest HBT VCE while dividing (V), 39ef380 | 1.477 (2) | 1.291 | 1.421 | 1.366 | <= 1.5 |
| func | largest HBT VCE while dividing (V), 7c82d16 | 1.490 (2) | 1.289 | 1.431 | 1.358 | <= 1.5 |
| func | master hold droop at code 16 (%), 39ef380 | -4.40 | 5.50 | 1.18 | 2.14 | |
| func | master hold droop at code 16 (%), 7c82d16 | -6.85 | 2.21 | -1.93 | 0.60 | |

(1) The bench's operating point did not converge at passive_bcs ("timestep too small" after a NaN in
the HBTs' self-heating). The block was not at fault: with 10 Gohm shunts on every node
(`.option rshunt=1e10`, commit c033100) it converges at all eight corners, and the margins at the
other seven moved by less than 0.001 deg. The figure is from that commit. The case stays outside CI:
a corner added to `signoff/selquad.toml` would run every row that names no corners there. The run of
39ef380 holds the shunts and converged at all four crossings.

(2) Input buffer first-stage device xq1 at code 0 (1.477 V at 39ef380, 23 mV under the limit): the
top supply at -20 C is the tightest case of the input buffer's VCE.

Not run at the crossings: the whole-circuit wake, trim and untrim benches, deterr (mismatch), noise
and the core bench, so the crossings give no figure of wake time, VCE in power-down, trim reach,
mismatch or noise.
