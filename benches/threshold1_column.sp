lynrow lowest threshold on the whole column, rows 0 to 31 of a burst a frame after a burst
.include $ROOT/benches/include/column_bench.spice
.include $ROOT/benches/include/logic_burst.spice
.include $ROOT/benches/include/threshold1_column_stimulus.spice

.control
set num_threads=1
set xtrtol=7
save v(valid) v(q1)
tran 1n 143.7u 0 1u
wrdata codes.txt v(valid) v(q1)
.endc
.end
