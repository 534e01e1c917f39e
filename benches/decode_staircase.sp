lynrow lowest threshold of the decode slice, a staircase on four pixels over five frames
.include $ROOT/benches/include/decode_bench.spice
.include $ROOT/benches/include/decode_staircase_stimulus.spice

.control
set num_threads=1
set xtrtol=7
save v(xslice.clkc) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
tran 1n $&tstop 0 1u
wrdata decisions.txt v(xslice.clkc) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
