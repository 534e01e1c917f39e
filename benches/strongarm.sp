StrongARM comparators, both input types at every ladder tap
.options gmin=1e-15
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t1=1.077 t2=1.060 t3=1.031 t4=0.979 t5=0.889 t6=0.733 t7=0.461
.param step=1m low=0.3 high=1.1
.param period=62.5n edge=100p

* supplies, the t1 n cell and the t6 p cell on their own
vdd vdd 0 {vdd}
vdd_n1 vdd_n1 0 {vdd}
vdd_p6 vdd_p6 0 {vdd}
vdd_drive vdd_drive 0 {vdd}

* clock and track, one kit buffer for each group of seven cells
* Every 62.5 ns TRK falls at 7.8 ns, CLK is high from 15.6 to 23.4 ns and TRK rises as CLK falls.
vclk clk_in 0 pulse(0 {vdd} 15.625n {edge} {edge} 7.7125n {period})
vtrk trk_in 0 pulse({vdd} 0 7.8125n {edge} {edge} 15.5250n {period})
xclk_n clk_in 0 0 vdd_drive vdd_drive clk_n sky130_fd_sc_hd__buf_2
xclk_p clk_in 0 0 vdd_drive vdd_drive clk_p sky130_fd_sc_hd__buf_2
xtrk_n trk_in 0 0 vdd_drive vdd_drive trk_n sky130_fd_sc_hd__buf_2
xtrk_p trk_in 0 0 vdd_drive vdd_drive trk_p sky130_fd_sc_hd__buf_2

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
* OUT moves 7.8 ns after TRK rises. Around its tap it goes 1 mV above, twice 1 mV below,
* twice 1 mV above, to the low and high ends of the range, and 1 mV below again.
* vtrim1 and vtrim6 shift the first level during the offset search.
.param s1={1*period - 31.25n} s2={2*period - 31.25n} s3={3*period - 31.25n} s4={4*period - 31.25n} s5={5*period - 31.25n} s6={6*period - 31.25n} s7={7*period - 31.25n}
vout1 out_src1 trim1 pwl(0 {t1+step} {s1} {t1+step} {s1+edge} {t1-step} {s2} {t1-step} {s2+edge} {t1-step} {s3} {t1-step} {s3+edge} {t1+step} {s4} {t1+step} {s4+edge} {t1+step} {s5} {t1+step} {s5+edge} {low} {s6} {low} {s6+edge} {high} {s7} {high} {s7+edge} {t1-step})
vout2 out_src2 0 pwl(0 {t2+step} {s1} {t2+step} {s1+edge} {t2-step} {s2} {t2-step} {s2+edge} {t2-step} {s3} {t2-step} {s3+edge} {t2+step} {s4} {t2+step} {s4+edge} {t2+step} {s5} {t2+step} {s5+edge} {low} {s6} {low} {s6+edge} {high} {s7} {high} {s7+edge} {t2-step})
vout3 out_src3 0 pwl(0 {t3+step} {s1} {t3+step} {s1+edge} {t3-step} {s2} {t3-step} {s2+edge} {t3-step} {s3} {t3-step} {s3+edge} {t3+step} {s4} {t3+step} {s4+edge} {t3+step} {s5} {t3+step} {s5+edge} {low} {s6} {low} {s6+edge} {high} {s7} {high} {s7+edge} {t3-step})
vout4 out_src4 0 pwl(0 {t4+step} {s1} {t4+step} {s1+edge} {t4-step} {s2} {t4-step} {s2+edge} {t4-step} {s3} {t4-step} {s3+edge} {t4+step} {s4} {t4+step} {s4+edge} {t4+step} {s5} {t4+step} {s5+edge} {low} {s6} {low} {s6+edge} {high} {s7} {high} {s7+edge} {t4-step})
vout5 out_src5 0 pwl(0 {t5+step} {s1} {t5+step} {s1+edge} {t5-step} {s2} {t5-step} {s2+edge} {t5-step} {s3} {t5-step} {s3+edge} {t5+step} {s4} {t5+step} {s4+edge} {t5+step} {s5} {t5+step} {s5+edge} {low} {s6} {low} {s6+edge} {high} {s7} {high} {s7+edge} {t5-step})
vout6 out_src6 trim6 pwl(0 {t6+step} {s1} {t6+step} {s1+edge} {t6-step} {s2} {t6-step} {s2+edge} {t6-step} {s3} {t6-step} {s3+edge} {t6+step} {s4} {t6+step} {s4+edge} {t6+step} {s5} {t6+step} {s5+edge} {low} {s6} {low} {s6+edge} {high} {s7} {high} {s7+edge} {t6-step})
vout7 out_src7 0 pwl(0 {t7+step} {s1} {t7+step} {s1+edge} {t7-step} {s2} {t7-step} {s2+edge} {t7-step} {s3} {t7-step} {s3+edge} {t7+step} {s4} {t7+step} {s4+edge} {t7+step} {s5} {t7+step} {s5+edge} {low} {s6} {low} {s6+edge} {high} {s7} {high} {s7+edge} {t7-step})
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
xn1 vdd_n1 0 clk_n trk_n tap1 out1 qn1 strongarm_n
xn2 vdd 0 clk_n trk_n tap2 out2 qn2 strongarm_n
xn3 vdd 0 clk_n trk_n tap3 out3 qn3 strongarm_n
xn4 vdd 0 clk_n trk_n tap4 out4 qn4 strongarm_n
xn5 vdd 0 clk_n trk_n tap5 out5 qn5 strongarm_n
xn6 vdd 0 clk_n trk_n tap6 out6 qn6 strongarm_n
xn7 vdd 0 clk_n trk_n tap7 out7 qn7 strongarm_n
xp1 vdd 0 clk_p trk_p tap1 out1 qp1 strongarm_p
xp2 vdd 0 clk_p trk_p tap2 out2 qp2 strongarm_p
xp3 vdd 0 clk_p trk_p tap3 out3 qp3 strongarm_p
xp4 vdd 0 clk_p trk_p tap4 out4 qp4 strongarm_p
xp5 vdd 0 clk_p trk_p tap5 out5 qp5 strongarm_p
xp6 vdd_p6 0 clk_p trk_p tap6 out6 qp6 strongarm_p
xp7 vdd 0 clk_p trk_p tap7 out7 qp7 strongarm_p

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
save v(vdd) i(vdd_n1) i(vdd_p6) v(clk_n) v(clk_p)
save v(qn1) v(qn2) v(qn3) v(qn4) v(qn5) v(qn6) v(qn7)
save v(qp1) v(qp2) v(qp3) v(qp4) v(qp5) v(qp6) v(qp7)
save v(xn1.sample_p) v(xn1.sample_n) v(xp6.sample_p) v(xp6.sample_n)
tran 20p 500n 0 3n
linearize
let supply = v(vdd)[0]
let half = supply/2
let h = time[1] - time[0]
let period = 62.5n
let clk_rise = 15.625n
let clk_fall = 23.4375n
let expected = vector(8)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 1
let expected[3] = 0
let expected[4] = 0
let expected[5] = 1
let expected[6] = 0
let expected[7] = 1

* every tap: wrong decisions, worst settling after CLK at 1 mV and over the range
* Settling is the time q spends on the wrong side of half supply while CLK is high, so a glitch counts too.
foreach type n p
  let clock = v(clk_$type) lt half
  foreach tap 1 2 3 4 5 6 7
    let q = v(q$type$tap)
    let errors = 0
    let delay = 0
    let range_delay = 0
    let k = 0
    while k < 8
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
      if k gt 0
        if k eq 5 or k eq 6
          if settle gt range_delay
            let range_delay = settle
          end
        else
          if settle gt delay
            let delay = settle
          end
        end
      end
      let k = k + 1
    end
    let delay_ns = delay*1e9
    let range_delay_ns = range_delay*1e9
    echo "{$type}_t{$tap}_errors = $&errors"
    echo "{$type}_t{$tap}_delay_ns = $&delay_ns"
    echo "{$type}_t{$tap}_range_delay_ns = $&range_delay_ns"
    strcmp upper $type$tap n1
    strcmp lower $type$tap p6
    if $upper = 0 or $lower = 0
      echo "{$type}_errors = $&errors"
      echo "{$type}_delay_ns = $&delay_ns"
    end
  end
end

* t1 n cell and t6 p cell at 1 mV: kickback, hold of q, energy
* Kickback is the change of sample_p - sample_n from just before CLK rises to just before it falls.
foreach type n p
  set cell = {$type}6
  strcmp same $type n
  if $same = 0
    set cell = {$type}1
  end
  let q = v(q$cell)
  let difference = v(x{$cell}.sample_p) - v(x{$cell}.sample_n)
  let kick = 0
  foreach k 1 2 3 4 7
    let first = floor(($k*period + clk_rise - 0.5n)/h)
    let last = floor(($k*period + clk_fall)/h)
    let disturbance = abs(difference[last] - difference[first])
    if disturbance gt kick
      let kick = disturbance
    end
  end
  let high_part = q[floor((period + clk_fall + 1n)/h),floor((3*period + clk_rise)/h)]
  let low_part = q[floor((3*period + clk_fall + 1n)/h),floor((5*period + clk_rise)/h)]
  let hold = supply - vecmin(high_part)
  if vecmax(low_part) gt hold
    let hold = vecmax(low_part)
  end
  let kick_mv = kick*1e3
  let hold_mv = hold*1e3
  echo "{$type}_kickback_mv = $&kick_mv"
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
