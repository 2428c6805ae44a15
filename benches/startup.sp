bias start-up: slow vcc ramps against a fast start, and the start time after power-down
.include spice/biasing.spice
.include spice/qdet.spice
.include spice/wires.spice

* one biasing with the part's own loads on vbn, vgp, en and en_div, and a probe unit sink
* on the unswitched ground as in bias_wake: a probe footed on en stalled at its turn-on at slow_hot
.subckt rig vcc vddl gnd pd vbn ana_ok en en_div probe
xb vcc vddl gnd pd vbn vgp en en_div ana_ok biasing
xw gnd vbn vgp en en_div wires_bias
rclk gnd clk_in 50
xin vcc gnd vgp en clk_in ck ckb inbuf
xdet vcc gnd en vbn i ib q qb detp detn qdet
xouti vcc gnd en th th i ib outbuf
xoutq vcc gnd en th th q qb outbuf
xrh vcc th gnd rppd w=0.5u l=3.8u b=0
xrg th gnd gnd rppd w=0.5u l=48u b=0
xdac vcc vddl gnd vgp en gnd gnd gnd gnd vddl gnd ref_m ref_s trimdac
xqm ref_m ref_m em gnd npn13G2 Nx=1
xrm em rg gnd rppd w=0.5u l=5.6u b=0
xqs ref_s ref_s es gnd npn13G2 Nx=1
xrs es rg gnd rppd w=0.5u l=5.6u b=0
xmd rg en_div gnd gnd sg13_hv_nmos w=300u l=0.45u ng=30 as=60p ad=57p ps=130u pd=122u
xpm ref_m en_div vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xps ref_s en_div vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqp probe vbn pe gnd npn13G2 Nx=1
xrp pe gnd gnd rppd w=1u l=7.5u b=0
* the probe's emitter held by 50 fF: without it the probe stopped the run at slow_hot with
* 'timestep too small' 1.85 ns after the fast rig's release (doc/failures.md, CI with the extracted core)
cpe pe gnd 50f
.ends

* fast start, then power-down from 3 us and release at 3.2 us
vcf vccf 0 pwl(0 0 10n {vdd})
vlf vddlf 0 pwl(0 0 10n {vddl})
vpdf pdf 0 pwl(0 0 3u 0 3.001u {vddl} 3.2u {vddl} 3.201u 0)
vpf vccf pf_c 0
xf vccf vddlf 0 pdf vbnf okf enf endivf pf_c rig

* vcc and vddl ramp together over 10 us
vcs vccs 0 pwl(0 0 10u {vdd})
vls vddls 0 pwl(0 0 10u {vddl})
vps vccs ps_c 0
xs vccs vddls 0 0 vbns oks ens endivs ps_c rig

* vddl first, vcc ramps over 10 us from 1 us
vcl vccl 0 pwl(0 0 1u 0 11u {vdd})
vll vddll 0 pwl(0 0 10n {vddl})
vpl vccl pl_c 0
xl vccl vddll 0 0 vbnl okl enl endivl pl_c rig

.control
* klu gives sparse's figures for a quarter less cpu
option klu
* at most 2 ns a step: with 5 ns (CI run of 4c0969e) and with 4 ns the slow_cold run stopped on a too
* small timestep in the bias core's xqk1 as it turned on from zero current (6.3 and 9.4 us)
tran 50p 12u 0 2n uic
let ifast = i(vpf)
let islow = i(vps)
let ilate = i(vpl)
meas tran i_fast find ifast at=2.9u
meas tran i_slow find islow at=11.9u
meas tran i_late find ilate at=11.9u
let r1 = i_slow / i_fast
let r2 = i_late / i_fast
let iref_ratio = r1
if abs(r2 - 1) > abs(r1 - 1)
  let iref_ratio = r2
end
meas tran i_wake find ifast at=3.5u
let outside = abs(ifast - i_wake) gt 0.05 * i_wake
meas tran t_in when outside=0.5 cross=last from=3.2u to=3.5u
let t_start_ns = (t_in - 3.2005u) * 1e9
let vlow = v(okl) * (v(vccl) lt 1.0)
meas tran ana_ok_novcc_v max vlow from=10n to=11u
echo "iref_ratio = $&iref_ratio"
echo "t_start_ns = $&t_start_ns"
let i_unit_ua = i_fast * 1e6
echo "i_unit_ua = $&i_unit_ua"
echo "ana_ok_novcc_v = $&ana_ok_novcc_v"
.endc
.end
