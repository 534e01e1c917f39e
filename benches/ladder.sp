ladder taps and settling
.options gmin=1e-15
vdd vdd 0 {vdd}
vref ref 0 {1.1 + 0}
rref ref vref 10
cref vref 0 100p
vpd pdsrc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rpd pdsrc pd 1k
xl vdd vref 0 pd t1 t2 t3 t4 t5 t6 t7 ladder
.control
set num_threads=1
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(vref) i(vref)
tran 0.2n 1.1u
meas tran t1_v find v(t1) at=1u
meas tran t2_v find v(t2) at=1u
meas tran t3_v find v(t3) at=1u
meas tran t4_v find v(t4) at=1u
meas tran t5_v find v(t5) at=1u
meas tran t6_v find v(t6) at=1u
meas tran t7_v find v(t7) at=1u
meas tran t1_150 find v(t1) at=250n
meas tran t7_150 find v(t7) at=250n
meas tran iref find i(vref) at=1u
let current_ua = -iref*1e6
let t1_settle_mv = (t1_150 - t1_v)*1000
let t7_settle_mv = (t7_150 - t7_v)*1000
echo "ladder_current_ua = $&current_ua"
echo "t1_settle_mv = $&t1_settle_mv"
echo "t7_settle_mv = $&t7_settle_mv"
.endc
.end
