lynrow wake after 100 us of sleep, four first-row cases
.include $ROOT/benches/include/column_bench.spice
.include $ROOT/benches/include/wake_stimulus.spice

.control
set num_threads=1
set xtrtol=7
save v(busy) v(valid) v(bin0) v(bin1) v(bin2) v(vdd) i(vdd) i(vref) i(viref)
tran 1n 477.5u 0 100n
wrdata codes.txt v(busy) v(valid) v(bin0) v(bin1) v(bin2)

* sleep current over the last sleep, every supply and reference
meas tran isupply avg i(vdd) from=400u to=470u
meas tran ireference avg i(vref) from=400u to=470u
meas tran ibias avg i(viref) from=400u to=470u
let sleep_current_ua = (-isupply - ireference + ibias)*1e6
echo "sleep_current_ua = $&sleep_current_ua"
.endc
.end
