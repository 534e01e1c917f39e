lynrow logic cosimulation smoke test

.param vdd=1.8
.options gmin=1e-15
.csparam half={vdd/2}

.include $ROOT/spice/logic.spice
.include $ROOT/benches/include/chip_clock.spice

vvdd vdd 0 {vdd}
vrstn rstn 0 pwl(0 0 100n 0 101n {vdd})
vwake wake 0 pwl(0 0 25u 0 25.001u {vdd} 25.1u {vdd} 25.101u 0)

* comparator levels with a bubble at q3
rq1 vdd q1 10k
rq2 vdd q2 10k
rq3 q3 0 10k
rq4 vdd q4 10k
rq5 q5 0 10k
rq6 q6 0 10k
rq7 q7 0 10k

xclock wake busy clk chip_clock
.include $ROOT/benches/include/logic_burst.spice

.control
set num_threads=1
save v(rstn) v(wake) v(busy) v(valid) v(clkc) v(sel0) v(sel1) v(bin0) v(bin1) v(bin2)
tran 0.1n 26.6u

* a failed measure keeps the value set here
let t_reset = -1
let t_flush = -1
let t_sleep = -1
let t_wake = -1
let t_release = -1
let t_valid = -1
let t_row0 = -1
let t_row1 = -1
let clkc_width = -1
let level0 = -1
let level1 = -1
let level2 = -1

meas tran t_reset when v(rstn)=$&half rise=1
meas tran t_flush when v(sel0)=$&half rise=1
meas tran t_sleep when v(busy)=$&half fall=1
meas tran t_wake when v(wake)=$&half rise=1
meas tran t_release when v(busy)=$&half rise=1 td=25u
meas tran t_valid when v(valid)=$&half rise=1 td=25u
meas tran t_row0 when v(sel0)=$&half rise=1 td=25u
meas tran t_row1 when v(sel1)=$&half rise=1 td=25u
meas tran clkc_width trig v(clkc) val=$&half rise=1 td=25u targ v(clkc) val=$&half fall=1 td=25u
meas tran level0 find v(bin0) when v(valid)=$&half fall=1 td=25u
meas tran level1 find v(bin1) when v(valid)=$&half fall=1 td=25u
meas tran level2 find v(bin2) when v(valid)=$&half fall=1 td=25u

let found = t_reset gt 0 and t_flush gt 0 and t_sleep gt 0 and t_wake gt 0 and t_release gt 0 and t_valid gt 0
let found = found and t_row0 gt 0 and t_row1 gt 0 and clkc_width gt 0 and level0 ge 0 and level1 ge 0 and level2 ge 0
if found eq 0
  echo "error: a measure found nothing"
  quit 1
end

let flush_start_us = (t_flush - t_reset) * 1e6
let power_on_us = (t_sleep - t_reset) * 1e6
let release_ns = (t_release - t_wake) * 1e9
let first_valid_ns = (t_valid - t_wake) * 1e9
let row_ns = (t_row1 - t_row0) * 1e9
let clkc_ns = clkc_width * 1e9
let code = (level0 gt half) + 2 * (level1 gt half) + 4 * (level2 gt half)
echo "flush_start_us = $&flush_start_us"
echo "power_on_us = $&power_on_us"
echo "release_ns = $&release_ns"
echo "first_valid_ns = $&first_valid_ns"
echo "row_ns = $&row_ns"
echo "clkc_ns = $&clkc_ns"
echo "code = $&code"

* q1 q2 q4 high with q3 low encodes to 3
let ok = code eq 3 and abs(row_ns - 250) lt 1 and first_valid_ns gt 390 and first_valid_ns lt 408
if ok eq 0
  echo "error: smoke figures out of range"
  quit 1
end
.endc
.end
