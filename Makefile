# AreTuneReadSlice build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
PYTHON ?= python3
CORNER ?= typical

.PHONY: all deps cells rtl lane test signoff clean

all: cells rtl

# Python packages the lane script and the tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest cocotb

# netlist leaf cells
cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells $<
	@test -s $@

# compile the logic for d_cosim
rtl: build/rtl/tune_counter.vvp

build/rtl/tune_counter.vvp: rtl/tune_counter.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# tuning loop at 49.5 and 50.5 percent word clock duty with a 10 mV comparator offset (recorded, no row)
.PHONY: tune-duty
tune-duty: build/cells/replica.spice rtl
	signoff sim signoff/slice.toml tune --corner typical --at wclk_duty=0.495,0.505 --at comparator_offset=0.01 --out build/signoff/tune-duty

# typical transistor lane
lane: deps all
	signoff sim signoff/slice.toml lane --corner $(CORNER)

test: deps all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/slice.toml

clean:
	rm -rf build
