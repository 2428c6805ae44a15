qdet gain around 90 degrees at 8 GHz
.include spice/qdet.spice
.include spice/wires.spice
.param theta=90 per=125p tr=10p sw=0.33
.param tq={per*theta/360} hi={vdd} lo={vdd-sw} mid={vdd-sw/2} h={tr/2}
.param vsp={vdd-0.38} vsn={vdd-0.38}

vcc vcc 0 {vdd}
vl vddl 0 {vddl}

* bias cell, pd low from a vddl gate
vpd pds 0 0
xrpd pds pd 0 rppd w=1u l=3u b=0
xbias vcc vddl 0 pd vbn vgp en en_div ana_ok bias
xwb 0 vbn vgp en en_div wires_bias

* latch-level phases behind the divider's 82 ohm loads
* the sources start at mid swing so that no device heats in the operating point
vi si 0 pwl(0 {mid} {h} {lo} {per/2-h} {lo} {per/2+h} {hi} {per-h} {hi} {per+h} {lo}) r={h}
vib sib 0 pwl(0 {mid} {h} {hi} {per/2-h} {hi} {per/2+h} {lo} {per-h} {lo} {per+h} {hi}) r={h}
vq sq 0 pwl(0 {mid} {h} {lo} {per/2-h} {lo} {per/2+h} {hi} {per-h} {hi} {per+h} {lo}) r={h} td={tq}
vqb sqb 0 pwl(0 {mid} {h} {hi} {per/2-h} {hi} {per/2+h} {lo} {per-h} {lo} {per+h} {hi}) r={h} td={tq}
xri si il 0 rppd w=4u l=1u b=0
xrib sib ilb 0 rppd w=4u l=1u b=0
xrq sq ql 0 rppd w=4u l=1u b=0
xrqb sqb qlb 0 rppd w=4u l=1u b=0

* follower-level phases from the output buffers, loaded by the samplers
xoi vcc 0 en il ilb ie ieb outbuf
xoq vcc 0 en ql qlb qe qeb outbuf
xsi vcc 0 en ie ieb sampler_load
xsq vcc 0 en qe qeb sampler_load

xdut vcc 0 en vbn vgp il ilb ql qlb ie ieb qe qeb outp outn qdet
xwl 0 il ilb ql qlb wires_divider
xwf 0 ie ieb qe qeb wires_outbuf
xwd 0 outp outn wires_qdet
xcmp vddl 0 outp outn 0 0 cmp strongarm

.ic v(xdut.sp)={vsp} v(xdut.sn)={vsn} v(xdut.xf.fp)={vsp} v(xdut.xf.fn)={vsn}
.save v(xdut.sp) v(xdut.sn) v(outp) v(outn)

.control
* first pass: gilbert average over eight whole periods after 1 ns of settling, from
* summing and filter nodes set near their expected difference, since any filter current
* through the 10 kohm resistors shifts the summing nodes
* second pass: filter nodes set to that average, output read over two periods
let sums = vector(3)
let outs = vector(3)
let cms = vector(3)
let k = 0
foreach th 88 90 92
  alterparam theta = $th
  alterparam vsp = {vdd-0.38+0.0042*(theta-90)}
  alterparam vsn = {vdd-0.38-0.0042*(theta-90)}
  reset
  tran 0.2p 2n
  meas tran avgp avg v(xdut.sp) from=1n to=2n
  meas tran avgn avg v(xdut.sn) from=1n to=2n
  let sums[k] = avgp - avgn
  alterparam vsp = $&avgp
  alterparam vsn = $&avgn
  reset
  tran 0.2p 0.25n
  let dout = v(outp) - v(outn)
  meas tran avgd avg dout from=0 to=0.25n
  let ocm = (v(outp) + v(outn))/2
  meas tran avgcm avg ocm from=0 to=0.25n
  let outs[k] = avgd
  let cms[k] = avgcm
  let k = k + 1
end

let gain = (outs[2] - outs[0])/4*1000
let sumgain = (sums[2] - sums[0])/4*1000
let outcm = cms[1]
echo "gain_mv_deg = $&gain"
echo "sum_gain_mv_deg = $&sumgain"
echo "out_cm_v = $&outcm"
.endc
.end
