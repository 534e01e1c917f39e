.include $ROOT/spice/logic.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/include/chip_clock.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* chgtol below the few fC on the latch nodes, which the default step control crosses in two or
* three steps at ff_hot and so decides near balance by its steps (design notes)
.options gmin=1e-15 method=gear klu chgtol=1e-16
.param cdiode=10.44f
.include $ROOT/benches/include/supplies.spice

* chip clock, reset and wake
rrstn rstnsrc rstn 1k
rwake wakesrc wake 1k
xclock wake busy clk chip_clock

.include $ROOT/benches/include/column_instance.spice
