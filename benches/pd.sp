selquad pd: power-down current with the calibration clock running
.include benches/chip.spice
.param pd_from=0 pd_to=1 t_pd=30n cal_clock=1 t_clock=1u cdr_on=0

* powered up running, then power-down from 30 ns; currents averaged over three cal_clk periods
* from 70 ns. the cdr idles with the link, and the pll clock is left off since it reaches only
* the input coupling capacitor
.control
save i(vcc) i(vddl)
tran 20p 100n 0 20p uic
meas tran i_vcc avg i(vcc) from=70n to=100n
meas tran i_vddl avg i(vddl) from=70n to=100n
let total = -1e6 * (i_vcc + i_vddl)
let vcc_ua = -1e6 * i_vcc
let vddl_ua = -1e6 * i_vddl
echo "vcc current in power-down $&vcc_ua uA, vddl $&vddl_ua uA"
echo "i_total_ua = $&total"
.endc
.end
