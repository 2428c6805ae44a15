selquad cal trim dac: each bit's current, the half cell, the fixed part and the output impedance
.include spice/biasing.spice
.include spice/wires.spice

* a dc sweep of vstep picks the code: point 0 is code 0, points 1 to 5 set bit 0 to bit 4 alone,
* point 6 sets half alone, point 7 is mid code, point 8 mid code with both references 50 mV higher
.param v_hold=1.56 dv_hold=0.05
.func pick(k) {abs(v(step) - k) < 0.5 ? vddl : 0}

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vstep step 0 0

vpd pd_in 0 0
xbpd pd pd_in vddl 0 sg13g2_buf_2
bc0 code0_in 0 v=pick(1)
bc1 code1_in 0 v=pick(2)
bc2 code2_in 0 v=pick(3)
bc3 code3_in 0 v=pick(4)
bc4 code4_in 0 v={vddl}*(abs(v(step) - 5) < 0.5 || v(step) > 6.5 ? 1 : 0)
bh half_in 0 v=pick(6)
xbc0 code0 code0_in vddl 0 sg13g2_buf_2
xbc1 code1 code1_in vddl 0 sg13g2_buf_2
xbc2 code2 code2_in vddl 0 sg13g2_buf_2
xbc3 code3 code3_in vddl 0 sg13g2_buf_2
xbc4 code4 code4_in vddl 0 sg13g2_buf_2
xbhalf half half_in vddl 0 sg13g2_buf_2

* the references held where the divider's replicas hold them while it divides; the ammeters
* read each reference's current, and carry the ac that gives the output impedance
xbias vcc vddl 0 pd vbn vgp en en_div ana_ok biasing
xdac vcc vddl 0 vgp en code0 code1 code2 code3 code4 half ref_m ref_s trimdac
bhold hold 0 v={v_hold} + {dv_hold}*(v(step) > 7.5 ? 1 : 0)
vhm ref_m hold dc 0 ac 0
vhs ref_s hold dc 0 ac 0
igp 0 vgp dc 0 ac 0
ibn 0 vbn dc 0 ac 0
xwb 0 vbn vgp en en_div wires_bias
xloadok ana_ok_n ana_ok vddl 0 sg13g2_inv_1

.include benches/biasop.spice
.nodeset v(xdac.rail)=1.5

.control
set filetype=binary
option rshunt=1e10
dc vstep 0 8 1
let i_m = i(vhm)
let i_s = i(vhs)
write caldac.raw i_m i_s v(vgp) v(vbn) v(xdac.rail)

* output admittance at mid code, at 100 MHz: each reference alone, then vgp's and vbn's impedance
alter vstep dc = 7
alter @vhm[acmag] = 1
ac lin 1 100meg 100meg
let y_m = -i(vhm)
write caldac_m.raw y_m
alter @vhm[acmag] = 0
alter @vhs[acmag] = 1
ac lin 1 100meg 100meg
let y_s = -i(vhs)
write caldac_s.raw y_s
alter @vhs[acmag] = 0
alter @igp[acmag] = 1
ac lin 1 100meg 100meg
write caldac_gp.raw v(vgp)
alter @igp[acmag] = 0
alter @ibn[acmag] = 1
ac lin 1 100meg 100meg
write caldac_bn.raw v(vbn)
.endc
.end
