* the part as the transceiver uses it: supplies, the pll clock from 50 ohm, logic pins from the
* kit's buffers on their own supply, and a cdr sampler on every output pair
* every run powers up from zero (tran uic): the whole-circuit operating point does not converge
* with the HBTs' self-heating, so the supplies ramp in 2 ns and the clock starts at t_clock
.include spice/selquad.spice

.param fin=16e9 code=16 half=0
.param pd_from=0 pd_to=0 t_pd=1u cal_en=0 cal_clock=0 cdr_on=1 t_clock=20n t_back=2u

vcc vcc 0 pwl(0 0 2n {vdd})
vddl vddl 0 pwl(0 0 1n {vddl})
vlogic vlogic 0 pwl(0 0 1n {vddl})
vsampler vs 0 pwl(0 0 2n {vdd})
vcdr cdr_en 0 pwl(0 0 2n {vdd*cdr_on})

vclk clk_src 0 dc 0 ac 1 sin(0 0.1 {fin} {t_clock})
rclk clk_src clk_in 50

vpd pd_in 0 pwl(0 {vddl*pd_from} {t_pd} {vddl*pd_from} {t_pd+50p} {vddl*pd_to} {t_back} {vddl*pd_to}
+ {t_back+50p} {vddl*pd_from})
vcalen cal_en_in 0 {vddl*cal_en}
vcalclk cal_clk_in 0 pulse(0 {vddl*cal_clock} 2n 100p 100p 4.9n 10n)
vhalf half_in 0 {vddl*half}
vcode0 code0_in 0 {vddl*(code - 2*floor(code/2))}
vcode1 code1_in 0 {vddl*(floor(code/2) - 2*floor(code/4))}
vcode2 code2_in 0 {vddl*(floor(code/4) - 2*floor(code/8))}
vcode3 code3_in 0 {vddl*(floor(code/8) - 2*floor(code/16))}
vcode4 code4_in 0 {vddl*floor(code/16)}
xbpd pd pd_in vlogic 0 sg13g2_buf_2
xbcalen cal_en cal_en_in vlogic 0 sg13g2_buf_2
xbcalclk cal_clk cal_clk_in vlogic 0 sg13g2_buf_2
xbhalf half half_in vlogic 0 sg13g2_buf_2
xbcode0 code0 code0_in vlogic 0 sg13g2_buf_2
xbcode1 code1 code1_in vlogic 0 sg13g2_buf_2
xbcode2 code2 code2_in vlogic 0 sg13g2_buf_2
xbcode3 code3 code3_in vlogic 0 sg13g2_buf_2
xbcode4 code4 code4_in vlogic 0 sg13g2_buf_2

xdut vcc vddl 0 clk_in i ib q qb pd cal_en code0 code1 code2 code3 code4 half cal_clk cmp ana_ok selquad
xloadi vs 0 cdr_en i ib sampler_load
xloadq vs 0 cdr_en q qb sampler_load
xloadcmp cmp_n cmp vlogic 0 sg13g2_inv_1
xloadok ana_ok_n ana_ok vlogic 0 sg13g2_inv_1
