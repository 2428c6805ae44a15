# Crossings of the specification's ranges

The four corners of `signoff/selquad.toml` (tt, slow_cold, slow_hot, fast_hot) move process,
supply and temperature together. The crossings below pair them the other way round, and move the
passive devices against the active ones. They are defined in `benches/outside_ci.toml` and were run
once, outside CI, with `signoff sim benches/outside_ci.toml BENCH --corner CORNER` (func with
`--at fin=16e9`), at commit 7c82d16 except where a row names another commit.

| corner | MOS | res, cap | HBT | VCC | VDDL | temp |
|---|---|---|---|---|---|---|
| cold_top | ss | wcs | wcs | 2.625 V | 1.32 V | -20 C |
| hot_low | ff | bcs | bcs | 2.375 V | 1.08 V | 85 C |
| passive_wcs | ff | wcs | bcs | 2.5 V | 1.2 V | 27 C |
| passive_bcs | ss | bcs | wcs | 2.5 V | 1.2 V | 27 C |

Each block's shortest bench: bias_loop (bias loops), startup (bias start-up and sequencer), pd (the
whole part in power-down), det (detector and comparator), func at 16 GHz (input buffer, divider,
output buffers, trim DAC at codes 0, 16 and 31).

| bench | figure | cold_top | hot_low | passive_wcs | passive_bcs | limit |
|---|---|---|---|---|---|---|
| bias_loop | phase margin (deg) | 78.2 | 68.3 | 79.2 | 68.3 (1) | >= 45 |
| startup | reference current ratio | 1.000 | 1.000 | 1.000 | 1.000 | 0.9 to 1.1 |
| startup | unit current (uA), start-up time (ns) | 92.6, 8.83 | 110.2, 7.49 | 90.7, 9.20 | 112.8, 7.45 | |
| pd | both supplies in power-down (uA) | 12.8 | 15.0 | 14.8 | 12.3 | <= 20 |
| det | detector gain at the comparator (mV/deg) | 17.9 | 12.2 | 16.7 | 13.1 | >= 10 |
| func | good periods of 20 | 20 | 20 | 20 | 20 | 20 |
| func | least swing, codes 0, 16, 31 (mVppd) | 628.7 | 636.9 | 702.3 | 557.2 | >= 400 |
| func | power, both supplies (mW) | 84.6 | 84.4 | 80.6 | 89.0 | (tt only) <= 100 |
| func | largest HBT VCE while dividing (V) | 1.490 (2) | 1.289 | 1.431 | 1.358 | <= 1.5 |
| func | master hold droop at code 16 (%) | -6.85 | 2.21 | -1.93 | 0.60 | |

(1) The bench's operating point did not converge at passive_bcs ("timestep too small" after a NaN in
the HBTs' self-heating). The block was not at fault: with 10 Gohm shunts on every node
(`.option rshunt=1e10`, commit c033100) it converges at all eight corners, and the margins at the
other seven moved by less than 0.001 deg. The figure is from that commit. The case stays outside CI:
a corner added to `signoff/selquad.toml` would run every row that names no corners there.

(2) Input buffer first-stage device xq1 at code 0, 10 mV under the limit: the top supply at -20 C
is the tightest case of the input buffer's VCE.

Not run at the crossings: the whole-circuit wake, trim and untrim benches, deterr (mismatch), noise
and the core bench, so the crossings give no figure of wake time, VCE in power-down, trim reach,
mismatch or noise.
