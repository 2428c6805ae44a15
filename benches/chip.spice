* the part with its logic pins from the kit's buffers on their own supply (benches/chip_part.spice
* holds the part, its supplies, clock and sampler loads)
.include benches/chip_part.spice

.param code=16 half=0
.param pd_from=0 pd_to=0 t_pd=1u cal_en=0 cal_clock=0 t_back=2u t_calclk=10n

* code sequence: c1 from the start, c2 from t2 and so on; unused steps lie beyond any run
.param c1={code} c2={c1} c3={c2} c4={c3} c5={c4} c6={c5} c7={c6} c8={c7}
.param t2=1 t3=2 t4=3 t5=4 t6=5 t7=6 t8=7
.func codebit(c, w) {floor(c/w) - 2*floor(c/(2*w))}

vlogic vlogic 0 pwl(0 {vddl*rise(0)} {1*t_ramp/4} {vddl*rise(1/4)} {2*t_ramp/4} {vddl*rise(2/4)}
+ {3*t_ramp/4} {vddl*rise(3/4)} {t_ramp} {vddl})

vpd pd_in 0 pwl(0 {vddl*pd_from} {t_pd} {vddl*pd_from} {t_pd+50p} {vddl*pd_to} {t_back} {vddl*pd_to}
+ {t_back+50p} {vddl*pd_from})
vcalen cal_en_in 0 {vddl*cal_en}
* cal_clk's period is t_calclk; a deck that holds it low for long runs sets a period beyond its
* run, since every edge of a pulse source is a breakpoint that bounds the step
vcalclk cal_clk_in 0 pulse(0 {vddl*cal_clock} 2n 100p 100p {t_calclk/2-100p} {t_calclk})
vhalf half_in 0 {vddl*half}
vcode0 code0_in 0 pwl(0 {vddl*codebit(c1,1)}
+ {t2} {vddl*codebit(c1,1)} {t2+50p} {vddl*codebit(c2,1)}
+ {t3} {vddl*codebit(c2,1)} {t3+50p} {vddl*codebit(c3,1)}
+ {t4} {vddl*codebit(c3,1)} {t4+50p} {vddl*codebit(c4,1)}
+ {t5} {vddl*codebit(c4,1)} {t5+50p} {vddl*codebit(c5,1)}
+ {t6} {vddl*codebit(c5,1)} {t6+50p} {vddl*codebit(c6,1)}
+ {t7} {vddl*codebit(c6,1)} {t7+50p} {vddl*codebit(c7,1)}
+ {t8} {vddl*codebit(c7,1)} {t8+50p} {vddl*codebit(c8,1)})
vcode1 code1_in 0 pwl(0 {vddl*codebit(c1,2)}
+ {t2} {vddl*codebit(c1,2)} {t2+50p} {vddl*codebit(c2,2)}
+ {t3} {vddl*codebit(c2,2)} {t3+50p} {vddl*codebit(c3,2)}
+ {t4} {vddl*codebit(c3,2)} {t4+50p} {vddl*codebit(c4,2)}
+ {t5} {vddl*codebit(c4,2)} {t5+50p} {vddl*codebit(c5,2)}
+ {t6} {vddl*codebit(c5,2)} {t6+50p} {vddl*codebit(c6,2)}
+ {t7} {vddl*codebit(c6,2)} {t7+50p} {vddl*codebit(c7,2)}
+ {t8} {vddl*codebit(c7,2)} {t8+50p} {vddl*codebit(c8,2)})
vcode2 code2_in 0 pwl(0 {vddl*codebit(c1,4)}
+ {t2} {vddl*codebit(c1,4)} {t2+50p} {vddl*codebit(c2,4)}
+ {t3} {vddl*codebit(c2,4)} {t3+50p} {vddl*codebit(c3,4)}
+ {t4} {vddl*codebit(c3,4)} {t4+50p} {vddl*codebit(c4,4)}
+ {t5} {vddl*codebit(c4,4)} {t5+50p} {vddl*codebit(c5,4)}
+ {t6} {vddl*codebit(c5,4)} {t6+50p} {vddl*codebit(c6,4)}
+ {t7} {vddl*codebit(c6,4)} {t7+50p} {vddl*codebit(c7,4)}
+ {t8} {vddl*codebit(c7,4)} {t8+50p} {vddl*codebit(c8,4)})
vcode3 code3_in 0 pwl(0 {vddl*codebit(c1,8)}
+ {t2} {vddl*codebit(c1,8)} {t2+50p} {vddl*codebit(c2,8)}
+ {t3} {vddl*codebit(c2,8)} {t3+50p} {vddl*codebit(c3,8)}
+ {t4} {vddl*codebit(c3,8)} {t4+50p} {vddl*codebit(c4,8)}
+ {t5} {vddl*codebit(c4,8)} {t5+50p} {vddl*codebit(c5,8)}
+ {t6} {vddl*codebit(c5,8)} {t6+50p} {vddl*codebit(c6,8)}
+ {t7} {vddl*codebit(c6,8)} {t7+50p} {vddl*codebit(c7,8)}
+ {t8} {vddl*codebit(c7,8)} {t8+50p} {vddl*codebit(c8,8)})
vcode4 code4_in 0 pwl(0 {vddl*codebit(c1,16)}
+ {t2} {vddl*codebit(c1,16)} {t2+50p} {vddl*codebit(c2,16)}
+ {t3} {vddl*codebit(c2,16)} {t3+50p} {vddl*codebit(c3,16)}
+ {t4} {vddl*codebit(c3,16)} {t4+50p} {vddl*codebit(c4,16)}
+ {t5} {vddl*codebit(c4,16)} {t5+50p} {vddl*codebit(c5,16)}
+ {t6} {vddl*codebit(c5,16)} {t6+50p} {vddl*codebit(c6,16)}
+ {t7} {vddl*codebit(c6,16)} {t7+50p} {vddl*codebit(c7,16)}
+ {t8} {vddl*codebit(c7,16)} {t8+50p} {vddl*codebit(c8,16)})
xbpd pd pd_in vlogic 0 sg13g2_buf_2
xbcalen cal_en cal_en_in vlogic 0 sg13g2_buf_2
xbcalclk cal_clk cal_clk_in vlogic 0 sg13g2_buf_2
xbhalf half half_in vlogic 0 sg13g2_buf_2
xbcode0 code0 code0_in vlogic 0 sg13g2_buf_2
xbcode1 code1 code1_in vlogic 0 sg13g2_buf_2
xbcode2 code2 code2_in vlogic 0 sg13g2_buf_2
xbcode3 code3 code3_in vlogic 0 sg13g2_buf_2
xbcode4 code4 code4_in vlogic 0 sg13g2_buf_2

xloadcmp cmp_n cmp vlogic 0 sg13g2_inv_1
xloadok ana_ok_n ana_ok vlogic 0 sg13g2_inv_1
