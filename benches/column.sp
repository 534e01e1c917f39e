lynrow column, power-on, a frame and a judged burst
.include $ROOT/benches/include/column_bench.spice
.include $ROOT/benches/include/logic_burst.spice
.include $ROOT/benches/include/column_stimulus.spice

.control
set num_threads=1
set xtrtol=7
save v(valid) v(bin0) v(bin1) v(bin2) v(busy) v(vdd) i(vdd) i(vref) i(viref) v(xcol.clkc) v(xcol.out) v(xcol.t1)
tran 1n 127u 0 1u
wrdata codes.txt v(valid) v(bin0) v(bin1) v(bin2)
wrdata analog.txt v(xcol.clkc) v(xcol.out) v(xcol.t1)
meas tran ivdd avg i(vdd) from=110.2u to=126u
meas tran iref avg i(vref) from=110.2u to=126u
meas tran vsupply avg v(vdd) from=110.2u to=126u
meas tran ibias avg i(viref) from=110.2u to=126u
let column_power_uw = (-ivdd*vsupply - iref*1.1 + ibias*vsupply)*1e6
echo "column_power_uw = $&column_power_uw"
.endc
.end
