PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp

IVERILOG := iverilog -g2012
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
GATE_MODELS := -DFUNCTIONAL -DUNIT_DELAY=\#0 $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

RTL_BUILD := build/rtl
RTL_TESTS := tb_cdc_ctrl_reset tb_cdc_ctrl_phases tb_cdc_ctrl_cases
TEST_MODELS := tests/rtl/cdc_frontend_model.sv
TEST_DEFINES := -DLOGIC_CASES=\"$(CURDIR)/tests/cases/logic_cases.csv\"

.PHONY: all test pytest signoff model convert trim crossings datasheet-plots rtl rtl-test logic-power flow layout layout-png

all: rtl $(RTL_BUILD)/cdc_ctrl.syn.v layout

# control logic
rtl: $(RTL_BUILD)/cdc_ctrl_cosim.vvp

$(RTL_BUILD)/cdc_ctrl_cosim.vvp: rtl/cdc_ctrl_cosim.sv rtl/cdc_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s cdc_ctrl_cosim -o $@ $^

$(RTL_BUILD)/cdc_ctrl.syn.v: rtl/cdc_ctrl.sv scripts/cdc_ctrl_synth.tcl
	@mkdir -p $(@D)
	yosys -q -l $(RTL_BUILD)/cdc_ctrl_synth.log -c scripts/cdc_ctrl_synth.tcl

# block layouts; magic exits 0 on a script error, so the GDS is the test
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/cdc_intcore.gds build/layout/cdc_comp.gds build/layout/cdc_bias.gds

build/layout/cdc_intcore.gds: layout/cdc_intcore.tcl layout/devices.tcl
	@mkdir -p build
	@rm -f $@
	$(MAGIC) layout/cdc_intcore.tcl < /dev/null > build/layout.log 2>&1
	@test -s $@ || { tail -5 build/layout.log; exit 1; }

build/layout/cdc_comp.gds: layout/cdc_comp.tcl layout/devices.tcl
	@mkdir -p build
	@rm -f $@
	$(MAGIC) layout/cdc_comp.tcl < /dev/null > build/layout_comp.log 2>&1
	@test -s $@ || { tail -5 build/layout_comp.log; exit 1; }

build/layout/cdc_bias.gds: layout/cdc_bias.tcl layout/devices.tcl
	@mkdir -p build
	@rm -f $@
	$(MAGIC) layout/cdc_bias.tcl < /dev/null > build/layout_bias.log 2>&1
	@test -s $@ || { tail -5 build/layout_bias.log; exit 1; }

# pictures of the block layouts for the documents
PYTHON_EXE ?= python3

layout-png: doc/cdc_intcore_layout.png doc/cdc_comp_layout.png doc/cdc_bias_layout.png

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# logic tests, on the RTL and on the synthesised netlist
$(RTL_BUILD)/%.rtl.vvp: tests/rtl/%.sv rtl/cdc_ctrl.sv $(TEST_MODELS)
	@mkdir -p $(@D)
	$(IVERILOG) $(TEST_DEFINES) -s $* -o $@ rtl/cdc_ctrl.sv $(TEST_MODELS) $<

$(RTL_BUILD)/%.gates.vvp: tests/rtl/%.sv $(RTL_BUILD)/cdc_ctrl.syn.v $(TEST_MODELS)
	$(IVERILOG) $(GATE_MODELS) $(TEST_DEFINES) -s $* -o $@ $(RTL_BUILD)/cdc_ctrl.syn.v $(TEST_MODELS) $<

rtl-test: $(foreach test,$(RTL_TESTS),$(RTL_BUILD)/$(test).rtl.vvp $(RTL_BUILD)/$(test).gates.vvp)
	@for image in $^; do echo "$$image"; vvp -n $$image || exit 1; done

logic-power: flow
	python3 scripts/logic_power.py

# the kit's OpenROAD flow on the logic, into build/flow
flow:
	scripts/cdc_ctrl_flow.sh build/flow

# whole test, as CI runs it
test: all pytest signoff

pytest:
	python3 -m pytest -q tests

# signoff runs as many checks side by side as there are cores. Each ngspice run keeps to one thread
# ([spice] options in each configuration), and eight conversions side by side on eight cores took no
# more CPU time each (135 to 139 s) than one alone (153 and 169 s through the demo bench).
SIGNOFF_JOBS ?= $(shell nproc)

signoff:
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; \
	grep -vE '^\s*(#|$$)' signoff/pending || true; \
	exit $$status

# Every target below runs benches on the drawn blocks' extracted netlists, so it builds the layouts
# first. Run by hand, each lets three ngspice runs of a bench go side by side.
HAND_JOBS := IMPCDC_JOBS=3

# the converter model on its block runs at typical
model: layout
	$(HAND_JOBS) signoff sim signoff/impcdc.toml model --corner tt

# one conversion at typical, Kx = +0.25
convert: rtl layout
	signoff sim signoff/impcdc.toml demo --corner tt --samples 0

# production trim on transistors at typical, recorded in doc/trim_typical.txt
trim: rtl layout
	$(HAND_JOBS) signoff sim signoff/impcdc.toml trim --corner tt --out build/trim > build/trim.log
	cat build/trim.log
	{ echo "make trim: signoff sim signoff/impcdc.toml trim --corner tt, on transistors; the last line of its output names the blocks that were simulated as schematics"; cat build/trim.log; \
	  echo; echo "codes read"; cat build/trim/spec/trim/tt/codes.csv; \
	  echo; echo "trim result"; cat build/trim/spec/trim/tt/trim.txt; } > doc/trim_typical.txt

# block benches and trimmed conversions at the crossings of the ranges, recorded in doc/crossings.txt
crossings: rtl layout
	$(HAND_JOBS) python3 scripts/crossings.py --jobs 2

# curves of the datasheet, from the model at typical and one transistor conversion at Kx = +0.25
# A missed row makes signoff sim exit 1, and the curves are still wanted then, so its status is
# ignored; the plot script stops on any file that the runs did not leave.
DATASHEET_BUILD := build/datasheet

datasheet-plots: rtl layout
	rm -rf $(DATASHEET_BUILD)/model $(DATASHEET_BUILD)/demo
	-$(HAND_JOBS) signoff sim signoff/impcdc.toml model --corner tt --out $(DATASHEET_BUILD)/model
	-signoff sim signoff/impcdc.toml demo --corner tt --samples 0 --out $(DATASHEET_BUILD)/demo
	python3 scripts/datasheet_plots.py
