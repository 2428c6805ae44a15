qdet and comparator error in degrees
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

* second filter and comparator, driven at the summing nodes by a dc difference
.param vcm={vdd-0.38} vdif=0
vsp fsp 0 {vcm+vdif/2}
vsn fsn 0 {vcm-vdif/2}
xfs vcc 0 en vgp fsp fsn fop fon detfilt
vck ckin 0 pulse(0 {vddl} 1n 50p 50p 5n 10n)
xrck ckin calclk 0 rppd w=2u l=2u b=0
xcs vddl 0 fop fon calclk vddl scmp strongarm

.ic v(xdut.sp)={vsp} v(xdut.sn)={vsn} v(xdut.xf.fp)={vsp} v(xdut.xf.fn)={vsn} v(scmp)=0 v(xcs.cmpb)={vddl}
.save v(xdut.sp) v(xdut.sn) v(ie) v(ieb) v(qe) v(qeb) v(scmp)

.control
let sums = vector(3)
let cms = vector(3)
let k = 0
let gsum = 0
let vdet = 0
let vcm = 0
let lo = 0
let hi = 0
let mid = 0
let vtrip = 0
let phout = 0

* detector: gilbert average over eight whole periods
* self-heating from the operating point takes about 1.5 ns to fade at 90 degrees, and
* cancels between 88 and 92, which start near their expected difference and settle in 0.6 ns
foreach th 90 88 92
  alterparam theta = $th
  alterparam vsp = {vdd-0.38+0.0042*(theta-90)}
  alterparam vsn = {vdd-0.38-0.0042*(theta-90)}
  reset
  if $th = 90
    tran 0.2p 2.5n
    meas tran avgp avg v(xdut.sp) from=1.5n to=2.5n
    meas tran avgn avg v(xdut.sn) from=1.5n to=2.5n
    let die = v(ie) - v(ieb)
    let dqe = v(qe) - v(qeb)
    meas tran ti0 when die=0 rise=1 td=1.5n
    meas tran ti4 when die=0 rise=5 td=1.5n
    let lag = 0
    foreach n 1 2 3 4
      meas tran tir when die=0 rise=$n td=1.5n
      meas tran tqr when dqe=0 rise=$n td=$&ti0
      meas tran tif when die=0 fall=$n td=$&ti0
      meas tran tqf when dqe=0 fall=$n td=$&ti0
      let lag = lag + (tqr - tir + tqf - tif)/8
    end
    let phout = lag/((ti4 - ti0)/4)*360
  else
    tran 0.2p 1.6n
    meas tran avgp avg v(xdut.sp) from=0.6n to=1.6n
    meas tran avgn avg v(xdut.sn) from=0.6n to=1.6n
  end
  let k = ($th - 88)/2
  let sums[k] = avgp - avgn
  let cms[k] = (avgp + avgn)/2
end
let gsum = (sums[2] - sums[0])/4
let vdet = sums[1]
let vcm = cms[1]

* filter and comparator: bisection of the dc difference, one strobe per step
* the phases stand still here, so only the strobe sets the time step
alterparam per = 1
alterparam vcm = $&vcm
let lo = -0.016
let hi = 0.016
let k = 0
while k < 11
  let mid = (lo + hi)/2
  alterparam vdif = $&mid
  reset
  tran 5p 3n
  meas tran dec avg v(scmp) from=2.8n to=3n
  if dec > 0.5
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let vtrip = (lo + hi)/2

* error at the output buffers, since the detector's own loading moves the latch outputs
* and the bench's own phase error cancels there
let srcdeg = (vtrip - vdet)/gsum
let offset = phout - 90 + srcdeg
let detdeg = -vdet/gsum
let shiftdeg = vtrip/gsum
let gmv = gsum*1000
echo "offset_deg = $&offset"
echo "source_offset_deg = $&srcdeg"
echo "det_offset_deg = $&detdeg"
echo "shift_cmp_offset_deg = $&shiftdeg"
echo "sum_gain_mv_deg = $&gmv"
echo "out_phase_deg = $&phout"
.endc
.end
