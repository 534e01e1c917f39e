PDK_ROOT ?= /opt/pdk
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
LEAKAGE_BUILD := build/leakage

# The kit has no ff Liberty at 85 C, so the leakage is summed at 100 C, the nearest that is not
# cooler. The cells are mapped at typical, as the flow maps them.
MAPPING_LIB := $(HD_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib
LEAKAGE_LIB := $(HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
DONT_USE := -dont_use *probe* -dont_use *lpflow*
ENCODER_SYNTH := read_verilog -sv rtl/encoder.sv; synth -flatten -top encoder; \
	dfflibmap $(DONT_USE) -liberty $(MAPPING_LIB); abc $(DONT_USE) -liberty $(MAPPING_LIB); \
	opt_clean; stat -liberty $(MAPPING_LIB)

.PHONY: flow flow-power leakage

flow:
	flow/run.sh

# tt power of the encoder on the result of the last make flow, outside CI
FLOW_RESULTS := build/flow/orfs/results/sky130hd/lynrow_logic/base
flow-power:
	test -f $(FLOW_RESULTS)/6_final.odb || { echo "flow-power: no routed result, run make flow" >&2; exit 1; }
	FLOW_RESULTS=$(FLOW_RESULTS) TT_LIBERTY=$(MAPPING_LIB) openroad -no_init -exit flow/power.tcl

leakage: $(LEAKAGE_BUILD)/encoder.txt $(LEAKAGE_BUILD)/encoder_power.txt

build: leakage

# per-column part, the encoder and its code register
$(LEAKAGE_BUILD)/encoder.json: rtl/encoder.sv
	@mkdir -p $(@D)
	yosys -q -l $(LEAKAGE_BUILD)/encoder.log -p '$(ENCODER_SYNTH); write_json $@'

$(LEAKAGE_BUILD)/encoder.txt: $(LEAKAGE_BUILD)/encoder.json lynrow/leakage.py
	$(PYTHON) -m lynrow.leakage --netlist $< --top encoder --liberty $(LEAKAGE_LIB) > $@.new
	mv $@.new $@

# switching power during a burst at tt, with the clock at 64 MHz, rst_n held, and every other net
# rising and falling at most once a row (the load strobe does both within a row)
$(LEAKAGE_BUILD)/encoder_power.txt: $(LEAKAGE_BUILD)/encoder.json lynrow/logic_power.py
	$(PYTHON) -m lynrow.logic_power --netlist $< --top encoder --liberty $(MAPPING_LIB) \
		--clock clk --clock-mhz 64 --static rst_n --row-ns 250 --row-transitions 2 --output-load-ff 20 > $@.new
	mv $@.new $@
