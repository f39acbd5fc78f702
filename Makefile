# fagbolo-integrator column readout

CORNER ?= tt_3v3_27
CONFIG := signoff/fbi_column.toml
PYTHON ?= python3

.PHONY: all rtl layout func test sim seq-check overlap plots crossings flow model-records settling kick playback clean

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS := fbi_ota fbi_switches fbi_capbank
STANDALONE := fbi_lvlshift fbi_bias
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: rtl layout

rtl: build/rtl/fbi_seq.vvp build/rtl/fbi_seq_deck.vvp

build/rtl/fbi_seq.vvp: rtl/fbi_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The column decks start from a solved operating point, with the store already at its null and the bias
# filter in, so their sequencer keeps a 64-cycle first auto-zero and raises FILT after 8 cycles.
build/rtl/fbi_seq_deck.vvp: rtl/fbi_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -P fbi_seq.AZ_FIRST_CYCLES=64 -P fbi_seq.FILTER_CYCLES=8 -o $@ $<

# drawn blocks, the core that places them, then the shifter and bias that sit outside it; the GDS goes to
# build/layout, never into git
layout: $(BLOCKS:%=build/layout/%.gds) build/layout/fbi_core.gds $(STANDALONE:%=build/layout/%.gds) \
  build/netlist/fbi_bias.spice

# Magic writes the reference npn without its selft=0, and at -40 C the HBT's self-heating then turns NaN, so
# the column simulates the bias from signoff's own extraction with that parameter put back.
build/netlist/fbi_bias.spice: build/layout/fbi_bias.gds
	mkdir -p build/netlist
	signoff extract signoff/fbi_bias.toml fbi_bias
	sed -E 's/^(X\S+ .* npn13g2 .*)$$/\1 selft=0/I' build/extracted/fbi_bias.spice > $@
	grep -qi 'npn13g2 .*selft=0' $@

build/layout/%.gds: layout/%.tcl
	$(MAGIC) $<

build/layout/fbi_ota.gds build/layout/fbi_bias.gds: layout/resistor_markers.py
build/layout/fbi_ota.gds build/layout/fbi_bias.gds build/layout/fbi_lvlshift.gds: layout/devices.tcl
build/layout/fbi_core.gds: $(BLOCKS:%=build/layout/%.gds)

# whole column with its sequencer at one corner, held outputs printed
func: rtl
	mkdir -p build/run
	$(PYTHON) tools/run_deck.py bench/func.sp $(CORNER) build/run/func_$(CORNER) > build/run/func_$(CORNER).log
	cd build/run/func_$(CORNER) && SIGNOFF_DIR=. $(PYTHON) ../../../bench/post/column.py func

# one bench at one corner through signoff, as CI judges it: make sim BENCH=noise CORNER=ff_3v6_85
sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every configuration in signoff/, each run whole
test: rtl layout
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# datasheet plots from the last signoff run of the column, and the drawn core and bias from their GDS
PYTHON_EXE ?= python3
plots: layout
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots/make_plots.py build/signoff/fbi_column/spec
	$(PYTHON_EXE) doc/plots/layout_png.py build/layout/fbi_core.gds doc/plots/core_layout.png 600
	$(PYTHON_EXE) doc/plots/layout_png.py build/layout/fbi_bias.gds doc/plots/bias_layout.png 600

# skim source and bias at the crossings of the specification's ranges, outside CI
CROSSINGS := x_ss_3v6_m40 x_ff_3v0_85 x_ss_bcs_3v0_m40 x_ff_wcs_3v6_85
crossings:
	mkdir -p build/run
	for corner in $(CROSSINGS); do for deck in skim_dc bias_dc startup; do \
	  out=build/run/$${deck}_$$corner; \
	  $(PYTHON) tools/run_deck.py $$(ls bench/$$deck.sp bench/block/$$deck.sp 2>/dev/null) $$corner $$out > /dev/null || exit 1; \
	  echo "$$corner $$deck: $$(grep -E '^[a-z_0-9]+ = ' $$out/run.log | tr '\n' ' ')"; \
	done; done

# sequencer through the kit's OpenROAD flow, its three figures, then the PNG of the routed layout
flow:
	bash flow/run.sh
	$(PYTHON_EXE) doc/plots/layout_png.py --layers $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp \
	  build/flow/results/ihp-sg13g2/fbi_seq/base/6_final.gds doc/plots/sequencer_routed.png 600

# model records outside CI: the model's parameters from block decks at one corner, then a linearity sweep of
# 41 currents a range and the range ratio over g_m and C_L
model-records: rtl layout
	signoff sim $(CONFIG) model_range --corner $(CORNER)
	$(PYTHON) model/records.py build/signoff/fbi_column.sim.model_range/spec/model_range/$(CORNER)/command.log \
	  build/records_$(CORNER) | tee build/records_$(CORNER).md

# records outside CI: eight zero lines for the store's settling (make settling CORNER=ss_3v0_m40, or SEED=N
# SAMPLES=1 for a mismatch sample at tt), and the store's step at each AZ edge on the schematic
SAMPLES ?= 0
SEED ?= 0
settling: rtl layout
	signoff sim bench/records.toml settle --corner $(CORNER) --samples $(SAMPLES) --seed $(SEED) \
	  --out build/signoff/settle_$(CORNER)_$(SEED)

kick: rtl
	mkdir -p build/run
	$(PYTHON) tools/run_deck.py bench/kick.sp $(CORNER) build/run/kick_$(CORNER) > build/run/kick_$(CORNER).log
	cd build/run/kick_$(CORNER) && $(PYTHON) ../../../bench/post/kick.py

# the column benches that play the sequencer back take its edges from an Icarus run of the RTL
playback:
	$(PYTHON) tools/playback.py

clean:
	rm -rf build

# sequencer bench, failing on any failed check
seq-check:
	mkdir -p build
	bash tb/run.sh seq > build/seq_check.log
	grep -q '^failures = 0$$' build/seq_check.log || { grep FAIL build/seq_check.log; exit 1; }

# func and offset with the bolometer pulse ending 60 ns early and late, at one corner
overlap: rtl
	mkdir -p build/run
	for bench in func offset; do for shift in -60n 60n; do \
	  out=build/run/$${bench}_shift$${shift}_$(CORNER); \
	  $(PYTHON) tools/run_deck.py bench/$$bench.sp $(CORNER) $$out --param tshift=$$shift > $$out.log || exit 1; \
	  (cd $$out && SIGNOFF_DIR=. SIGNOFF_CORNER=$(CORNER) $(PYTHON) ../../../bench/post/column.py $$bench) || exit 1; \
	done; done
