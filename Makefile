# furtwin build, benches and checks

SIGNOFF ?= signoff
IVERILOG ?= iverilog
VVP ?= vvp
TCLSH ?= tclsh
CONFIG := signoff/furtwin.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LOGIC := build/logic/sequencer_cosim.vvp build/logic/mode_sequencer_tb.vvp
IVFLAGS := -g2012 -Wall -Wno-timescale

.PHONY: all typ tank spur check tests review clean

all: $(LOGIC)

# The file with the timescale comes first, so that the RTL takes it.
build/logic/sequencer_cosim.vvp: benches/sequencer_cosim.sv rtl/mode_sequencer.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s sequencer_cosim -o $@ $^

build/logic/mode_sequencer_tb.vvp: tests/rtl/mode_sequencer_tb.sv rtl/mode_sequencer.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s mode_sequencer_tb -o $@ $^

# whole macro at typical, both modes
typ: build/logic/sequencer_cosim.vvp
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --samples 0 --out build/typ > build/typ.log
	@grep -E '^(f_low_ghz|f_high_ghz|ratio|amp_low_mv|amp_high_mv|count_low|count_high|div_low|div_high|p_low_mw|p_high_mw) ' \
		build/typ/spec/macro/tt/post.log build/typ/spec/macro/tt/run.log -h

# core and first divider stages at typical, both modes
tank:
	$(SIGNOFF) sim $(CONFIG) tank --corner tt --samples 0 --out build/tank

# 20 mV at 20 MHz on the divider supply, every corner
spur:
	for corner in tt ss_cold ss_hot ff_cold; do \
		$(SIGNOFF) sim $(CONFIG) spur --corner $$corner --out build/spur_$$corner || exit 1; \
	done

# mode-gate on-resistance, a design review run that gates nothing
review:
	for corner in tt ss_cold ss_hot ff_cold; do \
		$(SIGNOFF) sim $(CONFIG) gates --corner $$corner --out build/review_gates_$$corner || exit 1; \
	done

tests: $(LOGIC)
	$(TCLSH) tests/scripts/all.tcl
	$(TCLSH) tests/bench/bead_linear.tcl
	$(VVP) -n build/logic/mode_sequencer_tb.vvp

check: tests
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
