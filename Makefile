PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist rtl test loop layout extract clean outside band-sweep delayed-clock mismatch-corners crossings band-steps pdown-presets sim-budget model-sequences datasheet-curves

all: netlist rtl layout extract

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

# Layouts of vco_core and lo_buffer in build/layout
layout: build/layout/vco_core.gds build/layout/lo_buffer.gds

# Magic writes rppd without its EXTBlock (111/0), without which no tool sees a resistor,
# so the layer is copied from each resistor's pSD.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log
	python3 -c "import pya; ly = pya.Layout(); ly.read('$@'); \
	[c.shapes(ly.layer(111, 0)).insert(c.shapes(ly.layer(14, 0))) for c in ly.each_cell() if c.name.startswith('rppd')]; \
	ly.write('$@')"

# Extracted cells for simulation: Magic's extraction through signoff, with the fingers of each
# device merged, so that the loop benches carry 20 core devices and not 308
extract: build/extracted/vco_core_merged.spice build/extracted/lo_buffer_merged.spice

build/extracted/%_merged.spice: build/layout/%.gds build/netlist/%.spice layout/extract.toml layout/merge_fingers.py
	signoff extract layout/extract.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

doc/plots/%_layout.png: build/layout/%.gds measure/plot_layout.py
	python3 measure/plot_layout.py $< $@

# RUNS OUTSIDE CI
# Each writes its runs under build/runs/NAME; the results are recorded in the design notes.
SIM := signoff sim signoff/agrilo.toml
comma := ,
space := $(subst ,, )
BANDS := $(shell seq -s, 0 31)

outside: band-sweep delayed-clock mismatch-corners crossings band-steps pdown-presets model-sequences datasheet-curves

# Every band code at fast_cold, with the window narrowed by 4.2 mV at each reference
band-sweep: all
	$(SIM) loop --corner fast_cold --samples 0 --at band=$(BANDS) --at vref_lo_v=0.3492 --at vref_hi_v=0.3908 -j 8 --out build/runs/band_sweep

# The comparator clock delayed by about 200 ps through two inverters, on a patched copy
delayed-clock: all
	rm -rf build/runs/delayed_clock && mkdir -p build/runs/delayed_clock
	git ls-files | tar -cf - -T - | tar -xf - -C build/runs/delayed_clock
	cd build/runs/delayed_clock && patch -p1 < tests/cases/delayed_comparator_clock.patch && $(MAKE) all && \
	  signoff sim signoff/agrilo.toml loop --corner typical --samples 0 -j 2 --out build/runs/loop

mismatch-corners: all
	$(SIM) loop --corner slow_cold,fast_cold --samples 5 -j 8 --out build/runs/mismatch_corners

crossings: all
	signoff sim benches/crossings.toml coverage core_bias divider converter comparator startup --corner slow_cold,fast_hot_low,slow_cold_bcs,fast_cold_wcs -j 8 --out build/runs/crossings

# One LSB while running, and a jump from band 0 to 31 while en is low
band-steps: all
	$(SIM) band_step --corner typical --at band=15 --at band_next=16 --out build/runs/band_step_lsb
	$(SIM) band_step --corner typical --at band=0 --at band_next=31 --at t_off=105n --at t_on2=155n --at t_step=120n --out build/runs/band_step_jump

pdown-presets: all
	$(SIM) pdown --corner fast_cold --at temp=85 --at state_i=0,1 --at state_q=0,1 -j 4 --out build/runs/pdown_presets

# The model bench at every corner, then 1000 random bursts through the model with its parameters
CORNERS := typical slow_cold slow_hot fast_cold
model-sequences: all build/python.stamp
	$(SIM) model --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 4 --out build/runs/model
	@mkdir -p build/runs/sequences
	iverilog -g2012 -o build/runs/sequences/sequence_bench.vvp -c model/sources.f model/sequence_bench.sv
	for corner in $(CORNERS); do \
	  mkdir -p build/runs/sequences/$$corner; \
	  parameters=build/runs/model/spec/model/$$corner/model_parameters.txt; \
	  vvp -n build/runs/sequences/sequence_bench.vvp +params=$$parameters +bursts=1000 +seed=2024 \
	    +vdd=$$(sed -n 's/^# vdd = //p' $$parameters) +records=build/runs/sequences/$$corner/records.txt \
	    > build/runs/sequences/$$corner/run.log & \
	done; wait
	python3 -m measure.sequences 1000 doc/plots/model_wake_distribution.png $(addprefix build/runs/sequences/,$(addsuffix /records.txt,$(CORNERS)))

# LO frequency at every band code and corner, and active power at five codes
datasheet-curves: all build/python.stamp
	$(SIM) power --corner typical --samples 0 --at band=0,8,16,24,31 -j 3 --out build/runs/power_bands
	$(SIM) band_frequency --corner typical,slow_cold,slow_hot,fast_cold --samples 0 --at band=$(BANDS) -j 3 --out build/runs/band_frequency
	python3 -m measure.plot_datasheet build/runs/band_frequency build/runs/power_bands doc/plots

clean:
	rm -rf build
