* wire-load estimates between blocks, about 0.2 fF/um on the lower metals
* route lengths are floorplan estimates until the layout replaces them

.subckt wires_bias gnd vbn vgp en en_div
* bias lines run to every block, about 600 um each
xcvbn vbn gnd cparasitic c=120f
xcvgp vgp gnd cparasitic c=60f
xcen en gnd cparasitic c=120f
xcendiv en_div gnd cparasitic c=40f
.ends

.subckt wires_trimdac gnd ref_m ref_s
xcm ref_m gnd cparasitic c=30f
xcs ref_s gnd cparasitic c=30f
.ends

.subckt wires_inbuf gnd ck ckb
* 100 um to an undrawn divider's four coupling caps, kept equal: for the noise bench's tail-source
* latch alone, since the drawn core's clock lines are extracted with its cells
xcck ck gnd cparasitic c=20f
xcckb ckb gnd cparasitic c=20f
.ends

.subckt wires_divider gnd il ilb ql qlb
* latch outputs from the divider's edge to the output followers and the detector's top quads,
* about 120 um, outside the drawn cell
xci il gnd cparasitic c=25f
xcib ilb gnd cparasitic c=25f
xcq ql gnd cparasitic c=25f
xcqb qlb gnd cparasitic c=25f
.ends

.subckt wires_outbuf gnd i ib q qb
* follower outputs to the detector's bottom pairs, about 100 um; the route to the sampler is in its load
xci i gnd cparasitic c=20f
xcib ib gnd cparasitic c=20f
xcq q gnd cparasitic c=20f
xcqb qb gnd cparasitic c=20f
.ends

.subckt wires_qdet gnd detp detn
xcp detp gnd cparasitic c=15f
xcn detn gnd cparasitic c=15f
.ends
