# Banmira

SIGNOFF ?= signoff
CONFIG := signoff/banmira.toml
TYPICAL_BENCHES := ac step thd power startup noise testmode
CORNER ?= typical

.PHONY: all seq smoke typical bench signoff test clean

all: seq

seq: build/seq.vvp

build/seq.vvp: rtl/banmira_seq.sv rtl/banmira_seq_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# sequencer alone in d_cosim against stand-in comparator outputs
# ngspice lower-cases the path in sim_args, so the deck runs in build/smoke with a relative one.
smoke: seq
	mkdir -p build/smoke
	sed 's#$$ROOT/build/seq.vvp#../seq.vvp#' benches/seq_cosim.inc > build/smoke/seq_cosim.inc
	sed 's#../../benches/seq_cosim.inc#seq_cosim.inc#' tests/cases/seq_smoke.sp > build/smoke/seq_smoke.sp
	cd build/smoke && timeout 60 ngspice -b seq_smoke.sp > seq_smoke.log 2>&1
	@awk '/^(pass_good|fail_high|fail_slow) = / { seen++; if ($$3 + 0 != 1) bad++; print } \
	  END { if (seen != 3 || bad) { print "smoke: expected pass_good, fail_high and fail_slow = 1"; exit 1 } }' build/smoke/seq_smoke.log

# typical-corner response and results table, in build/signoff/banmira.typical/spec/table.md
typical: seq
	$(SIGNOFF) sim $(CONFIG) $(TYPICAL_BENCHES) --corner typical --out build/signoff/banmira.typical

# one bench at one corner: make bench BENCH=ac CORNER=slow_cold
bench: seq
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: seq
	$(SIGNOFF) run $(CONFIG)

test: smoke signoff

clean:
	rm -rf build
