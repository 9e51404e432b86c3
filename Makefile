# furtwin build, benches and checks

SIGNOFF ?= signoff
IVERILOG ?= iverilog
TCLSH ?= tclsh
CONFIG := signoff/furtwin.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

LOGIC := build/logic/sequencer_cosim.vvp
IVFLAGS := -g2012 -Wall -Wno-timescale

.PHONY: all typ tank spur check tests review crossed suppression clean core core-gds core-netlist core-png \
	logic logic-bench flow plots plot-bead datasheet-table model model-bead model-count

all: $(LOGIC)

# The file with the timescale comes first, so that the RTL takes it.
build/logic/sequencer_cosim.vvp: benches/sequencer_cosim.sv rtl/mode_sequencer.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s sequencer_cosim -o $@ $^

# sequencer bench, reset test and stock flow, printing the figures that signoff judges
logic-bench:
	@mkdir -p build/logic
	$(TCLSH) scripts/logic.tcl > build/logic/summary.txt || { cat build/logic/summary.txt; exit 1; }
	@cat build/logic/summary.txt

flow:
	@mkdir -p build
	$(TCLSH) scripts/flow.tcl > build/flow_summary.txt || { cat build/flow_summary.txt; exit 1; }
	@cat build/flow_summary.txt

logic: logic-bench flow

# whole macro at typical, both modes, on the extracted core
typ: $(LOGIC) core-netlist
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --samples 0 --out build/typ > build/typ.log \
		|| { cat build/typ.log; exit 1; }
	@grep -E '^(f_low_ghz|f_high_ghz|ratio|amp_low_mv|amp_high_mv|count_low|count_high|div_low|div_high|p_low_mw|p_high_mw) ' \
		build/typ/spec/macro/tt/post.log build/typ/spec/macro/tt/run.log -h

# core and first divider stages at typical, both modes
tank:
	$(SIGNOFF) sim $(CONFIG) tank --corner tt --samples 0 --out build/tank

# 20 mV at 20 MHz on the divider supply, every corner
spur:
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) spur --corner $$corner --out build/spur_$$corner || exit 1; \
	done

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSED_BENCHES := bias gm_ac gates divider regulator tank
CROSSED_CORNERS := ss_cold_rclow ff_hot_lv ff_hot_lv_rclow ff_cold_rchigh ff_hot_rchigh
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
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) gates --corner $$corner --out build/review_gates_$$corner || exit 1; \
	done

# mode selection at codes 0, 4 and 7 and the passive loss ratio, every corner, recorded outside CI
SUPPRESSION_CORNERS := $(CORNERS)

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

# datasheet curves from a signoff run's spec folder
# The en time, the spur window and the ten samples are those of the tank and spur benches in
# signoff/furtwin.toml. The extraction checks the en time and the window against the figures that
# those benches printed, so a change there fails here rather than shifting a curve.
GNUPLOT ?= gnuplot
RUN ?= build/signoff/furtwin/spec
OUT ?= doc/plots
BEAD ?= build/model_bead.dat
PLOT_DATA := build/plot_data
PLOT_SCRIPTS := doc/plots

# A gnuplot warning (a skipped file or column) fails the plot as well as an error.
define plot
$(GNUPLOT) -c $(PLOT_SCRIPTS)/$(1).gp $(PLOT_DATA) $(OUT)/$(1).png.part 2> $(PLOT_DATA)/$(1).log \
	&& test ! -s $(PLOT_DATA)/$(1).log \
	|| { cat $(PLOT_DATA)/$(1).log; rm -f $(OUT)/$(1).png.part; exit 1; }
mv $(OUT)/$(1).png.part $(OUT)/$(1).png
endef

plots:
	rm -rf $(PLOT_DATA)
	mkdir -p $(PLOT_DATA) $(OUT)
	$(TCLSH) scripts/plot_data.tcl startup $(RUN) $(PLOT_DATA) 5.003e-9
	$(call plot,startup)
	$(TCLSH) scripts/plot_data.tcl supply $(RUN) $(PLOT_DATA)
	$(call plot,supply)
	$(TCLSH) scripts/plot_data.tcl ratio $(RUN) $(PLOT_DATA) 10
	$(call plot,ratio)
	$(TCLSH) scripts/plot_data.tcl spur $(RUN) $(PLOT_DATA) 62e-9 200e-9
	$(call plot,spur)
	@ls -l $(OUT)/*.png

# the datasheet's table of every row by corner, from a signoff run's figures
datasheet-table:
	$(TCLSH) scripts/datasheet_table.tcl $(RUN)/values.csv doc/datasheet.rst \
		signoff/furtwin.limits.toml signoff/furtwin.toml

# the model's bead response, after make model-bead
plot-bead:
	mkdir -p $(PLOT_DATA) $(OUT)
	$(TCLSH) scripts/plot_data.tcl bead $(BEAD) $(RUN) $(PLOT_DATA)
	$(call plot,bead)

# Verilog-A tank, compiled from source, and the model bench at typical
OPENVAF ?= openvaf
MODEL := build/model/furtwin_tank.osdi

$(MODEL): model/furtwin_tank.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

model: $(MODEL)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/model_tt

# bead response of the model fitted at typical, 0.03 to 30 pH
model-bead: model
	$(TCLSH) scripts/model_bead.tcl build/model_tt/spec/model/tt/tank_model.spice $(MODEL) build/model_bead.dat

# alternating count sequence of the model fitted at typical through the sequencer, 16 windows
model-count: model build/logic/sequencer_cosim.vvp
	$(TCLSH) scripts/model_count.tcl build/model_tt/spec/model/tt/tank_model.spice $(MODEL) \
		build/logic/sequencer_cosim.vvp 16 build/model_count > build/model_count.txt
	@cat build/model_count.txt

tests:
	$(TCLSH) tests/scripts/all.tcl
	$(TCLSH) tests/bench/bead_linear.tcl

check: tests core-netlist $(MODEL) $(LOGIC)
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
