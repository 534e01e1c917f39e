lynrow lowest threshold, 32-row staircase
.include $ROOT/benches/include/column_bench.spice
.include $ROOT/benches/include/threshold1_stimulus.spice

.control
set num_threads=1
set xtrtol=7
save v(valid) v(xcol.q1)
tran 1n 20.4u 0 100n
wrdata codes.txt v(valid) v(xcol.q1)
.endc
.end
