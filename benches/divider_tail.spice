* the divider's latches on a classical clock pair and tail current source, for the noise bench
* only: same loads, latch pairs and latch current as the divider, with the clock pair dc-coupled
* from the input buffer's followers and the tail mirrored from vbn

.subckt divider_tail vcc gnd ck ckb vbn i ib q qb
* master
xrlm1 vcc i gnd rppd w=4u l=0.78u b=0
xrlm2 vcc ib gnd rppd w=4u l=0.78u b=0
xqtm1 ib qb tm gnd npn13G2 Nx=2
xqtm2 i q tm gnd npn13G2 Nx=2
xqhm1 ib i hm gnd npn13G2 Nx=2
xqhm2 i ib hm gnd npn13G2 Nx=2
xqcmt tm ck tailm gnd npn13G2 Nx=3
xqcmh hm ckb tailm gnd npn13G2 Nx=3
xqsm1 tailm vbn sm1 gnd npn13G2 Nx=10
xrsm1 sm1 gnd gnd rppd w=10u l=7.5u b=0
xqsm2 tailm vbn sm2 gnd npn13G2 Nx=10
xrsm2 sm2 gnd gnd rppd w=10u l=7.5u b=0
xqsm3 tailm vbn sm3 gnd npn13G2 Nx=10
xrsm3 sm3 gnd gnd rppd w=10u l=7.5u b=0
xqsm4 tailm vbn sm4 gnd npn13G2 Nx=10
xrsm4 sm4 gnd gnd rppd w=10u l=7.5u b=0

* slave
xrls1 vcc q gnd rppd w=4u l=0.78u b=0
xrls2 vcc qb gnd rppd w=4u l=0.78u b=0
xqts1 qb i ts gnd npn13G2 Nx=2
xqts2 q ib ts gnd npn13G2 Nx=2
xqhs1 qb q hs gnd npn13G2 Nx=2
xqhs2 q qb hs gnd npn13G2 Nx=2
xqcst ts ckb tails gnd npn13G2 Nx=3
xqcsh hs ck tails gnd npn13G2 Nx=3
xqss1 tails vbn ss1 gnd npn13G2 Nx=10
xrss1 ss1 gnd gnd rppd w=10u l=7.5u b=0
xqss2 tails vbn ss2 gnd npn13G2 Nx=10
xrss2 ss2 gnd gnd rppd w=10u l=7.5u b=0
xqss3 tails vbn ss3 gnd npn13G2 Nx=10
xrss3 ss3 gnd gnd rppd w=10u l=7.5u b=0
xqss4 tails vbn ss4 gnd npn13G2 Nx=10
xrss4 ss4 gnd gnd rppd w=10u l=7.5u b=0
.ends
