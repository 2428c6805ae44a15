selquad pd: power-down current with the calibration clock running and the calibration logic as the kit's cell transistors
.include benches/chip_part.spice
.include build/logic/selquad_cal.spice

* the calibration logic on vddl, synthesised by the stock flow (make netlist), held asleep from
* reset: it comes out of reset with pd high and the held code, sees sleep high through its
* synchroniser and keeps its clock gated, while the transceiver runs cal_clk. entry from a running
* part is the wake bench's; here the synthesised netlist without the flow's clock tree did not enter
* sleep again at slow_cold after a wake (doc/failures.md, CI with the extracted core)
xcal cal_clk rst_n sleep 0 cmp ana_ok 0 0 0 0 0 0 pd cal_en code0 code1 code2 code3 code4 half
+ ready cal_done vddl 0 selquad_cal
vlogic vlogic 0 pwl(0 0 {t_ramp} {vddl})
vclk_cal cal_clk_in 0 pulse(0 {vddl} 2n 100p 100p 4.9n 10n)
vrst rst_n_in 0 pwl(0 0 4n 0 4.05n {vddl})
vsleep sleep_in 0 pwl(0 0 1n {vddl})
xbclk cal_clk cal_clk_in vlogic 0 sg13g2_buf_2
xbrst rst_n rst_n_in vlogic 0 sg13g2_buf_2
xbsleep sleep sleep_in vlogic 0 sg13g2_buf_2

* the cdr idles with the link, and the pll clock is left off since it reaches only the input
* coupling capacitor. currents averaged over three cal_clk periods from 40 ns, while the vcc side's
* pull-ups still settle, so the figure lies above the settled current (doc/failures.md)
.param cdr_on=0 t_clock=1u
.csparam vddl={vddl}
.control
* klu, and steps of at most 50 ps: with no 16 GHz clock the run moves only at cal_clk's edges
option klu
save i(vcc) i(vddl) v(pd) v(sleep) v(cal_en)
tran 50p 70n 0 50p uic
meas tran pd_min min v(pd) from=20n to=70n
meas tran i_vcc avg i(vcc) from=40n to=70n
meas tran i_vddl avg i(vddl) from=40n to=70n
let total = -1e6 * (i_vcc + i_vddl)
let vcc_ua = -1e6 * i_vcc
let vddl_ua = -1e6 * i_vddl
echo "pd from the logic: at least $&pd_min V from 20 to 70 ns (asleep)"
echo "vcc current in power-down $&vcc_ua uA, vddl $&vddl_ua uA"
* no figure unless the logic held the part off throughout
if pd_min > 0.8 * vddl
  echo "i_total_ua = $&total"
else
  echo "pd fell to $&pd_min V while the logic was asleep: no figure"
end
.endc
.end
