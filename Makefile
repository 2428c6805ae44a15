PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

# drawn schematics are their own source; the other leaf cells are typed out of xschem/src
DRAWN := inbuf divider outbuf bias sequencer gilbert detfilt strongarm sampler_load
TYPED := $(basename $(notdir $(wildcard xschem/src/*.cir)))
CELLS := $(DRAWN) $(TYPED)
SCHEMATICS := $(TYPED:%=xschem/%.sch)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist schematics layout sim test pytest signoff detsearch trimsteps cal agree logic logic_reset flow clean

all: netlist

schematics: $(SCHEMATICS)

# the trim DAC's regular array is typed out by a script, committed beside its output
xschem/src/trimdac.cir: xschem/src/make_trimdac.py
	$(PYTHON) $<

xschem/%.sch: xschem/src/%.cir xschem/make_schematic.py
	$(PYTHON) xschem/make_schematic.py $<

# one xschem at a time: parallel starts can exit 1 with no netlist
netlist: $(NETLISTS) build/benches/part_saves.spice

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $*.sch
	@grep -q '^\.ends' $@ || { echo "$@: netlist cut off"; rm -f $@; exit 1; }

# the HBT terminals that the whole-circuit benches save for their largest-VCE figure
build/benches/part_saves.spice: benches/chip.spice benches/hbt_saves.py measure/netlist.py $(NETLISTS) $(wildcard spice/*.spice)
	$(PYTHON) benches/hbt_saves.py benches/chip.spice $@

.NOTPARALLEL:

# the core's drawn cells, from the kit's PCells (KLayout finds SG13_dev through KLAYOUT_PATH);
KLAYOUT ?= klayout
PYTHON_EXE ?= python3
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/core.py

doc/layout_core.png: layout/plot.py build/gds/divider.gds
	$(PYTHON_EXE) layout/plot.py build/gds/divider.gds $@ 900

sim: netlist
	signoff sim signoff/selquad.toml func --corner tt --at fin=16e9
	$(PYTHON) benches/plot_phases.py build/signoff/selquad.sim.func/spec/func doc/func_tt.png

# the settled search of the detector error against the held-phase bench, four samples at tt, outside CI
detsearch: netlist
	signoff sim benches/outside_ci.toml detsearch --corner tt --samples 4 --seed 1
	signoff sim signoff/selquad.toml deterr --corner tt --samples 4 --seed 1
	$(PYTHON) benches/detcompare.py

# the trim DAC's steps across the carries of its binary array (codes 0, 7, 8, 15, 16, 23, 24, 31),
# at tt and slow_hot, outside CI; CI's trim reads codes 0, 16 and 31
trimsteps: netlist
	signoff sim benches/outside_ci.toml trimsteps --corner tt,slow_hot

# the calibration logic: the self-checking bench around the model, the reset test on the RTL and
# the flow's synthesised netlist, and the stock OpenROAD flow (build/flow)
# the model's parameters from block simulations, then the SAR in Icarus: two samples at tt; and the
# model against the whole circuit at eight codes
cal: netlist layout
	signoff sim signoff/selquad.toml cal --corner tt --samples 2 --seed 1

agree: netlist layout
	signoff sim signoff/selquad.toml agree --corner tt --samples 0

logic:
	bash tb/logic.sh

logic_reset:
	bash tb/reset.sh

flow:
	$(PYTHON) tb/flow.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	@for config in $(CONFIGS); do case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; done

test: netlist pytest signoff

clean:
	rm -rf build
