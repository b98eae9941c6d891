# Banmira

SIGNOFF ?= signoff
CONFIG := signoff/banmira.toml
TYPICAL_BENCHES := ac step thd power startup noise testmode compliance trim model search seq_rtl
CORNER ?= typical
CROSSING_BENCHES := block_bias block_inbuf core_ac block_window block_freeze ac

.PHONY: all deps seq layout plot plots smoke seq-rtl flow unit typical bench crossings search-runs spectra signoff test clean

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

all: seq layout

# Python packages that the model, the measurement scripts, their tests and the plots import
deps:
	python3 -c 'import numpy, matplotlib' 2>/dev/null || python3 -m pip install --quiet numpy matplotlib
	python3 -c 'import klayout.db' 2>/dev/null || python3 -m pip install --quiet klayout

seq: build/seq.vvp

build/seq.vvp: rtl/banmira_seq.sv rtl/banmira_seq_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# drawn core, from the kit's PCells
layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	$(KLAYOUT) -r layout/core.py

# layout picture for the README, from the built GDS
plot: layout
	$(KLAYOUT) -r layout/plot.py

# datasheet plots of the transistor filter, outside CI
# ac and step run at their rows' corners. Naming the corners with --corner would also judge
# the typical-only rows there and fail.
plots: deps seq layout
	$(SIGNOFF) sim -j 2 $(CONFIG) ac step --out build/plots/corners
	$(SIGNOFF) sim $(CONFIG) testmode --corner typical --out build/plots/typical
	python3 doc/plots.py build/plots doc

# sequencer alone in d_cosim against stand-in comparator outputs
# ngspice lower-cases the path in sim_args, so the deck runs in build/smoke with a relative one.
smoke: seq
	mkdir -p build/smoke
	sed 's#$$ROOT/build/seq.vvp#../seq.vvp#' benches/seq_cosim.inc > build/smoke/seq_cosim.inc
	sed 's#../../benches/seq_cosim.inc#seq_cosim.inc#' tests/cases/seq_smoke.sp > build/smoke/seq_smoke.sp
	cd build/smoke && timeout 60 ngspice -b seq_smoke.sp > seq_smoke.log 2>&1
	@awk '/^(pass_good|fail_high|fail_slow|trim_from_pins|level_moves) = / { seen++; if ($$3 + 0 != 1) bad++; print } \
	  END { if (seen != 5 || bad) { print "smoke: expected pass_good, fail_high, fail_slow, trim_from_pins and level_moves = 1"; exit 1 } }' build/smoke/seq_smoke.log

# sequencer RTL bench and reset test, as signoff's seq_rtl bench runs them
seq-rtl:
	mkdir -p build/seq_rtl
	SIGNOFF_DIR=build/seq_rtl python3 tests/seq_rtl.py

# sequencer through the stock OpenROAD flow and timed at the slow and fast corners
flow:
	flow/run.sh build/flow

# known-answer tests of the project's own measurement code
unit: deps
	python3 -m unittest discover -s tests -p 'test_*.py'

# typical-corner response and results table, in build/signoff/banmira.typical/spec/table.md
typical: deps seq layout
	$(SIGNOFF) sim $(CONFIG) $(TYPICAL_BENCHES) --corner typical --out build/signoff/banmira.typical

# one bench at one corner: make bench BENCH=ac CORNER=slow_cold
bench: deps seq layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# block benches at the crossings of the specified ranges, outside CI (doc/crossings.md)
# The stack deck probes devices inside the core, so it runs on the schematic.
crossings: seq layout
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --out build/crossings
	$(SIGNOFF) sim crossings/crossings.toml stack --schematic --out build/crossings_stack

# the search's launch, fractions, level DAC settling and window check by code, and the search on
# 40 mismatch samples, outside CI (doc/design_notes.md)
CHECK_BENCHES := check0 check1 check2 check3 check4 check5 check6 check7
search-runs: deps seq layout
	$(SIGNOFF) sim -j 4 crossings/search_runs.toml launch --out build/search_runs/launch
	$(SIGNOFF) sim crossings/search_runs.toml fractions trim --corner typical --out build/search_runs/fractions
	$(SIGNOFF) sim crossings/search_runs.toml level_dac --corner slow_cold --out build/search_runs/level_dac
	$(SIGNOFF) sim -j 4 crossings/search_runs.toml $(CHECK_BENCHES) --corner typical --out build/search_runs/check_typical
	$(SIGNOFF) sim -j 4 crossings/search_runs.toml $(CHECK_BENCHES) trim --corner slow_cold --out build/search_runs/check_slow_cold
	$(SIGNOFF) sim -j 4 signoff/banmira.toml search mismatch --corner slow_cold --samples 40 --out build/search_runs/mismatch

# model spectrum and mismatch histograms at 1.08 V (doc/model_*.png, build/spectra/figures.txt), outside CI
spectra: deps layout
	python3 model/spectra.py

signoff: deps seq layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/core.toml

test: deps unit smoke signoff

clean:
	rm -rf build
