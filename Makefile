# rionblsram build

CELLS := bitcell precharge write_driver sense_amp predecoder row_driver boost_generator array_footer power_switch
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

.PHONY: all netlists rtl macro logic flow test crossings clean generated assist

all: netlists rtl layout

netlists: $(NETLISTS) build/netlist/column.spice build/netlist/rionblsram_schematic.spice

# The column with its leaf cells, for its own configuration. The estimated bit-line wires and
# the row-wire tracks are left out, since the drawn column's extraction supplies them.
COLUMN_CELLS := bitcell precharge write_driver sense_amp array_footer
build/netlist/column.spice: spice/column.spice $(COLUMN_CELLS:%=build/netlist/%.spice)
	{ cat $(COLUMN_CELLS:%=build/netlist/%.spice); grep -v '^Cwire_\|^\.include' spice/column.spice; } > $@

# The macro with a schematic copy of the column under its own name, for the energy bench,
# since the write energy is specified on the schematic while the configuration simulates the
# drawn column's extraction. The copy keeps the estimated bit-line wire loads.
build/netlist/rionblsram_schematic.spice: spice/column.spice spice/row_tracks.spice spice/row_decoder.spice spice/rionblsram.spice | build/netlist
	{ echo '* rionblsram with the schematic column, written by make from spice/'; \
	  cat spice/row_tracks.spice; \
	  grep -v '^\.include' spice/column.spice | sed 's/^\.subckt column /.subckt column_schematic /; s/^\.ends column$$/.ends column_schematic/'; \
	  cat spice/row_decoder.spice; \
	  grep -v '^\.include' spice/rionblsram.spice | sed 's/ column$$/ column_schematic/'; } > $@
	grep -q 'column_schematic$$' $@

build/netlist/%.spice: xschem/%.sch | build/netlist
	mkdir -p $(HOME)/.xschem
	cd build/netlist && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/netlist -N $*.spice $(CURDIR)/$<
	test -s $@

build/netlist:
	mkdir -p $@

# repeated deck lines, committed; the tests check that they are current
generated:
	$(PYTHON) benches/generate.py

macro: all
	signoff sim signoff/rionblsram.toml macro --corner tt --samples 0

# sequencer bench and reset test around the model, and the sequencer through the stock flow
logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) flow/flow.py

test: all
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q tests
	signoff run signoff/column.toml -j $(shell nproc)
	signoff run signoff/rionblsram.toml -j $(shell nproc)
	@echo "signoff/pending:"; cat signoff/pending

# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
# Leakage matters only hot, so it runs at the two fast, hot crossings.
CROSSINGS := ss_cold_bcs,sf_cold_bcs,ff_hot_wcs,ff_hot_low
crossings: all
	signoff sim crossings/rionblsram.toml snm write read --corner $(CROSSINGS) -j $(shell nproc) --out build/signoff/crossings
	signoff sim crossings/rionblsram.toml leakage --corner ff_hot_wcs,ff_hot_low -j $(shell nproc) --out build/signoff/crossings_leakage

# The assist's worth, outside CI: write Vmin at sf and ss -40 C with and without the assist, 40 samples,
# the wordline window stretched as each supply needs, and the write margin at 1.0 V.
JOBS ?= $(shell nproc)
ASSIST_POINTS := 1.0:1.6n 0.95:1.6n 0.9:2.4n 0.85:2.4n 0.8:2.4n 0.75:3.2n 0.7:4.8n
assist: all
	rm -rf build/signoff/assist
	mkdir -p build/signoff/assist
	for point in $(ASSIST_POINTS); do \
	  signoff sim signoff/rionblsram.toml write --corner sf,ss --samples 40 --at vdd=$${point%%:*} --at window=$${point##*:} \
	    -j $(JOBS) --out build/signoff/assist/$${point%%:*} > build/signoff/assist/$${point%%:*}.log; \
	done
	signoff sim signoff/rionblsram.toml snm --corner sf,ss --samples 40 --at vdd=1.0 -j $(JOBS) --out build/signoff/assist/trip > build/signoff/assist/trip.log
	$(PYTHON) measure/assist.py build/signoff/assist

clean:
	rm -rf build

rtl: build/rtl/sequencer.vvp build/rtl/macro_driver.vvp build/rtl/sequencer_tb.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
build/rtl/macro_driver.vvp: benches/macro_driver.sv rtl/sequencer.sv benches/sequencer_harness.svh
build/rtl/sequencer_tb.vvp: tests/sequencer_tb.sv rtl/sequencer.sv benches/sequencer_harness.svh

build/rtl/%.vvp:
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(filter %.sv,$^)

# drawn column, from the Magic script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout: build/layout/column.gds

build/layout/column.gds: layout/column.tcl layout/bitcell.tcl layout/util.tcl spice/column.spice
	mkdir -p build/layout
	rm -f $@
	COLUMN_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl
	test -s $@
