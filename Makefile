# Banmira

SIGNOFF ?= signoff
CONFIG := signoff/banmira.toml
TYPICAL_BENCHES := ac step thd power startup noise testmode
CORNER ?= typical

.PHONY: all seq typical bench signoff test clean

all: seq

seq: build/seq.vvp

build/seq.vvp: rtl/banmira_seq.sv rtl/banmira_seq_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# typical-corner response and results table, in build/signoff/banmira.typical/spec/table.md
typical: seq
	$(SIGNOFF) sim $(CONFIG) $(TYPICAL_BENCHES) --corner typical --out build/signoff/banmira.typical

# one bench at one corner: make bench BENCH=ac CORNER=slow_cold
bench: seq
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: seq
	$(SIGNOFF) run $(CONFIG)

test: signoff

clean:
	rm -rf build
