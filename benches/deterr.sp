qdet and comparator error in degrees, from power-up
.include spice/biasing.spice
.include spice/qdet.spice
.include spice/wires.spice
.param theta=90 per=125p tr=10p sw=0.33
.param tq={per*theta/360} h={tr/2}
.param t_clock=10n t_det=30n t_win=4n t_strobe=31n t_cmp=35n
.csparam t_det={t_det}
.csparam t_det0={t_det-t_win}
.csparam t_cmp={t_cmp}
.csparam t_cmp0={t_cmp-0.5n}

* supplies from zero as the whole-circuit benches ramp them: the biasing cell has no operating
* point with self-heating
vcc vcc 0 pwl(0 0 2n {vdd})
vl vddl 0 pwl(0 0 1n {vddl})
vlogic vlogic 0 pwl(0 0 1n {vddl})

* pd held low by a logic buffer on vddl
vpd pd_in 0 0
xbpd pd pd_in vlogic 0 sg13g2_buf_2

.include benches/detrig.spice
xcmp vddl 0 outp outn 0 0 cmp strongarm

* second filter and comparator, driven at the summing nodes by a dc difference, one strobe
.param vcm={vdd-0.38} vdif=0
vsp fsp 0 pwl(0 0 2n {vcm+vdif/2})
vsn fsn 0 pwl(0 0 2n {vcm-vdif/2})
xfs vcc 0 en fsp fsn fop fon detfilt
vck ckin 0 pulse(0 {vddl} {t_strobe} 50p 50p 2n 10n)
xrck ckin calclk 0 rppd w=2u l=2u b=0
xcs vddl 0 fop fon calclk vddl scmp strongarm

* saved in the netlist, since reset drops a save list
.save v(xdut.sp) v(xdut.sn) v(ie) v(ieb) v(qe) v(qeb) v(scmp)

.control
* every vector used across runs is made before the first run, so that it outlives each run's plot
let sums = vector(2)
let cms = vector(2)
let k = 0
let gsum = 0
let vdet = 0
let vcm = 0
let lo = 0
let hi = 0
let mid = 0
let vtrip = 0
let phout = 0

* detector: gilbert average over 32 periods from 16 ns after the phases start, at 90 and 92 degrees
foreach th 90 92
  alterparam theta = $th
  reset
  tran 2p $&t_det 0 2p uic
  meas tran avgp avg v(xdut.sp) from=$&t_det0 to=$&t_det
  meas tran avgn avg v(xdut.sn) from=$&t_det0 to=$&t_det
  if $th = 90
    let die = v(ie) - v(ieb)
    let dqe = v(qe) - v(qeb)
    meas tran ti0 when die=0 rise=1 td=$&t_det0
    meas tran ti4 when die=0 rise=5 td=$&t_det0
    let lag = 0
    foreach n 1 2 3 4
      meas tran tir when die=0 rise=$n td=$&t_det0
      meas tran tqr when dqe=0 rise=$n td=$&ti0
      meas tran tif when die=0 fall=$n td=$&ti0
      meas tran tqf when dqe=0 fall=$n td=$&ti0
      let lag = lag + (tqr - tir + tqf - tif)/8
    end
    let phout = lag/((ti4 - ti0)/4)*360
  end
  let k = ($th - 90)/2
  let sums[k] = avgp - avgn
  let cms[k] = (avgp + avgn)/2
end
let gsum = (sums[1] - sums[0])/2
let vdet = sums[0]
let vcm = cms[0]

* filter and comparator: bisection of the dc difference, one strobe per step
* the phases stand still here (they start after the run), so only the strobe sets the time step
alterparam t_clock = 1
alterparam vcm = $&vcm
let lo = -0.008
let hi = 0.008
let k = 0
while k < 8
  let mid = (lo + hi)/2
  alterparam vdif = $&mid
  reset
  tran 5p $&t_cmp 0 5p uic
  meas tran dec avg v(scmp) from=$&t_cmp0 to=$&t_cmp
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
