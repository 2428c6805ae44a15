* the part as the transceiver uses it: supplies, the pll clock from 50 ohm and a cdr sampler on
* every output pair. benches/chip.spice adds the logic pins from the kit's buffers; the pd bench
* holds the calibration logic itself in their place
* with up=1 the supplies stand at their full value from time zero, and a run starts from the whole
* circuit's operating point. with up=0 they rise from zero (tran uic) along a raised cosine, because
* the kink at the top of a straight ramp stopped runs with 8 ps steps on a too small timestep; lin=1
* makes the ramp straight (the power-up bench, with 4 ps steps)
.include spice/selquad.spice

.param fin=16e9 cdr_on=1 t_clock=1n t_ramp=2n up=0 lin=0
.func rise(x) {max(up, lin*x + (1 - lin)*(0.5 - 0.5*cos(3.14159265*x)))}

vcc vcc 0 pwl(0 {vdd*rise(0)} {1*t_ramp/8} {vdd*rise(1/8)} {2*t_ramp/8} {vdd*rise(2/8)} {3*t_ramp/8} {vdd*rise(3/8)}
+ {4*t_ramp/8} {vdd*rise(4/8)} {5*t_ramp/8} {vdd*rise(5/8)} {6*t_ramp/8} {vdd*rise(6/8)}
+ {7*t_ramp/8} {vdd*rise(7/8)} {t_ramp} {vdd})
vddl vddl 0 pwl(0 {vddl*rise(0)} {1*t_ramp/4} {vddl*rise(1/4)} {2*t_ramp/4} {vddl*rise(2/4)}
+ {3*t_ramp/4} {vddl*rise(3/4)} {t_ramp} {vddl})
vsampler vs 0 pwl(0 {vdd*rise(0)} {1*t_ramp/4} {vdd*rise(1/4)} {2*t_ramp/4} {vdd*rise(2/4)} {3*t_ramp/4} {vdd*rise(3/4)}
+ {t_ramp} {vdd})
vcdr cdr_en 0 pwl(0 {vdd*cdr_on*rise(0)} {1*t_ramp/4} {vdd*cdr_on*rise(1/4)} {2*t_ramp/4} {vdd*cdr_on*rise(2/4)}
+ {3*t_ramp/4} {vdd*cdr_on*rise(3/4)} {t_ramp} {vdd*cdr_on})

vclk clk_src 0 dc 0 ac 1 sin(0 0.1 {fin} {t_clock})
rclk clk_src clk_in 50

xdut vcc vddl 0 clk_in i ib q qb pd cal_en code0 code1 code2 code3 code4 half cal_clk cmp ana_ok selquad
xloadi vs 0 cdr_en i ib sampler_load
xloadq vs 0 cdr_en q qb sampler_load
