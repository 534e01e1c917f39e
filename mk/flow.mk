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

.PHONY: flow leakage

flow:
	flow/run.sh

leakage: $(LEAKAGE_BUILD)/encoder.txt

build: leakage

# per-column part, the encoder and its code register
$(LEAKAGE_BUILD)/encoder.json: rtl/encoder.sv
	@mkdir -p $(@D)
	yosys -q -l $(LEAKAGE_BUILD)/encoder.log -p '$(ENCODER_SYNTH); write_json $@'

$(LEAKAGE_BUILD)/encoder.txt: $(LEAKAGE_BUILD)/encoder.json lynrow/leakage.py
	$(PYTHON) -m lynrow.leakage --netlist $< --top encoder --liberty $(LEAKAGE_LIB) > $@.new
	mv $@.new $@
