lynrow decode over mismatch, four pixels of a slice read a frame after their reset
.include $ROOT/benches/include/decode_bench.spice
.include $ROOT/benches/include/decode_mismatch_stimulus.spice

.control
set num_threads=1
set xtrtol=7
save v(xslice.clkc) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
save v(xslice.outp1) v(xslice.outn1) v(xslice.outp2) v(xslice.outn2)
tran 1n $&tstop 0 1u
wrdata decisions.txt v(xslice.clkc) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
wrdata margins.txt v(xslice.clkc) v(xslice.outp1) v(xslice.outn1) v(xslice.outp2) v(xslice.outn2)
.endc
.end
