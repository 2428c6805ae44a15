hbt hierarchy for the netlist reader
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include hbt_cells.spice
Vcc vccg 0 2.5
Vin in 0 pulse(0.8 1.0 20p 20p 20p 80p 200p)
X1 in out1 0 stage
X2 out1 out2 gnd stage load=6k
XQT vccg in e_top 0 npn13G2 Nx=1
RT e_top 0 5k
.tran 20p 200p
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
run
linearize
write hbt_hier.raw
.endc
.end
