PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

# drawn schematics are their own source; the trim DAC's regular array is typed out by a script
DRAWN := inbuf divider outbuf bias sequencer gilbert detfilt strongarm sampler_load detcouple
TYPED := trimdac
CELLS := $(DRAWN) $(TYPED)
SCHEMATICS := xschem/trimdac.sch xschem/trimdac.sym
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist schematics layout plots sim test pytest signoff detsearch trimsteps cal agree agree_corners logic logic_reset flow clean

all: netlist

schematics: $(SCHEMATICS)

# the trim DAC's regular array is typed out by a script, committed beside its output
xschem/trimdac.sch xschem/trimdac.sym &: xschem/src/make_trimdac.py
	$(PYTHON) $<

# one xschem at a time: parallel starts can exit 1 with no netlist
netlist: $(NETLISTS) build/benches/part_saves.spice build/logic/selquad_cal.spice

# xschem takes the .subckt port order from the cell's symbol
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $*.sch
	@grep -q '^\.ends' $@ || { echo "$@: netlist cut off"; rm -f $@; exit 1; }

# the calibration logic as the kit's cell transistors, for the pd bench: the stock flow's synthesis
# (a short TMPDIR, since abc hangs on a long one), then one SPICE line a cell
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
build/logic/selquad_cal.spice: rtl/selquad_cal.sv flow/config.mk flow/selquad_cal.sdc benches/logic_spice.py
	@rm -rf build/logic && mkdir -p build/logic
	TMPDIR=$$(mktemp -d /tmp/sql.XXXX) $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/build/logic/synth SELQUAD_ROOT=$(CURDIR) NUM_CORES=1 synth > build/logic/synth.log 2>&1 \
	  || { tail -20 build/logic/synth.log; exit 1; }
	$(PYTHON) benches/logic_spice.py build/logic/synth/results/ihp-sg13g2/selquad_cal/base/1_2_yosys.v \
	  $(STDCELL_SPICE) $@

# the HBT terminals that the whole-circuit benches save for their largest-VCE figure
build/benches/part_saves.spice: benches/chip.spice benches/hbt_saves.py measure/netlist.py $(NETLISTS) $(wildcard spice/*.spice)
	$(PYTHON) benches/hbt_saves.py benches/chip.spice $@

.NOTPARALLEL:

# the core's drawn cells, from the kit's PCells (KLayout finds SG13_dev through KLAYOUT_PATH), and
# build/gds/core.gds, the two placed as they abut, which doc/layout_core.png shows
KLAYOUT ?= klayout
PYTHON_EXE ?= python3
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/core.py

doc/layout_core.png: layout/plot.py build/gds/core.gds
	$(PYTHON_EXE) layout/plot.py build/gds/core.gds $@ 1200

sim: netlist
	signoff sim signoff/selquad.toml func --corner tt --at fin=16e9
	$(PYTHON) benches/plot_phases.py build/signoff/selquad.sim.func/spec/func/tt_fin_16000000000.0 doc/func_tt.png

# the datasheet's plots from a whole signoff run of signoff/selquad.toml (make test, or CI's)
RUN ?= build/signoff/selquad/spec
plots:
	$(PYTHON) benches/plot_phases.py $(RUN)/func/tt_fin_16000000000.0 doc/func_tt.png
	$(PYTHON) benches/plot_wake.py $(RUN)/wake/tt doc/wake_tt.png

# the settled search of the detector error against the held-phase bench, four samples at tt, outside CI
detsearch: netlist
	signoff sim benches/outside_ci.toml detsearch --corner tt --samples 4 --seed 1
	signoff sim signoff/selquad.toml deterr --corner tt --samples 4 --seed 1
	$(PYTHON) benches/detcompare.py

# the trim DAC's steps across the carries of its binary array (codes 0, 7, 8, 15, 16, 23, 24, 31),
# at tt and slow_hot, outside CI; CI's trim reads codes 0, 16 and 31
trimsteps: netlist
	signoff sim benches/outside_ci.toml trimsteps --corner tt,slow_hot

# the model's parameters from block simulations, then the SAR in Icarus: two samples at tt; and the
# model against the whole circuit at eight codes
cal: netlist layout
	signoff sim signoff/selquad.toml cal --corner tt --samples 2 --seed 1

agree: netlist layout
	signoff sim signoff/selquad.toml agree --corner tt --samples 0

# the model against the transistors at every corner, outside CI (about 10 minutes a corner on one
# thread), and the plot of quadrature error against code (model and transistors) for the datasheet.
# agree's windows are sized at tt, so at the slow corners the sim ends on codes that have not
# settled; the plot still follows, and draws those codes as crosses
agree_corners: netlist layout
	-signoff sim signoff/selquad.toml agree --corner tt,slow_cold,slow_hot,fast_hot --samples 0
	$(PYTHON) benches/plot_qerr_code.py doc/qerr_code.png build/signoff/selquad.sim.agree/spec/agree/*

# the calibration logic: the self-checking bench around the model, the reset test on the RTL and
# the flow's synthesised netlist, and the stock OpenROAD flow (build/flow)
logic:
	bash tb/logic.sh

logic_reset:
	bash tb/reset.sh

flow:
	$(PYTHON) tb/flow.py

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration at once, so that core's four corners run beside selquad's benches; each log
# is printed whole once all have ended, and any run that fails fails the target
signoff: netlist layout
	@status=0; runs=; \
	for config in $(CONFIGS); do case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff_$$name.log 2>&1 & runs="$$runs $$!:$$name"; done; \
	for run in $$runs; do wait $${run%%:*} || status=1; cat build/signoff_$${run#*:}.log; done; \
	exit $$status

test: netlist pytest signoff

clean:
	rm -rf build
