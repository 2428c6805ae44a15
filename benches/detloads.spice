* the part's other loads on the bias lines, for the detector benches that include them:
* the input buffer with no clock and the trim dac at code 16, both on vgp, the divider's references
* needs nodes vcc, vddl, vbn, vgp, en, en_div from benches/detrig.spice
rclk clk_in 0 50
xin vcc 0 vgp en clk_in ck ckb inbuf
xdac vcc vddl 0 vgp en 0 0 0 0 vddl 0 ref_m ref_s trimdac
xwdac 0 ref_m ref_s wires_trimdac
xqm ref_m ref_m em 0 npn13G2 Nx=1
xrm em rg 0 rppd w=0.5u l=5.6u b=0
xqs ref_s ref_s es 0 npn13G2 Nx=1
xrs es rg 0 rppd w=0.5u l=5.6u b=0
xmd rg en_div 0 0 sg13_hv_nmos w=300u l=0.45u ng=30 as=60p ad=57p ps=130u pd=122u
xpm ref_m en_div vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xps ref_s en_div vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

