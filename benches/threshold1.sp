lynrow lowest threshold, one pixel of the column read 22 times
.include $ROOT/spice/column.spice
.include $ROOT/benches/include/column_slice.spice
.include $ROOT/benches/include/chip_clock.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* chgtol below the few fC on the latch nodes, which the default step control crosses in two or
* three steps at ff_hot and so decides near balance by its steps (design notes)
.options gmin=1e-15 method=gear klu chgtol=1e-16
.param cdiode=10.44f
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/threshold1_stimulus.spice

xslice vdd 0 vrefa vrefl iref sel rst vrd clampl azl cinl trkl clkcl pdl holdl q1 q2 q3 q4 q5 q6 q7 pix
+ column_slice

* The chip clock drives nothing but its breakpoints, so that the slice takes its time steps on
* the clock edges in every row as the co-simulated column does. Without them the settling tails
* of the column line are stepped over and T1 reads about 230 e- high at tt.
xclock clockon 0 clk chip_clock

.control
set num_threads=1
set xtrtol=7
save v(xslice.clkc) v(q1)
tran 1n $&tstop 0 100n
wrdata decisions.txt v(xslice.clkc) v(q1)
.endc
.end
