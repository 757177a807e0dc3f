# cam16x15 build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

RTL = rtl/cam_ctrl.sv rtl/cam_ctrl_cosim.sv
GENERATED = cells/cam_array.spice benches/macro_harness.inc benches/margin_column.inc

.PHONY: all rtl generated check-generated lint test func logic signoff clean synth

all: rtl generated

# controller for ngspice's d_cosim, through Verilator
# vlnggen takes the base name of its first .v source for the library and wants no header files in
# its folder, so the sources are copied under .v names into a clean folder.
rtl: build/rtl/cam_ctrl_cosim.so

build/rtl/cam_ctrl_cosim.so: $(RTL)
	rm -rf build/rtl && mkdir -p build/rtl/src
	cp rtl/cam_ctrl_cosim.sv build/rtl/src/cam_ctrl_cosim.v
	cp rtl/cam_ctrl.sv build/rtl/src/cam_ctrl.v
	cd build/rtl && ngspice vlnggen -- --top-module cam_ctrl_cosim src/cam_ctrl_cosim.v src/cam_ctrl.v
	test -f $@

# netlists and cases written by the generators
generated:
	$(PYTHON) tools/gen_netlists.py
	$(PYTHON) tools/cases.py tests/cases

check-generated:
	rm -rf build/generated && mkdir -p build/generated/cells build/generated/benches
	$(PYTHON) tools/gen_netlists.py build/generated
	$(PYTHON) tools/cases.py build/generated/cases
	for file in $(GENERATED); do cmp $$file build/generated/$$file || exit 1; done
	diff -r tests/cases build/generated/cases

lint:
	verilator --lint-only -Wall rtl/cam_ctrl.sv
	verilator --lint-only -Wall --top-module cam_ctrl_cosim rtl/cam_ctrl_cosim.sv rtl/cam_ctrl.sv

test: rtl check-generated lint
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# the main job: the whole macro writes its pattern and searches it
func: all
	$(SIGNOFF) sim signoff/cam.toml func --corner $(CORNER)

signoff: all
	$(SIGNOFF) run signoff/cam.toml
	$(SIGNOFF) run signoff/blocks.toml

clean:
	rm -rf build

# controller bench in Icarus, with its reset test
logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/logic_tb benches/logic_tb.sv rtl/cam_ctrl.sv
	vvp -n build/logic/logic_tb

# controller in kit cells: each module a design of its own, then SPICE for the benches
SYNTH_MODULES ?= cam_ctrl
SYNTH_SOURCES ?= rtl/cam_ctrl.sv

synth: $(foreach module,$(SYNTH_MODULES),build/synth/$(module).spice)

build/synth/%.spice: $(SYNTH_SOURCES) flow/config.mk flow/constraint.sdc flow/synth.sh tools/netlist_spice.py
	flow/synth.sh $* $(SYNTH_SOURCES)
