selquad pd: power-down current with the calibration clock running and the calibration logic as the kit's cell transistors
.include benches/chip_part.spice
.include build/logic/selquad_cal.spice
.param t_sleep=45n

* the calibration logic on vddl, synthesised by the stock flow (make netlist): it comes out of reset
* with pd high, wakes the part once its synchroniser has seen sleep low (pd falls at the third
* cal_clk edge, 32 ns), and enters power-down again three edges after sleep rises at 45 ns (72 ns).
* the transceiver drives cal_clk, sleep and reset through the kit's buffers on a supply of its own
xcal cal_clk rst_n sleep 0 cmp ana_ok 0 0 0 0 0 0 pd cal_en code0 code1 code2 code3 code4 half
+ ready cal_done vddl 0 selquad_cal
vlogic vlogic 0 pwl(0 0 {t_ramp} {vddl})
vclk_cal cal_clk_in 0 pulse(0 {vddl} 2n 100p 100p 4.9n 10n)
vrst rst_n_in 0 pwl(0 0 4n 0 4.05n {vddl})
vsleep sleep_in 0 pwl(0 0 {t_sleep} 0 {t_sleep+50p} {vddl})
xbclk cal_clk cal_clk_in vlogic 0 sg13g2_buf_2
xbrst rst_n rst_n_in vlogic 0 sg13g2_buf_2
xbsleep sleep sleep_in vlogic 0 sg13g2_buf_2

* the cdr idles with the link, and the pll clock is left off since it reaches only the input
* coupling capacitor. currents averaged over three cal_clk periods from 110 ns
.param cdr_on=0 t_clock=1u
.control
* klu, and steps of at most 50 ps: with no 16 GHz clock the run moves only at cal_clk's edges
option klu
save i(vcc) i(vddl) v(pd) v(sleep) v(cal_en)
tran 50p 140n 0 50p uic
meas tran pd_low find v(pd) at=60n
meas tran pd_high find v(pd) at=110n
meas tran i_vcc avg i(vcc) from=110n to=140n
meas tran i_vddl avg i(vddl) from=110n to=140n
let total = -1e6 * (i_vcc + i_vddl)
let vcc_ua = -1e6 * i_vcc
let vddl_ua = -1e6 * i_vddl
echo "pd from the logic: $&pd_low V at 60 ns (awake), $&pd_high V at 110 ns (asleep)"
echo "vcc current in power-down $&vcc_ua uA, vddl $&vddl_ua uA"
echo "i_total_ua = $&total"
.endc
.end
