# furtwin build, benches and checks

SIGNOFF ?= signoff
IVERILOG ?= iverilog
VVP ?= vvp
TCLSH ?= tclsh
CONFIG := signoff/furtwin.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LOGIC := build/logic/sequencer_cosim.vvp build/logic/mode_sequencer_tb.vvp
IVFLAGS := -g2012 -Wall -Wno-timescale

.PHONY: all typ tank spur check tests review crossed suppression clean core core-gds core-netlist core-png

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

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSED_BENCHES := bias gm_ac gates divider tank
CROSSED_CORNERS := ss_cold_rclow ff_hot_lv ff_cold_rchigh
crossed:
	@mkdir -p build/crossed
	@rm -f build/crossed/summary.txt
	@for corner in $(CROSSED_CORNERS); do \
		for bench in $(CROSSED_BENCHES); do \
			$(SIGNOFF) sim benches/crossed.toml $$bench --corner $$corner --samples 0 -j 1 \
				--out build/crossed/$${bench}_$$corner > build/crossed/$${bench}_$$corner.log 2>&1 \
				|| echo "$$bench $$corner: signoff sim failed" >> build/crossed/summary.txt; \
			grep -E "^$$bench $$corner:|^row " build/crossed/$${bench}_$$corner.log >> build/crossed/summary.txt; \
		done; \
	done
	@cat build/crossed/summary.txt

# mode-gate on-resistance, a design review run that gates nothing
review:
	for corner in tt ss_cold ss_hot ff_cold; do \
		$(SIGNOFF) sim $(CONFIG) gates --corner $$corner --out build/review_gates_$$corner || exit 1; \
	done

# mode selection at codes 0, 4 and 7 and the passive loss ratio, every corner, recorded outside CI
SUPPRESSION_CORNERS := tt ss_cold ss_hot ff_cold

# one row a figure, one column a corner, the corner taken from the log's folder
SUPPRESSION_TABLE := \
	/^(win|growth_sel|growth_unsel|seed_unsel|loss_ratio)_[a-z0-9_]* = / { \
		count = split(FILENAME, parts, "/"); \
		if (!($$1 in seen)) { seen[$$1] = 1; order[++rows] = $$1 } \
		value[$$1, parts[count - 1]] = $$3 \
	} \
	END { \
		columns = split(corners, names, " "); \
		printf "%-32s", "figure"; \
		for (c = 1; c <= columns; c++) printf " %9s", names[c]; \
		printf "\n"; \
		for (r = 1; r <= rows; r++) { \
			printf "%-32s", order[r]; \
			for (c = 1; c <= columns; c++) printf " %9s", ((order[r], names[c]) in value) ? value[order[r], names[c]] : "-"; \
			printf "\n" \
		} \
	}

suppression:
	@mkdir -p build
	for corner in $(SUPPRESSION_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) suppression --corner $$corner --samples 0 -j 1 --out build/suppression_$$corner || exit 1; \
		$(SIGNOFF) sim $(CONFIG) loss --corner $$corner --samples 0 -j 1 --out build/suppression_loss_$$corner || exit 1; \
	done
	awk -v corners="$(SUPPRESSION_CORNERS)" '$(SUPPRESSION_TABLE)' \
		$(foreach corner,$(SUPPRESSION_CORNERS),build/suppression_$(corner)/spec/suppression/$(corner)/post.log \
			build/suppression_loss_$(corner)/spec/loss/$(corner)/run.log) > build/suppression.txt
	@cat build/suppression.txt

tests: $(LOGIC)
	$(TCLSH) tests/scripts/all.tcl
	$(TCLSH) tests/bench/bead_linear.tcl
	$(VVP) -n build/logic/mode_sequencer_tb.vvp

check: tests core-netlist
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# drawn core: layout, DRC, LVS and the extracted netlist that the benches simulate
MAGIC ?= magic
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic exits 0 after a script error, so the log is checked as well as the GDS.
core-gds:
	@mkdir -p build/layout
	rm -f build/layout/core.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/core.log 2>&1
	@! grep -E '^Error' build/layout/core.log
	@grep -E '^(lead_|core_box)' build/layout/core.log
	@test -s build/layout/core.gds

# the extraction with each device's fingers merged, which the furtwin benches simulate
core-netlist: core-gds
	$(SIGNOFF) extract signoff/core.toml core
	$(TCLSH) scripts/merge_fingers.tcl build/extracted/core.spice build/extracted/core_merged.spice

core: core-gds
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) extract signoff/core.toml core

core-png: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/core_png.py
	$(KLAYOUT_PYTHON) layout/core_png.py build/layout/core.gds $@

clean:
	rm -rf build
