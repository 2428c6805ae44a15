.subckt divider vcc gnd ck ckb ref_m ref_s en_div i ib q qb
*.pininfo vcc:b gnd:b ck:i ckb:i ref_m:i ref_s:i en_div:i i:o ib:o q:o qb:o
* master (i, ib) tracks while ck is high, slave (q, qb) while ckb is high
* each upper pair sits on its own voltage-driven common-emitter device with its own degeneration
* the drive emitters return to ret, lifted about 0.5 V and held by 10 pF to ground, so an off
* drive device never sees its collector against a grounded emitter (vce under 1.5 V at fast_hot)
* each latch's track drive follows its own reference and its hold drive the other latch's, so
* the master-slave current skew moves each latch's switching threshold against the clock
XRLM1 vcc i gnd rppd w=4u l=0.78u b=0 ; 68 ohm, 650 mVppd latch swing at tt
XRLM2 vcc ib gnd rppd w=4u l=0.78u b=0 ; 68 ohm, 650 mVppd latch swing at tt
XQTM1 ib qb tm gnd npn13G2 Nx=2 ; 2 mA per emitter near peak ft
XQTM2 i q tm gnd npn13G2 Nx=2 ; 2 mA per emitter near peak ft
XQHM1 ib i hm gnd npn13G2 Nx=2 ; same as track pair
XQHM2 i ib hm gnd npn13G2 Nx=2 ; same as track pair
XQDMT tm btm emt gnd npn13G2 Nx=3 ; 1.5 mA per emitter at the clock peak
XQDMH hm bhm emh gnd npn13G2 Nx=3 ; matches its track partner
XREMT emt ret gnd rppd w=6u l=0.5u b=0 ; 33 ohm own degeneration
XREMH emh ret gnd rppd w=6u l=0.5u b=0 ; 33 ohm own degeneration
XCCMT ck btm cap_cmim w=18.2u l=18.2u ; 0.5 pF: with the 2 kohm feed and the reference diode a code step settles with about 1.7 ns
XCCMH ckb bhm cap_cmim w=18.2u l=18.2u ; 0.5 pF: with the 2 kohm feed and the reference diode a code step settles with about 1.7 ns
XRBMT ref_m btm gnd rppd w=0.5u l=3.67u b=0 ; 2 kohm, base current drop small against the 33 ohm degeneration
XRBMH ref_s bhm gnd rppd w=0.5u l=3.67u b=0 ; 2 kohm, base current drop small against the 33 ohm degeneration
XRLS1 vcc q gnd rppd w=4u l=0.78u b=0 ; 68 ohm, 650 mVppd latch swing at tt
XRLS2 vcc qb gnd rppd w=4u l=0.78u b=0 ; 68 ohm, 650 mVppd latch swing at tt
XQTS1 qb i ts gnd npn13G2 Nx=2 ; 2 mA per emitter near peak ft
XQTS2 q ib ts gnd npn13G2 Nx=2 ; 2 mA per emitter near peak ft
XQHS1 qb q hs gnd npn13G2 Nx=2 ; same as track pair
XQHS2 q qb hs gnd npn13G2 Nx=2 ; same as track pair
XQDST ts bts est gnd npn13G2 Nx=3 ; 1.5 mA per emitter at the clock peak
XQDSH hs bhs esh gnd npn13G2 Nx=3 ; matches its track partner
XREST est ret gnd rppd w=6u l=0.5u b=0 ; 33 ohm own degeneration
XRESH esh ret gnd rppd w=6u l=0.5u b=0 ; 33 ohm own degeneration
XCCST ckb bts cap_cmim w=18.2u l=18.2u ; 0.5 pF: with the 2 kohm feed and the reference diode a code step settles with about 1.7 ns
XCCSH ck bhs cap_cmim w=18.2u l=18.2u ; 0.5 pF: with the 2 kohm feed and the reference diode a code step settles with about 1.7 ns
XRBST ref_s bts gnd rppd w=0.5u l=3.67u b=0 ; 2 kohm, base current drop small against the 33 ohm degeneration
XRBSH ref_m bhs gnd rppd w=0.5u l=3.67u b=0 ; 2 kohm, base current drop small against the 33 ohm degeneration
XQRM ref_m ref_m rm gnd npn13G2 Nx=1 ; replica of the drive device
XRRM rm ret gnd rppd w=0.5u l=0.7u b=0 ; 500 ohm, drive near fifteen times the reference
XQRS ref_s ref_s rs gnd npn13G2 Nx=1 ; replica of the drive device
XRRS rs ret gnd rppd w=0.5u l=0.7u b=0 ; 500 ohm, drive near fifteen times the reference
XRRET ret gsw gnd rppd w=8u l=1.6u b=0 ; 60 ohm, lifts ret about 0.5 V at 8.4 mA
XCR1 ret gnd cap_cmim w=40u l=40u ; 2.4 pF, ret stiff at 8 to 32 GHz
XCR2 ret gnd cap_cmim w=40u l=40u ; 2.4 pF, ret stiff at 8 to 32 GHz
XCR3 ret gnd cap_cmim w=40u l=40u ; 2.4 pF, ret stiff at 8 to 32 GHz
XCR4 ret gnd cap_cmim w=40u l=40u ; 2.4 pF, ret stiff at 8 to 32 GHz
XMF gsw en_div gnd gnd sg13_hv_nmos w=300u l=0.45u ng=30 as=60p ad=57p ps=130u pd=122u ; about 5 ohm, 40 mV at 8.4 mA
XMPR gsw en_div vcc vcc sg13_hv_pmos w=16u l=0.45u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u ; lifts gsw, and ret through 60 ohm, to vcc in power-down, about 0.5 kohm on 9.6 pF; left to the drive diodes ret creeps up for microseconds
XMPM ref_m en_div vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; lifts the drive bases in power-down
XMPS ref_s en_div vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; lifts the drive bases in power-down
.ends
