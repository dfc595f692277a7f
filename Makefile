# AreTuneReadSlice build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
PYTHON ?= python3
CORNER ?= typical

.PHONY: all deps cells rtl layout plots-layout logic flow lane test signoff clean

all: cells rtl layout

# Python packages the lane script and the tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest cocotb

# netlist leaf cells
cells: $(NETLISTS)

# a hierarchical sheet also depends on its parts under cells/CELL/
.SECONDEXPANSION:
build/cells/%.spice: cells/%.sch cells/%.sym $$(wildcard cells/$$*/*.sch cells/$$*/*.sym)
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells $<
	@test -s $@

# draw the CTLE in Magic from the kit's device cells
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/ctle.gds

build/layout/ctle.gds: layout/ctle.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/ctle.log 2>&1 || (tail -20 build/layout/ctle.log; exit 1)
	@grep -q "wrote build/layout/ctle.gds" build/layout/ctle.log || (tail -20 build/layout/ctle.log; exit 1)

# picture of the drawn CTLE
plots-layout: doc/plots/ctle_layout.png

doc/plots/ctle_layout.png: layout/plot.py build/layout/ctle.gds
	$(PYTHON_EXE) layout/plot.py build/layout/ctle.gds $@

# compile the logic for d_cosim, and the whole byte to check that it compiles
rtl: build/rtl/tune_ctrl.vvp build/rtl/trim_top.vvp build/rtl/byte_ctrl.vvp

build/rtl/tune_ctrl.vvp: rtl/tune_ctrl.sv rtl/tune_select.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s tune_ctrl -o $@ $^

build/rtl/byte_ctrl.vvp: $(wildcard rtl/*.sv)
	@mkdir -p build/rtl
	iverilog -g2012 -s byte_ctrl -o $@ $^

# trim bench driver around the training sequencer and its checkers, for d_cosim
build/rtl/trim_top.vvp: benches/trim/trim_top.sv rtl/threshold_search.sv rtl/training_sequencer.sv rtl/prbs7_checker.sv rtl/prbs7.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# closed-loop cases of the logic around the byte model, and its reset test
logic: deps rtl
	$(PYTHON) tb/logic_bench.py

# tuning loop at 49.5 and 50.5 percent word clock duty with a 10 mV comparator offset (recorded, no row)
.PHONY: tune-duty
tune-duty: build/cells/replica.spice rtl
	signoff sim signoff/slice.toml tune --corner typical --at wclk_duty=0.495,0.505 --at comparator_offset=0.01 --out build/signoff/tune-duty

# each block's shortest bench at the crossed corners, outside CI (recorded, failures too)
CROSSED_COMMON := slow_cold,fast_hot_low,slow_fets_fast_passives_cold
CROSSED := channel:slow_cold,fast_hot_low,slow_fets_fast_passives_hot,fast_fets_slow_passives_hot_low \
	pad_esd:slow_cold,fast_hot_low,slow_fets_fast_passives_hot,fast_fets_slow_passives_hot_low \
	term:slow_cold,fast_hot_low,slow_fets_fast_passives_cold_high,fast_fets_slow_passives_hot_low \
	wdrv:slow_cold,fast_hot_low,slow_fets_fast_passives_cold_high,fast_fets_slow_passives_hot_low \
	ctle:slow_cold,fast_hot_low,slow_fets_fast_passives_hot,fast_fets_slow_passives_hot_low \
	ctle_saturation:slow_cold,fast_hot_low,slow_fets_fast_passives_hot,fast_fets_slow_passives_hot_low \
	slicer:$(CROSSED_COMMON),fast_fets_slow_passives_hot_low \
	slicer_dac:$(CROSSED_COMMON),fast_fets_slow_passives_hot_low \
	dfe_sel:$(CROSSED_COMMON),fast_fets_slow_passives_cold \
	strobe_path:$(CROSSED_COMMON),fast_fets_slow_passives_cold \
	strobe_dly:$(CROSSED_COMMON),fast_fets_slow_passives_cold \
	demux:$(CROSSED_COMMON),fast_fets_slow_passives_cold \
	tune:$(CROSSED_COMMON),fast_fets_slow_passives_hot_low \
	bias:$(CROSSED_COMMON),fast_fets_slow_passives_hot_low

.PHONY: crossed
crossed: all
	@status=0; for run in $(CROSSED); do \
	  bench=$${run%%:*}; corners=$${run#*:}; \
	  echo "crossed: $$bench at $$corners"; \
	  signoff sim benches/crossed/crossed.toml $$bench --corner $$corners -j 2 --out build/signoff/crossed/$$bench || status=1; \
	done; exit $$status

# redrawn sheets against the labelled sheets they replaced, compared as graphs by netgen (outside CI)
LABELLED := 6466a72
REDRAWN := dfe_sel clk_buf strobe_dly
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

.PHONY: sheets-compare
sheets-compare: $(REDRAWN:%=build/cells/%.spice)
	@mkdir -p build/compare/labelled $(HOME)/.xschem
	@status=0; for cell in $(REDRAWN); do \
	  git show $(LABELLED):cells/$$cell.sch > build/compare/labelled/$$cell.sch || exit 1; \
	  git show $(LABELLED):cells/$$cell.sym > build/compare/labelled/$$cell.sym || exit 1; \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/compare/labelled build/compare/labelled/$$cell.sch > /dev/null || exit 1; \
	  netgen -batch lvs "build/compare/labelled/$$cell.spice $$cell" "build/cells/$$cell.spice $$cell" \
	    $(NETGEN_SETUP) build/compare/$$cell.out > build/compare/$$cell.log 2>&1; \
	  if grep -q "Circuits match uniquely" build/compare/$$cell.out && ! grep -qi "property errors" build/compare/$$cell.out; \
	  then echo "sheets-compare: $$cell matches the labelled sheet"; \
	  else echo "sheets-compare: $$cell differs, see build/compare/$$cell.out"; status=1; fi; \
	done; exit $$status

# byte logic through the stock OpenROAD flow on sky130hd
flow:
	$(PYTHON) flow/flow.py

# typical transistor lane
lane: deps all
	signoff sim signoff/slice.toml lane --corner $(CORNER)

test: deps all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/slice.toml
	signoff run signoff/ctle.toml

clean:
	rm -rf build
