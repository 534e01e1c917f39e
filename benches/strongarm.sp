StrongARM comparators, both input types at every ladder tap
* chgtol below the few fC of charge on the latch nodes: at its default of 10 fC the step control
* let the latch regenerate in two or three 70 ps steps at ff_hot, and the trapezoidal steps then
* chose the decision up to 20 mV from balance (design notes)
.options gmin=1e-15 chgtol=1e-16
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* T3 to T6 as in the column, T1 near the preamplifier outputs, T2, T5 and T7 at the ends of
* the ranges that the two types serve
.param t1=1.090 t2=1.060 t3=1.037 t4=0.997 t5=0.900 t6=0.784 t7=0.461
.param step=1m wide=3m low=0.3 high=1.1
.param period=62.5n edge=100p clock_edge=50p

* supplies, the t1 n cell and the t6 p cell on their own
vdd vdd 0 {vdd}
vdd_n1 vdd_n1 0 {vdd}
vdd_p6 vdd_p6 0 {vdd}
vdd_drive vdd_drive 0 {vdd}

* clock and track as in the column, 1 kohm into a buf_4 for each group of seven cells
* Group a holds the column's cells (n at T1 to T5, p at T6 and T7), group b the other type at each tap.
* Every 62.5 ns TRK falls at 7.8 ns, CLK is high from 15.6 to 23.4 ns and TRK rises as CLK falls.
vclk clk_src 0 pulse(0 {vdd} 15.625n {clock_edge} {clock_edge} 7.7625n {period})
vtrk trk_src 0 pulse({vdd} 0 7.8125n {clock_edge} {clock_edge} 15.5750n {period})
rclk_a clk_src clk_in_a 1k
rclk_b clk_src clk_in_b 1k
rtrk_a trk_src trk_in_a 1k
rtrk_b trk_src trk_in_b 1k
xclk_a clk_in_a 0 0 vdd_drive vdd_drive clk_a sky130_fd_sc_hd__buf_4
xclk_b clk_in_b 0 0 vdd_drive vdd_drive clk_b sky130_fd_sc_hd__buf_4
xtrk_a trk_in_a 0 0 vdd_drive vdd_drive trk_a sky130_fd_sc_hd__buf_4
xtrk_b trk_in_b 0 0 vdd_drive vdd_drive trk_b sky130_fd_sc_hd__buf_4

* ladder taps
vtap1 tap_src1 0 {t1}
vtap2 tap_src2 0 {t2}
vtap3 tap_src3 0 {t3}
vtap4 tap_src4 0 {t4}
vtap5 tap_src5 0 {t5}
vtap6 tap_src6 0 {t6}
vtap7 tap_src7 0 {t7}
rtap1 tap_src1 tap1 20k
rtap2 tap_src2 tap2 20k
rtap3 tap_src3 tap3 20k
rtap4 tap_src4 tap4 20k
rtap5 tap_src5 tap5 20k
rtap6 tap_src6 tap6 20k
rtap7 tap_src7 tap7 20k
ctap1 tap1 0 0.25p
ctap2 tap2 0 0.25p
ctap3 tap3 0 0.25p
ctap4 tap4 0 0.25p
ctap5 tap5 0 0.25p
ctap6 tap6 0 0.25p
ctap7 tap7 0 0.25p

* amplifier output, one copy for each tap
* OUT moves 7.8 ns after TRK rises and then stays for whole decisions. Around its tap it sits
* 1 mV above for three decisions, 1 mV below for three, 3 mV above for two, 3 mV below for two,
* then at the low and high ends of the range, 1 mV below and 1 mV above.
* vtrim1 and vtrim6 shift the first level during the offset search.
.param s3={3*period - 31.25n} s6={6*period - 31.25n} s8={8*period - 31.25n} s10={10*period - 31.25n}
.param s11={11*period - 31.25n} s12={12*period - 31.25n} s13={13*period - 31.25n}
vout1 out_src1 trim1 pwl(0 {t1+step} {s3} {t1+step} {s3+edge} {t1-step} {s6} {t1-step} {s6+edge} {t1+wide} {s8} {t1+wide} {s8+edge} {t1-wide} {s10} {t1-wide} {s10+edge} {low} {s11} {low} {s11+edge} {high} {s12} {high} {s12+edge} {t1-step} {s13} {t1-step} {s13+edge} {t1+step})
vout2 out_src2 0 pwl(0 {t2+step} {s3} {t2+step} {s3+edge} {t2-step} {s6} {t2-step} {s6+edge} {t2+wide} {s8} {t2+wide} {s8+edge} {t2-wide} {s10} {t2-wide} {s10+edge} {low} {s11} {low} {s11+edge} {high} {s12} {high} {s12+edge} {t2-step} {s13} {t2-step} {s13+edge} {t2+step})
vout3 out_src3 0 pwl(0 {t3+step} {s3} {t3+step} {s3+edge} {t3-step} {s6} {t3-step} {s6+edge} {t3+wide} {s8} {t3+wide} {s8+edge} {t3-wide} {s10} {t3-wide} {s10+edge} {low} {s11} {low} {s11+edge} {high} {s12} {high} {s12+edge} {t3-step} {s13} {t3-step} {s13+edge} {t3+step})
vout4 out_src4 0 pwl(0 {t4+step} {s3} {t4+step} {s3+edge} {t4-step} {s6} {t4-step} {s6+edge} {t4+wide} {s8} {t4+wide} {s8+edge} {t4-wide} {s10} {t4-wide} {s10+edge} {low} {s11} {low} {s11+edge} {high} {s12} {high} {s12+edge} {t4-step} {s13} {t4-step} {s13+edge} {t4+step})
vout5 out_src5 0 pwl(0 {t5+step} {s3} {t5+step} {s3+edge} {t5-step} {s6} {t5-step} {s6+edge} {t5+wide} {s8} {t5+wide} {s8+edge} {t5-wide} {s10} {t5-wide} {s10+edge} {low} {s11} {low} {s11+edge} {high} {s12} {high} {s12+edge} {t5-step} {s13} {t5-step} {s13+edge} {t5+step})
vout6 out_src6 trim6 pwl(0 {t6+step} {s3} {t6+step} {s3+edge} {t6-step} {s6} {t6-step} {s6+edge} {t6+wide} {s8} {t6+wide} {s8+edge} {t6-wide} {s10} {t6-wide} {s10+edge} {low} {s11} {low} {s11+edge} {high} {s12} {high} {s12+edge} {t6-step} {s13} {t6-step} {s13+edge} {t6+step})
vout7 out_src7 0 pwl(0 {t7+step} {s3} {t7+step} {s3+edge} {t7-step} {s6} {t7-step} {s6+edge} {t7+wide} {s8} {t7+wide} {s8+edge} {t7-wide} {s10} {t7-wide} {s10+edge} {low} {s11} {low} {s11+edge} {high} {s12} {high} {s12+edge} {t7-step} {s13} {t7-step} {s13+edge} {t7+step})
vtrim1 trim1 0 0
vtrim6 trim6 0 0
rout1 out_src1 out1 5k
rout2 out_src2 out2 5k
rout3 out_src3 out3 5k
rout4 out_src4 out4 5k
rout5 out_src5 out5 5k
rout6 out_src6 out6 5k
rout7 out_src7 out7 5k
cout1 out1 0 0.3p
cout2 out2 0 0.3p
cout3 out3 0 0.3p
cout4 out4 0 0.3p
cout5 out5 0 0.3p
cout6 out6 0 0.3p
cout7 out7 0 0.3p

* comparators
xn1 vdd_n1 0 clk_a trk_a tap1 out1 qn1 strongarm_n
xn2 vdd 0 clk_a trk_a tap2 out2 qn2 strongarm_n
xn3 vdd 0 clk_a trk_a tap3 out3 qn3 strongarm_n
xn4 vdd 0 clk_a trk_a tap4 out4 qn4 strongarm_n
xn5 vdd 0 clk_a trk_a tap5 out5 qn5 strongarm_n
xn6 vdd 0 clk_b trk_b tap6 out6 qn6 strongarm_n
xn7 vdd 0 clk_b trk_b tap7 out7 qn7 strongarm_n
xp1 vdd 0 clk_b trk_b tap1 out1 qp1 strongarm_p
xp2 vdd 0 clk_b trk_b tap2 out2 qp2 strongarm_p
xp3 vdd 0 clk_b trk_b tap3 out3 qp3 strongarm_p
xp4 vdd 0 clk_b trk_b tap4 out4 qp4 strongarm_p
xp5 vdd 0 clk_b trk_b tap5 out5 qp5 strongarm_p
xp6 vdd_p6 0 clk_a trk_a tap6 out6 qp6 strongarm_p
xp7 vdd 0 clk_a trk_a tap7 out7 qp7 strongarm_p

* logic input on every q
.model logic_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
aqn [qn1 qn2 qn3 qn4 qn5 qn6 qn7] [dn1 dn2 dn3 dn4 dn5 dn6 dn7] logic_in
aqp [qp1 qp2 qp3 qp4 qp5 qp6 qp7] [dp1 dp2 dp3 dp4 dp5 dp6 dp7] logic_in
cqn1 qn1 0 5f
cqn2 qn2 0 5f
cqn3 qn3 0 5f
cqn4 qn4 0 5f
cqn5 qn5 0 5f
cqn6 qn6 0 5f
cqn7 qn7 0 5f
cqp1 qp1 0 5f
cqp2 qp2 0 5f
cqp3 qp3 0 5f
cqp4 qp4 0 5f
cqp5 qp5 0 5f
cqp6 qp6 0 5f
cqp7 qp7 0 5f

.control
set num_threads=1
save v(vdd) i(vdd_n1) i(vdd_p6) v(clk_a) v(clk_b)
save v(qn1) v(qn2) v(qn3) v(qn4) v(qn5) v(qn6) v(qn7)
save v(qp1) v(qp2) v(qp3) v(qp4) v(qp5) v(qp6) v(qp7)
save v(xn1.sample_p) v(xn1.sample_n) v(xn2.sample_p) v(xn2.sample_n) v(xn3.sample_p) v(xn3.sample_n)
save v(xn4.sample_p) v(xn4.sample_n) v(xn5.sample_p) v(xn5.sample_n) v(xn6.sample_p) v(xn6.sample_n)
save v(xn7.sample_p) v(xn7.sample_n) v(xp1.sample_p) v(xp1.sample_n) v(xp2.sample_p) v(xp2.sample_n)
save v(xp3.sample_p) v(xp3.sample_n) v(xp4.sample_p) v(xp4.sample_n) v(xp5.sample_p) v(xp5.sample_n)
save v(xp6.sample_p) v(xp6.sample_n) v(xp7.sample_p) v(xp7.sample_n)
tran 20p 875n 0 3n
linearize
let supply = v(vdd)[0]
let half = supply/2
let h = time[1] - time[0]
let period = 62.5n
let clk_rise = 15.625n
let clk_fall = 23.4375n
let decisions = 14

* expected q of each decision, and its kind: 0 first after the operating point, 1 at 1 mV,
* 3 at 3 mV, 9 at an end of the range
compose expected values 0 0 0 1 1 1 0 0 1 1 1 0 1 0
compose kind values 0 1 1 1 1 1 3 3 3 3 9 9 1 1

* every cell at every tap: wrong decisions, settling after CLK, kickback
* Settling is the time q spends on the wrong side of half supply while CLK is high, so a glitch
* counts too. Kickback is the change of sample_p - sample_n over the high CLK phase at 1 mV.
* The summary of each type covers the taps it serves in the column (group a).
foreach type n p
  strcmp other $type p
  let served_errors = 0
  let served_delay = 0
  let served_kick = 0
  foreach tap 1 2 3 4 5 6 7
    let served = 0
    if $other = 0
      if $tap gt 5
        let served = 1
      end
    else
      if $tap lt 6
        let served = 1
      end
    end
    let clock = v(clk_b) lt half
    if served eq 1
      let clock = v(clk_a) lt half
    end
    let q = v(q$type$tap)
    let difference = v(x{$type}{$tap}.sample_p) - v(x{$type}{$tap}.sample_n)
    let errors = 0
    let delay = 0
    let range_delay = 0
    let kick = 0
    let k = 0
    while k < decisions
      let first = floor((k*period + clk_rise - 0.5n)/h)
      let last = floor((k*period + clk_fall)/h)
      let got = q[last] gt half
      if got ne expected[k]
        let errors = errors + 1
      end
      let wrong = q lt half
      if expected[k] eq 0
        let wrong = q gt half
      end
      let settle = (mean(wrong[first,last]) - mean(clock[first,last]))*(last - first)*h
      if kind[k] eq 9
        if settle gt range_delay
          let range_delay = settle
        end
      end
      if kind[k] eq 1
        if settle gt delay
          let delay = settle
        end
        let disturbance = abs(difference[last] - difference[first])
        if disturbance gt kick
          let kick = disturbance
        end
      end
      let k = k + 1
    end
    let delay_ns = delay*1e9
    let range_delay_ns = range_delay*1e9
    let kick_mv = kick*1e3
    echo "{$type}_t{$tap}_errors = $&errors"
    echo "{$type}_t{$tap}_delay_ns = $&delay_ns"
    echo "{$type}_t{$tap}_range_delay_ns = $&range_delay_ns"
    echo "{$type}_t{$tap}_kickback_mv = $&kick_mv"
    if served eq 1
      let served_errors = served_errors + errors
      if delay gt served_delay
        let served_delay = delay
      end
      if kick gt served_kick
        let served_kick = kick
      end
    end
  end
  let served_delay_ns = served_delay*1e9
  let served_kick_mv = served_kick*1e3
  echo "{$type}_errors = $&served_errors"
  echo "{$type}_delay_ns = $&served_delay_ns"
  echo "{$type}_kickback_mv = $&served_kick_mv"
end

* t1 n cell and t6 p cell: hold of q, energy
foreach type n p
  set cell = {$type}6
  strcmp same $type n
  if $same = 0
    set cell = {$type}1
  end
  let q = v(q$cell)
  let low_part = q[floor((clk_fall + 1n)/h),floor((2*period + clk_rise)/h)]
  let high_part = q[floor((3*period + clk_fall + 1n)/h),floor((5*period + clk_rise)/h)]
  let hold = supply - vecmin(high_part)
  if vecmax(low_part) gt hold
    let hold = vecmax(low_part)
  end
  let hold_mv = hold*1e3
  echo "{$type}_hold_mv = $&hold_mv"

  let current = -i(vdd_$cell)
  let energy = supply*mean(current[floor(period/h),floor(5*period/h)])*period
  let leakage = mean(current[floor((period + 40n)/h),floor((period + 60n)/h)])
  let energy_fj = energy*1e15
  let power_uw = (energy + supply*leakage*(250n - period))*4e6*1e6
  echo "{$type}_energy_fj = $&energy_fj"
  echo "{$type}_power_uw = $&power_uw"
end

* offset search on the first decision, t1 n cell and t6 p cell
* OUT sits at its tap plus 1 mV plus the trim, and q at the CLK falling edge halves the interval.
set bottom_n = -32m
set top_n = 32m
set bottom_p = -32m
set top_p = 32m
foreach pass 1 2 3 4 5 6 7 8 9
  destroy all
  let trial_n = ($bottom_n + $top_n)/2
  let trial_p = ($bottom_p + $top_p)/2
  let trim_n = trial_n - 1m
  let trim_p = trial_p - 1m
  alter vtrim1 dc = $&trim_n
  alter vtrim6 dc = $&trim_p
  tran 20p 23.4375n 0 3n
  let half = v(vdd)[0]/2
  let qn = v(qn1)
  let qp = v(qp6)
  let end_n = qn[length(qn) - 1]
  let end_p = qp[length(qp) - 1]
  if end_n gt half
    set bottom_n = $&trial_n
  else
    set top_n = $&trial_n
  end
  if end_p gt half
    set bottom_p = $&trial_p
  else
    set top_p = $&trial_p
  end
end
let n_offset_mv = ($bottom_n + $top_n)/2*1e3
let p_offset_mv = ($bottom_p + $top_p)/2*1e3
echo "n_offset_mv = $&n_offset_mv"
echo "p_offset_mv = $&p_offset_mv"
.endc
.end
