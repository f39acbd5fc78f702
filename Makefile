# fagbolo-integrator column readout

CORNER ?= tt_3v3_27
CONFIG := signoff/fbi_column.toml
PYTHON ?= python3

.PHONY: all rtl func test sim seq-check overlap clean

all: rtl

rtl: build/rtl/fbi_seq.vvp

build/rtl/fbi_seq.vvp: rtl/fbi_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# whole column with its sequencer at one corner, held outputs printed
func: rtl
	mkdir -p build/run
	$(PYTHON) tools/run_deck.py bench/func.sp $(CORNER) build/run/func_$(CORNER) > build/run/func_$(CORNER).log
	cd build/run/func_$(CORNER) && SIGNOFF_DIR=. $(PYTHON) ../../../bench/post/column.py func

# one bench at one corner through signoff, as CI judges it: make sim BENCH=noise CORNER=ff_3v6_85
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: rtl
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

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
	  (cd $$out && SIGNOFF_DIR=. $(PYTHON) ../../../bench/post/column.py $$bench) || exit 1; \
	done; done
