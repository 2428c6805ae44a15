.subckt divider vcc gnd ck ckb ref_m ref_s en_div i ib q qb
*.pininfo vcc:b gnd:b ck:i ckb:i ref_m:i ref_s:i en_div:i i:o ib:o q:o qb:o
* master (i, ib) tracks while ck is high, slave (q, qb) while ckb is high
* each latch pair sits on a voltage-driven common-emitter device, no tail current source
* track drive bases follow their own reference, hold drive bases the mean of both, so the
* master-slave current skew moves each latch's switching threshold against the clock
XRLM1 vcc i gnd rppd w=4u l=1u b=0 ; 82 ohm, 330 mV at 4 mA
XRLM2 vcc ib gnd rppd w=4u l=1u b=0 ; 82 ohm, 330 mV at 4 mA
XQTM1 ib qb tm gnd npn13G2 Nx=2 ; 2 mA per emitter near peak ft
XQTM2 i q tm gnd npn13G2 Nx=2 ; 2 mA per emitter near peak ft
XQHM1 ib i hm gnd npn13G2 Nx=2 ; same as track pair
XQHM2 i ib hm gnd npn13G2 Nx=2 ; same as track pair
XQDMT tm btm xm gnd npn13G2 Nx=3 ; 1.3 mA per emitter, room for the clock peak
XQDMH hm bhm xm gnd npn13G2 Nx=3 ; matches its track partner
XREM xm gsw gnd rppd w=4u l=2.04u b=0 ; 150 ohm shared, 0.6 V sets the current
XCCMT ck btm cap_cmim w=14u l=14u ; 300 fF, six times the base load
XCCMH ckb bhm cap_cmim w=14u l=14u ; 300 fF, six times the base load
XRBMT ref_m btm gnd rppd w=0.5u l=12.8u b=0 ; 6.7 kohm, 2 ns with the coupling cap
XRBMH ref_c bhm gnd rppd w=0.5u l=12.8u b=0 ; 6.7 kohm, 2 ns with the coupling cap
XRLS1 vcc q gnd rppd w=4u l=1u b=0 ; 82 ohm, 330 mV at 4 mA
XRLS2 vcc qb gnd rppd w=4u l=1u b=0 ; 82 ohm, 330 mV at 4 mA
XQTS1 qb i ts gnd npn13G2 Nx=2 ; 2 mA per emitter near peak ft
XQTS2 q ib ts gnd npn13G2 Nx=2 ; 2 mA per emitter near peak ft
XQHS1 qb q hs gnd npn13G2 Nx=2 ; same as track pair
XQHS2 q qb hs gnd npn13G2 Nx=2 ; same as track pair
XQDST ts bts xs gnd npn13G2 Nx=3 ; 1.3 mA per emitter, room for the clock peak
XQDSH hs bhs xs gnd npn13G2 Nx=3 ; matches its track partner
XRES xs gsw gnd rppd w=4u l=2.04u b=0 ; 150 ohm shared, 0.6 V sets the current
XCCST ckb bts cap_cmim w=14u l=14u ; 300 fF, six times the base load
XCCSH ck bhs cap_cmim w=14u l=14u ; 300 fF, six times the base load
XRBST ref_s bts gnd rppd w=0.5u l=12.8u b=0 ; 6.7 kohm, 2 ns with the coupling cap
XRBSH ref_c bhs gnd rppd w=0.5u l=12.8u b=0 ; 6.7 kohm, 2 ns with the coupling cap
XRCM ref_m ref_c gnd rppd w=1u l=7.5u b=0 ; 2 kohm, hold bases sit at the mean of both references
XRCS ref_s ref_c gnd rppd w=1u l=7.5u b=0 ; 2 kohm, hold bases sit at the mean of both references
XQRM ref_m ref_m rm gnd npn13G2 Nx=1 ; replica of the drive device
XRRM rm gsw gnd rppd w=0.5u l=5.6u b=0 ; 3 kohm, 0.6 V at 200 uA
XQRS ref_s ref_s rs gnd npn13G2 Nx=1 ; replica of the drive device
XRRS rs gsw gnd rppd w=0.5u l=5.6u b=0 ; 3 kohm, 0.6 V at 200 uA
XMF gsw en_div gnd gnd sg13_hv_nmos w=300u l=0.45u ng=30 as=60p ad=57p ps=130u pd=122u ; about 5 ohm, 40 mV at 8.4 mA
XMPM ref_m en_div vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; lifts the drive bases in power-down
XMPS ref_s en_div vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; lifts the drive bases in power-down
.ends
