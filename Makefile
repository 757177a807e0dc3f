# cam16x15 build, tests and sign-off

PYTHON ?= python3
# the one with the klayout module
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

RTL = rtl/cam_ctrl_cosim.sv rtl/cam_ctrl.sv rtl/cam_ctrl_aon.sv rtl/cam_ctrl_core.sv
GENERATED = cells/cam_array.spice benches/macro_harness.inc benches/margin_column.inc

.PHONY: all rtl generated check-generated lint test func logic signoff clean synth noise-phases crossings error-record energy-record layout layout-plots profile flow flow-report flow-spice

all: rtl generated synth flow-spice layout

# controller for ngspice's d_cosim, through Verilator
# vlnggen takes the base name of its first .v source for the library and wants no header files in
# its folder, so the sources are copied under .v names into a clean folder.
rtl: build/rtl/cam_ctrl_cosim.so

build/rtl/cam_ctrl_cosim.so: $(RTL)
	rm -rf build/rtl && mkdir -p build/rtl/src
	for file in $(RTL); do cp $$file build/rtl/src/$$(basename $$file .sv).v; done
	cd build/rtl && ngspice vlnggen -- --top-module cam_ctrl_cosim $(patsubst rtl/%.sv,src/%.v,$(RTL))
	test -f $@

# the drawn segment and receiver
layout: build/layout/cam_segment.gds build/layout/sl_receiver.gds

build/layout/cam_segment.gds build/layout/sl_receiver.gds &: layout/cam_layout.py
	$(PYTHON_EXE) layout/cam_layout.py build/layout

# the pictures of the drawn blocks in doc/, kept in the repository
layout-plots: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout doc

# netlists and cases written by the generators
generated:
	$(PYTHON) tools/gen_netlists.py
	$(PYTHON) tools/cases.py tests/cases
	$(PYTHON) tools/ctrl_cases.py tests/cases

check-generated:
	rm -rf build/generated && mkdir -p build/generated/cells build/generated/benches
	$(PYTHON) tools/gen_netlists.py build/generated
	$(PYTHON) tools/cases.py build/generated/cases
	$(PYTHON) tools/ctrl_cases.py build/generated/cases
	for file in $(GENERATED); do cmp $$file build/generated/$$file || exit 1; done
	# the converter's test netlists and the flow report's inputs are written by hand
	diff -r -x 'netlist_*' -x 'flow_*' tests/cases build/generated/cases

lint:
	verilator --lint-only -Wall --top-module cam_ctrl_aon rtl/cam_ctrl_aon.sv
	verilator --lint-only -Wall --top-module cam_ctrl_core rtl/cam_ctrl_core.sv
	verilator --lint-only -Wall --top-module cam_ctrl rtl/cam_ctrl.sv rtl/cam_ctrl_aon.sv rtl/cam_ctrl_core.sv
	verilator --lint-only -Wall --top-module cam_ctrl_cosim $(RTL)

test: rtl check-generated lint
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# the main job: the whole macro writes its pattern and searches it
func: all
	$(SIGNOFF) sim signoff/cam.toml func --corner $(CORNER)

signoff: all
	$(SIGNOFF) run signoff/cam.toml
	$(SIGNOFF) run signoff/blocks.toml
	$(SIGNOFF) run signoff/layout.toml

clean:
	rm -rf build

# controller bench in Icarus, with its reset test
logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/logic_tb benches/logic_tb.sv rtl/cam_ctrl.sv rtl/cam_ctrl_aon.sv rtl/cam_ctrl_core.sv
	vvp -n build/logic/logic_tb

# Outside CI: the noise bench with the wave's edges at four phases of the cycle, at ss_cold and
# ff_hot (8 runs, about 4 CPU-hours). Results go in the design notes' noise phase record.
noise-phases: all
	$(SIGNOFF) run benches/sweeps/noise_phases.toml

# Outside CI: every macro bench at tt and ss_cold, run to its window of two clock cycles and then one
# time point a step through it, for the profiles in "Bench costs": accepted and rejected points,
# Newton iterations and the least step in each tenth of the cycle, and each run's totals up to the
# window's end (build/profile/phases.txt); a missing run fails. BENCH:START:STOP in clock periods of
# 10 ns, so the timing bench's 150 MHz runs, which signoff starts too, are not read. func steps through
# two searches: through its last write (21 to 23) both runs stopped on "timestep too small" at 214 ns,
# where the same deck runs through without the steps.
PROFILE_WINDOWS ?= func:24:26 sleep:8:10 noise:9:11 power:8:10 timing:5:7 ratio:8:10 margin:1:3
PROFILE_BENCHES = $(foreach window,$(PROFILE_WINDOWS),$(firstword $(subst :, ,$(window))))
JOBS ?= 8

profile: all
	rm -rf build/profile && mkdir -p build/profile
	$(PYTHON) tools/sim_cost.py config signoff/cam.toml build/profile/profile.toml
	for window in $(PROFILE_WINDOWS); do set -- $$(echo $$window | tr : ' '); \
	    $(PYTHON) tools/sim_cost.py deck benches/$$1.sp build/profile/$$1.sp $$2 $$3 || exit 1; done
	-$(SIGNOFF) sim build/profile/profile.toml $(filter-out margin,$(PROFILE_BENCHES)) \
	    --corner tt,ss_cold -j $(JOBS) --out build/profile/runs
	-$(SIGNOFF) sim build/profile/profile.toml margin --corner tt,ss_cold --samples 2 -j $(JOBS) \
	    --out build/profile/runs_margin
	status=0; for bench in $(PROFILE_BENCHES); do \
	    for corner in tt ss_cold; do folders=$$(find build/profile/runs build/profile/runs_margin -type d \
	        \( -path "*/$$bench/$$corner" -o -path "*/$$bench/$${corner}_sample_1" \) | sort); \
	        [ -n "$$folders" ] || { echo "== $$bench $$corner: no run"; status=1; }; \
	        for folder in $$folders; do echo "== $$folder"; \
	            $(PYTHON) tools/sim_cost.py phases $$folder/profile_steps.txt || status=1; \
	            $(PYTHON) tools/sim_cost.py report $$folder/run.log || status=1; \
	    done; done; done > build/profile/phases.txt 2>&1; cat build/profile/phases.txt; exit $$status

# Outside CI: the error record, 40 searches with supply noise at ss_cold on each of two mismatch
# samples (about one CPU-hour). The result goes in the records, beside the model's error rate.
error-record: all
	$(SIGNOFF) run benches/sweeps/error_record.toml

# Outside CI: the model's energy per search against the macro's at tt for 0, 4, 8 and 16 words that
# match segment one (about half a CPU-hour). The result goes in the records.
energy-record: all
	$(SIGNOFF) run benches/sweeps/energy_record.toml

# Outside CI: each block bench at the crossings of the specification's ranges (about 40 CPU-minutes).
# Results go in the design notes' crossings record.
crossings:
	$(SIGNOFF) run benches/sweeps/crossings.toml

# controller in kit cells, each half a design of its own, then SPICE
# cam_ctrl, the two halves in one netlist, is for the controller energy bench, and the always-on
# half alone for its block benches. The sleep bench takes the routed halves (flow-spice).
SYNTH_MODULES ?= cam_ctrl_core cam_ctrl_aon cam_ctrl
SYNTH_SOURCES ?= rtl/cam_ctrl.sv rtl/cam_ctrl_core.sv rtl/cam_ctrl_aon.sv

synth: $(SYNTH_MODULES:%=build/synth/%.spice)

build/synth/%.spice: $(SYNTH_SOURCES) flow/config.mk flow/constraint.sdc flow/synth.sh tools/netlist_spice.py
	flow/synth.sh $* $(SYNTH_SOURCES)

# controller through the stock flow to 6_final, both halves side by side (flow/run.sh)
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK = build/flow
FLOW_MODULES = cam_ctrl_core cam_ctrl_aon
FLOW_CORNERS = slow fast
FLOW_REPORTS = $(FLOW_WORK)/reports/ihp-sg13g2
FLOW_LOGS = $(FLOW_WORK)/logs/ihp-sg13g2

flow: $(FLOW_WORK)/routed

$(FLOW_WORK)/routed: rtl/cam_ctrl_core.sv rtl/cam_ctrl_aon.sv flow/run.sh flow/route.mk flow/cam_ctrl.sdc \
        flow/make_tracks.tcl flow/fastroute.tcl flow/keep_cells.tcl
	FLOW_HOME=$(FLOW_HOME) flow/run.sh >&2

# the routed halves in SPICE, with their clock trees and without wires, and the sleep bench's harness
FLOW_RESULTS = $(FLOW_WORK)/results/ihp-sg13g2

flow-spice: $(FLOW_WORK)/sleep_harness.inc

$(FLOW_WORK)/sleep_harness.inc: $(FLOW_MODULES:%=$(FLOW_WORK)/%.spice) tools/gen_netlists.py
	$(PYTHON) tools/gen_netlists.py --sleep-harness $(FLOW_WORK)

$(FLOW_WORK)/%.spice: $(FLOW_WORK)/routed tools/netlist_spice.py
	$(PYTHON) tools/netlist_spice.py --top $* $(FLOW_RESULTS)/$*/base/6_final.v $@

# routed figures: OpenSTA at each Liberty corner, one loaded at a time, with a 5% derate
flow-report: flow
	rm -rf $(FLOW_WORK)/sta && mkdir -p $(FLOW_WORK)/sta
	for module in $(FLOW_MODULES); do for corner in $(FLOW_CORNERS); do \
	    MODULE=$$module CORNER=$$corner WORK=$(FLOW_WORK) FLOW_HOME=$(FLOW_HOME) \
	        openroad -exit -no_init -no_splash -threads 1 flow/sta.tcl > $(FLOW_WORK)/sta/$$module.$$corner.log 2>&1 \
	        || { echo "timing of $$module at $$corner failed: $(FLOW_WORK)/sta/$$module.$$corner.log" >&2; exit 1; }; \
	done; done
	$(PYTHON) tools/flow_report.py \
	    $(foreach module,$(FLOW_MODULES),--drc $(module)=$(FLOW_REPORTS)/$(module)/base/5_route_drc.rpt \
	        --route-log $(module)=$(FLOW_LOGS)/$(module)/base/5_2_route.log \
	        $(foreach corner,$(FLOW_CORNERS),--sta $(module):$(corner)=$(FLOW_WORK)/sta/$(module).$(corner).log))
