PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist rtl test loop clean

all: netlist rtl

netlist: $(NETLISTS)

rtl: build/rtl/dcm_ctrl.vvp

build/rtl/dcm_ctrl.vvp: rtl/dcm_ctrl_cosim.sv rtl/dcm_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/python.stamp: requirements.txt
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

test: build/python.stamp
	python3 -m pytest -q tests

# Main job: the loop bench at the typical corner, its figures and the supply and LO plots
loop: all build/python.stamp
	signoff sim signoff/agrilo.toml loop --corner typical --samples 0
	python3 -m measure.plot_loop build/signoff/agrilo.sim.loop/spec/loop doc/plots

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@

clean:
	rm -rf build
