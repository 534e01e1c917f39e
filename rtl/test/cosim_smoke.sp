lynrow logic cosimulation smoke test

.param vdd=1.8
.options gmin=1e-15
.csparam half={vdd/2}

.include $ROOT/spice/logic.spice
.include $ROOT/benches/include/chip_clock.spice

vvdd vdd 0 {vdd}
vrstn rstn 0 pwl(0 0 100n 0 101n {vdd})
vwake wake 0 pwl(0 0 9u 0 9.001u {vdd} 9.1u {vdd} 9.101u 0)

* comparator levels with a bubble at q3
rq1 vdd q1 10k
rq2 vdd q2 10k
rq3 q3 0 10k
rq4 vdd q4 10k
rq5 q5 0 10k
rq6 q6 0 10k
rq7 q7 0 10k

xclock wake busy clk chip_clock
xlogic vdd 0 clk rstn wake q1 q2 q3 q4 q5 q6 q7
+ seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 seln13
+ seln14 seln15 seln16 seln17 seln18 seln19 seln20 seln21 seln22 seln23 seln24 seln25 seln26
+ seln27 seln28 seln29 seln30 seln31 seln32 seln33 seln34 seln35 seln36 seln37 seln38 seln39
+ seln40 seln41 seln42 seln43 seln44 seln45 seln46 seln47 seln48 seln49 seln50 seln51 seln52
+ seln53 seln54 seln55 seln56 seln57 seln58 seln59 seln60 seln61 seln62 seln63 rstn0 rstn1
+ rstn2 rstn3 rstn4 rstn5 rstn6 rstn7 rstn8 rstn9 rstn10 rstn11 rstn12 rstn13 rstn14 rstn15
+ rstn16 rstn17 rstn18 rstn19 rstn20 rstn21 rstn22 rstn23 rstn24 rstn25 rstn26 rstn27 rstn28
+ rstn29 rstn30 rstn31 rstn32 rstn33 rstn34 rstn35 rstn36 rstn37 rstn38 rstn39 rstn40 rstn41
+ rstn42 rstn43 rstn44 rstn45 rstn46 rstn47 rstn48 rstn49 rstn50 rstn51 rstn52 rstn53 rstn54
+ rstn55 rstn56 rstn57 rstn58 rstn59 rstn60 rstn61 rstn62 rstn63 vrdn0 vrdn1 vrdn2 vrdn3 vrdn4
+ vrdn5 vrdn6 vrdn7 vrdn8 vrdn9 vrdn10 vrdn11 vrdn12 vrdn13 vrdn14 vrdn15 vrdn16 vrdn17 vrdn18
+ vrdn19 vrdn20 vrdn21 vrdn22 vrdn23 vrdn24 vrdn25 vrdn26 vrdn27 vrdn28 vrdn29 vrdn30 vrdn31
+ vrdn32 vrdn33 vrdn34 vrdn35 vrdn36 vrdn37 vrdn38 vrdn39 vrdn40 vrdn41 vrdn42 vrdn43 vrdn44
+ vrdn45 vrdn46 vrdn47 vrdn48 vrdn49 vrdn50 vrdn51 vrdn52 vrdn53 vrdn54 vrdn55 vrdn56 vrdn57
+ vrdn58 vrdn59 vrdn60 vrdn61 vrdn62 vrdn63 rst vrd az cin trk clkc pd hold busy valid bin0
+ bin1 bin2
+ logic vvp="$ROOT/build/rtl/lynrow_logic.vvp"

.control
set num_threads=1
save v(rstn) v(wake) v(busy) v(valid) v(clkc) v(seln0) v(seln1) v(bin0) v(bin1) v(bin2)
tran 0.1n 10.2u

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
meas tran t_flush when v(seln0)=$&half fall=1
meas tran t_sleep when v(busy)=$&half fall=1
meas tran t_wake when v(wake)=$&half rise=1
meas tran t_release when v(busy)=$&half rise=1 td=9u
meas tran t_valid when v(valid)=$&half rise=1 td=9u
meas tran t_row0 when v(seln0)=$&half fall=1 td=9u
meas tran t_row1 when v(seln1)=$&half fall=1 td=9u
meas tran clkc_width trig v(clkc) val=$&half rise=1 td=9u targ v(clkc) val=$&half fall=1 td=9u
meas tran level0 find v(bin0) when v(valid)=$&half fall=1 td=9u
meas tran level1 find v(bin1) when v(valid)=$&half fall=1 td=9u
meas tran level2 find v(bin2) when v(valid)=$&half fall=1 td=9u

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
let ok = code eq 3 and abs(row_ns - 250) lt 1 and first_valid_ns gt 375 and first_valid_ns lt 392
if ok eq 0
  echo "error: smoke figures out of range"
  quit 1
end
.endc
.end
