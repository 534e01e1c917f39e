.include $ROOT/spice/logic.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/include/chip_clock.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options gmin=1e-15 method=gear klu
.param cdiode=10.44f
.include $ROOT/benches/include/supplies.spice

* chip clock, reset and wake
rrstn rstnsrc rstn 1k
rwake wakesrc wake 1k
xclock wake busy clk chip_clock

.include $ROOT/benches/include/column_instance.spice
