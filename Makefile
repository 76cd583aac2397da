BUILD := build
DWA_BUILD := $(BUILD)/dwa

VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
PYTHON ?= python3
# the Python that has KLayout's pya module and loads the kit's PCells
PYTHON_EXE ?= python3

DWA_RTL := rtl/dwa.sv
DWA_TB := tests/dwa/dwa_tb.sv
DWA_RESET_TB := tests/dwa/dwa_reset_tb.sv

# A failing tool prints its own log to stderr, so that stdout keeps only the figures.
run_logged = $(1) > $(2) 2>&1 || { cat $(2) >&2; exit 1; }

VIN_FS ?= 0.3

.PHONY: build dwa_cosim dwa_tb dwa_lint dwa_flow dwa_flow_png model_sim test modulator layout extracted layout_png crossings clean

build: dwa_cosim dwa_flow model_sim layout extracted

# LOGIC
dwa_cosim: $(DWA_BUILD)/dwa.so

# vlnggen names the library after a .v source and finds no name in a .sv one, so the
# RTL is compiled from a copy. Verilator still parses it as SystemVerilog.
$(DWA_BUILD)/dwa.so: $(DWA_RTL)
	@rm -rf $(DWA_BUILD)/cosim
	@mkdir -p $(DWA_BUILD)/cosim
	@cp $(DWA_RTL) $(DWA_BUILD)/cosim/dwa.v
	@cd $(DWA_BUILD)/cosim && $(call run_logged,$(NGSPICE) -- vlnggen -Wall dwa.v,vlnggen.log)
	@test -f $(DWA_BUILD)/cosim/dwa.so || { cat $(DWA_BUILD)/cosim/vlnggen.log >&2; exit 1; }
	@cp $(DWA_BUILD)/cosim/dwa.so $@

dwa_lint: $(DWA_RTL)
	@mkdir -p $(DWA_BUILD)
	@$(call run_logged,$(VERILATOR) --lint-only -Wall $(DWA_RTL),$(DWA_BUILD)/lint.log)

$(DWA_BUILD)/tb/Vdwa_tb: $(DWA_RTL) $(DWA_TB)
	@rm -rf $(DWA_BUILD)/tb
	@mkdir -p $(DWA_BUILD)/tb
	@$(call run_logged,$(VERILATOR) --binary --timing --timescale 1ns/1ps -j 2 --top-module dwa_tb -Mdir $(DWA_BUILD)/tb $(DWA_RTL) $(DWA_TB),$(DWA_BUILD)/tb.log)

$(DWA_BUILD)/reset_tb.vvp: $(DWA_RTL) $(DWA_RESET_TB)
	@mkdir -p $(DWA_BUILD)
	@$(call run_logged,$(IVERILOG) -g2012 -s dwa_reset_tb -o $@ $(DWA_RTL) $(DWA_RESET_TB),$(DWA_BUILD)/reset_tb.log)

dwa_tb: dwa_lint $(DWA_BUILD)/tb/Vdwa_tb $(DWA_BUILD)/reset_tb.vvp
	@$(call run_logged,$(DWA_BUILD)/tb/Vdwa_tb,$(DWA_BUILD)/tb_run.log)
	@$(call run_logged,$(VVP) -n $(DWA_BUILD)/reset_tb.vvp,$(DWA_BUILD)/reset_tb_run.log)
	@grep -h '^[a-z_]* = ' $(DWA_BUILD)/tb_run.log $(DWA_BUILD)/reset_tb_run.log

# PLACE AND ROUTE
# rtl/dwa.sv through the stock OpenROAD flow on sg13g2_stdcell, about two minutes on one core
FLOW_HOME ?= /opt/orfs/flow
DWA_FLOW := $(BUILD)/dwa_flow
DWA_FLOW_FILES := $(wildcard flow/dwa/*)
DWA_FLOW_RESULTS := $(DWA_FLOW)/results/ihp-sg13g2/dwa/base
DWA_FLOW_REPORTS := $(DWA_FLOW)/reports/ihp-sg13g2/dwa/base

dwa_flow: $(DWA_FLOW_RESULTS)/6_final.odb

# The flow's own make would keep its stale stages, so a changed source clears the folder
# and starts again from synthesis. Its stages run one after another (-j 1) also when this make
# runs with -j, since the flow's makefile does not order them for parallel jobs.
$(DWA_FLOW_RESULTS)/6_final.odb: $(DWA_RTL) $(DWA_FLOW_FILES)
	@rm -rf $(DWA_FLOW)
	@mkdir -p $(DWA_FLOW)
	@$(call run_logged,$(MAKE) -j 1 --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/dwa/config.mk) WORK_HOME=$(abspath $(DWA_FLOW)) finish,$(DWA_FLOW)/flow.log)
	@test -s $@ || { echo "dwa_flow: the flow left no $@" >&2; exit 1; }

# the committed picture of the routed logic, from the one that the flow saves
dwa_flow_png: dwa_flow
	@$(PYTHON) scripts/flow_image.py $(DWA_FLOW_REPORTS)/final_all.webp.png doc/img/dwa_layout.png --size 600

# LAYOUT
# int1 drawn from circuits/*.sp by the kit's PCells; signoff/int1.toml checks it
INT1_GDS := $(BUILD)/gds/int1.gds
INT1_NETLIST := $(BUILD)/netlist/int1.spice

layout: $(INT1_GDS)

# int1 extracted by signoff (capacitance only), each drawn MOS back to one multi-finger device
extracted: $(INT1_NETLIST)

$(INT1_NETLIST): $(INT1_GDS) scripts/merge_fingers.py
	@mkdir -p $(dir $@)
	@$(call run_logged,signoff extract signoff/int1.toml int1 -D netlist= --out $(BUILD)/signoff/extract,$(BUILD)/netlist/extract.log)
	@$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/int1.spice -o $@

$(INT1_GDS): scripts/layout_int1.py $(wildcard circuits/*.sp)
	@mkdir -p $(dir $@)
	@$(call run_logged,$(PYTHON_EXE) scripts/layout_int1.py -o $@,$(BUILD)/gds/int1.log)

# the committed picture of the layout
layout_png: $(INT1_GDS)
	@$(call run_logged,$(PYTHON_EXE) scripts/layout_int1.py -o $(INT1_GDS) --png doc/img/int1_layout.png,$(BUILD)/gds/int1_png.log)

# MODEL
# the real-number model in Verilator, built in build/model by its own runner
model_sim:
	@$(PYTHON) -c "from sigma import model; model.build()"

# TESTS
test: dwa_cosim
	$(PYTHON) -m pytest -q tests

# WHOLE MODULATOR
# one DC input at the typical corner, about half an hour of CPU time
modulator: dwa_cosim extracted
	signoff sim signoff/tailorsigma.toml modulator_dc --corner tt --at vin_fs=$(VIN_FS)

# CROSSINGS
# the shortest bench of each block at the crossings of the ranges, outside CI; the report is
# build/signoff/crossings/report.json and the table spec/table.md beside it
crossings: dwa_cosim
	signoff run crossings/crossings.toml --out $(BUILD)/signoff/crossings

clean:
	rm -rf $(DWA_BUILD) $(DWA_FLOW) $(BUILD)/gds $(BUILD)/extracted $(BUILD)/netlist
