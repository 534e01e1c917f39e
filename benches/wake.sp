lynrow wake after 100 us of sleep, four first rows of one-row bursts
.include $ROOT/benches/include/column_bench.spice
.include $ROOT/benches/include/logic_short.spice
.include $ROOT/benches/include/wake_stimulus.spice

.control
set num_threads=1
set xtrtol=7
save v(busy) v(valid) v(bin0) v(bin1) v(bin2) i(vdd) i(vref) i(viref)
tran 1n $&tstop 0 1u
wrdata codes.txt v(busy) v(valid) v(bin0) v(bin1) v(bin2)

* sleep current over the last sleep, every supply and reference
meas tran isupply avg i(vdd) from=$&sleep_from to=$&sleep_to
meas tran ireference avg i(vref) from=$&sleep_from to=$&sleep_to
meas tran ibias avg i(viref) from=$&sleep_from to=$&sleep_to
let column_sleep_ua = (-isupply - ireference + ibias)*1e6
echo "column_sleep_ua = $&column_sleep_ua"
.endc
.end
