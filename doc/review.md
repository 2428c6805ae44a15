# Review findings and where each is shown

The plan was reviewed once before any circuit existed (findings DR1 to DR12). This table names the
test or run that shows each finding closed, or why it is still open. Figures come from the CI run of
`signoff run signoff/selquad.toml` unless a row says otherwise; see the README for the values.

| finding | status | shown by |
|---|---|---|
| DR1, hold sags with an unswitched emitter drive | closed | Each latch's two drive devices share one emitter resistor, so they switch as a pair and the reference sets the current. The func bench prints `hold_droop_pct` at 16 GHz (master latch swing lost over the hold half-cycle). |
| DR2, PTAT bias makes swing follow temperature | closed at the cell | The bias core sums dVBE/R and VBE/R in rppd. The func bench's swing row runs at slow_cold and fast_hot. |
| DR3, trim reach and rounding | open in part | The DR9 measurement calls for Iu = 3 uA; the DAC as built has Iu = 4 uA, so the step is coarser than the budget (listed in signoff/pending). The trim bench prints `down_deg`, `up_deg` and `lsb_deg` (mean degrees per code) at every corner. The half cell (Iu/2) moves from master to slave during compares (see the second review, R2.1). Rounding in the search is the SAR logic's, not built yet. |
| DR4, power-down current with cal_clk running | open in part | The pd bench runs cal_clk at 100 MHz with the comparator's strobe gated by cal_en. The SAR logic and its clock gate are not built, so the logic's current is not counted yet. |
| DR5, detector loading changes after calibration | closed | The detector is biased whenever the analog part is on (its footer follows en), and func, trim and untrim run with it on. |
| DR6, ordered release and VCE at wake | open | The bias releases en, then en_div once ana_ok is up. The divider's references sit on its switched ground and are lifted to VCC in power-down. The wake bench prints the largest VCE over entry, an 18 ns hold, release and waking (row vce_max_wake), which reads 2.2 to 2.45 V on the detector's shift bias device at release and is listed in signoff/pending. |
| DR7, PMOS shift cannot take the detector output | closed | detfilt takes the sum down through sg13_hv source followers, then a PMOS pair with rppd loads to ground; det_gain is read at the comparator input. |
| DR8, held code and sleep | open | SAR logic not built (signoff/pending). |
| DR9, trim authority of the current skew | closed | Measured before the DAC was sized, three attempts, in doc/failures.md. The kept divider moves 0.21 to 0.25 deg per uA of reference skew. |
| DR10, search before VCC is up | open in part | ana_ok comes from the bias and is pulled low on the VDDL side without VCC (startup bench). The logic that waits for it is not built. |
| DR11, cubic term in the model | open | The model is not built (signoff/pending). |
| DR12, cost of the detector benches | closed | det averages the detector output over whole 8 GHz periods from a set filter state; deterr finds the comparator offset with a DC-input strobe search. .ci/run prints its time. |
