ROOT ?= $(CURDIR)

RTL_SOURCES := rtl/sequencer.sv rtl/encoder.sv rtl/row_driver.sv rtl/lynrow_logic.sv
RTL_BUILD := build/rtl

.PHONY: rtl cosim-smoke

rtl: $(RTL_BUILD)/lynrow_logic.vvp $(RTL_BUILD)/lynrow_logic_short.vvp $(RTL_BUILD)/lynrow_logic_ends.vvp

# d_cosim loads the split-port root, lynrow_logic_cosim
$(RTL_BUILD)/lynrow_logic.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -DLYNROW_COSIM -s lynrow_logic_cosim -o $@ $(RTL_SOURCES)

# one row a burst, for the benches that judge only the first row after a wake
$(RTL_BUILD)/lynrow_logic_short.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -DLYNROW_COSIM -s lynrow_logic_cosim -DLYNROW_ROWS=1 -o $@ $(RTL_SOURCES)

# a burst of 18 rows, for the thresholds bench at both ends of the column
$(RTL_BUILD)/lynrow_logic_ends.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -DLYNROW_COSIM -s lynrow_logic_cosim -DLYNROW_ROWS=18 -o $@ $(RTL_SOURCES)

# The project's includes are pasted in with $ROOT expanded, as signoff does for its decks.
# ngspice hangs when Icarus cannot open the .vvp file, hence the time limit.
cosim-smoke: $(RTL_BUILD)/lynrow_logic.vvp spice/logic.spice benches/include/chip_clock.spice benches/include/logic_burst.spice
	@mkdir -p $(RTL_BUILD)/smoke
	$(PYTHON) -c 'import sys; from lynrow.staircase import inline; print(inline(*sys.argv[1:]))' \
		rtl/test/cosim_smoke.sp $(ROOT) > $(RTL_BUILD)/smoke/cosim_smoke.sp
	cd $(RTL_BUILD)/smoke && timeout 300 ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1 || { tail -n 20 cosim_smoke.log; exit 1; }
	@grep -E '^[a-z_]+ = ' $(RTL_BUILD)/smoke/cosim_smoke.log
