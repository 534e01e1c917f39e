.include $ROOT/spice/column.spice
.include $ROOT/benches/include/decode_slice.spice
.include $ROOT/benches/include/chip_clock.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* chgtol below the few fC on the latch nodes, which the default step control crosses in two or
* three steps at ff_hot and so decides near balance by its steps (design notes)
.options gmin=1e-15 method=gear klu chgtol=1e-16
.param cdiode=10.44f
.include $ROOT/benches/include/supplies.spice

xslice vdd 0 vrefa vrefl iref sel0 sel1 sel2 sel3 rst0 rst1 rst2 rst3 vrd0 vrd1 vrd2 vrd3
+ clampl azl cinl trkl clkcl pdl holdl q1 q2 q3 q4 q5 q6 q7 pix0 pix1 pix2 pix3 decode_slice

* breakpoints on the chip clock edges in the rows, as in the threshold1 slice
xclock clockon 0 clk chip_clock
