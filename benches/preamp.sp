Preamplifier ahead of a StrongARM comparator at the T1 tap, row timing
* chgtol below the few fC on the latch nodes, which the default step control crosses in two or
* three steps at ff_hot and so decides near balance by its steps (design notes)
.options gmin=1e-15 chgtol=1e-16
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t1=1.077 low=0.3 high=1.1

* supplies, the preamplifier on its own
vdd vdd 0 {vdd}
vpre vdd_pre 0 {vdd}

* reference, 10 ohm and 100 pf as in the column
vref refsrc 0 {1.1 + 0}
rref refsrc vref 10
cref vref 0 100p

* row controls through 1 kohm into the column's kit buffers, 1 ns after the clock edges
* Every 250 ns AZ is high from c15.5 of the row before to c6, TRK falls at c15 and rises at c16,
* CLKC is high from c15.5 to c16.
vaz az_in 0 pulse({vdd} 0 94.75n 50p 50p 148.3875n 250n)
vtrk trk_in 0 pulse({vdd} 0 235.375n 50p 50p 15.575n 250n)
vclkc clkc_in 0 pulse(0 {vdd} 243.1875n 50p 50p 7.7625n 250n)
raz az_in azl 1k
rtrk trk_in trkl 1k
rclkc clkc_in clkcl 1k
xazbuf azl 0 0 vdd vdd az sky130_fd_sc_hd__buf_2
xtrkbuf trkl 0 0 vdd vdd trk sky130_fd_sc_hd__buf_4
xclkcbuf clkcl 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_4
vpd pd 0 0

* tap, the thevenin source of the ladder's T1 node and its decoupling, one copy for each chain
vtap tapsrc 0 {t1}
rtap tapsrc tap 2k
ctap tap 0 0.2p
vtapbare tapsrcbare 0 {t1}
rtapbare tapsrcbare tapbare 2k
ctapbare tapbare 0 0.2p

* amplifier output, one copy for each chain
* OUT rests at VREF through the auto-zero and moves to its level of the row when CIN closes (c10).
* Rows: 1 mV below the tap, 1 mV above, the low end, 1 mV above after it, VREF, 1 mV below after
* it, on the tap, 1 mV above, 5 mV below, 1 mV above, 5 mV below from c6 on.
* vtrim and vtrimbare shift the first level during the offset search.
vout outsrc trim pwl(
+ 0 {high} 157.2500n {high} 157.3000n {t1-1m} 243.1875n {t1-1m} 243.2375n {high}
+ 407.2500n {high} 407.3000n {t1+1m} 493.1875n {t1+1m} 493.2375n {high} 657.2500n {high}
+ 657.3000n {low} 743.1875n {low} 743.2375n {high} 907.2500n {high} 907.3000n {t1+1m}
+ 993.1875n {t1+1m} 993.2375n {high} 1157.2500n {high} 1157.3000n {high} 1243.1875n {high}
+ 1243.2375n {high} 1407.2500n {high} 1407.3000n {t1-1m} 1493.1875n {t1-1m} 1493.2375n {high}
+ 1657.2500n {high} 1657.3000n {t1} 1743.1875n {t1} 1743.2375n {high} 1907.2500n {high}
+ 1907.3000n {t1+1m} 1993.1875n {t1+1m} 1993.2375n {high} 2157.2500n {high} 2157.3000n {t1-5m}
+ 2243.1875n {t1-5m} 2243.2375n {high} 2407.2500n {high} 2407.3000n {t1+1m} 2493.1875n {t1+1m}
+ 2493.2375n {high} 2594.7500n {high} 2594.8000n {t1-5m} 2743.1875n {t1-5m} 2743.2375n {high})
vtrim trim 0 0
rout outsrc out 5k
cout out 0 0.3p
voutbare outsrcbare trimbare pwl(0 {high} 157.2500n {high} 157.3000n {t1-1m} 243.1875n {t1-1m}
+ 243.2375n {high})
vtrimbare trimbare 0 0
routbare outsrcbare outbare 5k
coutbare outbare 0 0.3p

* preamplifier and its comparator, and a bare comparator for comparison
xpre vdd_pre 0 pd az vref tap out outp outn preamp
xcmp vdd 0 clkc trk outp outn q strongarm_n
xbare vdd 0 clkc trk tapbare outbare qbare strongarm_n

* logic input on each q
.model logic_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
aq [q qbare] [dq dqbare] logic_in
cq q 0 5f
cqbare qbare 0 5f

.control
set num_threads=1
save v(vdd) i(vpre) v(q) v(qbare) v(outp) v(outn) v(xpre.da) v(xpre.db) v(xpre.tail)
tran 20p 2752n 0 1n
linearize
let supply = v(vdd)[0]
let half = supply/2
let h = time[1] - time[0]
let period = 250n
let expected = vector(11)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let expected[3] = 0
let expected[4] = 0
let expected[5] = 1
let expected[6] = -1
let expected[7] = 0
let expected[8] = 1
let expected[9] = 0
let expected[10] = 1

* held difference at the comparator and at the preamplifier, 0.3 ns before TRK falls
let held = vector(11)
let inner = vector(11)
let errors = 0
let row = 0
while row < 11
  let track = floor((row*period + 235.075n)/h)
  let decided = floor((row*period + 250.5n)/h)
  let held[row] = v(outp)[track] - v(outn)[track]
  let inner[row] = v(xpre.db)[track] - v(xpre.da)[track]
  let got = v(q)[decided] gt half
  if expected[row] ge 0
    if got ne expected[row]
      let errors = errors + 1
    end
  end
  let row = row + 1
end

* gain from 1 mV below (after VREF) and 1 mV above (after the tap), referred to the tap minus OUT
let gain = (inner[5] - inner[7])/2m
let held_gain = (held[5] - held[7])/2m
* residue of the zero, OUT on the tap; a row after the low end against one after 1 mV below;
* 5 mV below from c10 against the same level held from c6
let residue_mv = 1e3*held[6]/held_gain
let memory_mv = 1e3*(held[3] - held[1])/held_gain
let settling_mv = 1e3*(held[8] - held[10])/held_gain
* least drain to source voltage of the input pair over every row, the low end included
let pair_vds = v(xpre.da) - v(xpre.tail)
let other_vds = v(xpre.db) - v(xpre.tail)
let pair_vds_v = vecmin(pair_vds)
if vecmin(other_vds) lt pair_vds_v
  let pair_vds_v = vecmin(other_vds)
end
let current = -i(vpre)
let current_ua = 1e6*mean(current[floor(period/h),floor(11*period/h)])
let power_uw = supply*current_ua
echo "errors = $&errors"
echo "gain = $&gain"
echo "held_gain = $&held_gain"
echo "residue_mv = $&residue_mv"
echo "memory_mv = $&memory_mv"
echo "settling_mv = $&settling_mv"
echo "pair_vds_v = $&pair_vds_v"
echo "current_ua = $&current_ua"
echo "power_uw = $&power_uw"

* offset search on the first decision, preamplifier chain and bare comparator
* OUT sits 1 mV below its tap plus the trim, and q at the decision halves the interval.
set bottom = -16m
set top = 16m
set bottom_bare = -16m
set top_bare = 16m
foreach pass 1 2 3 4 5 6 7 8 9 10
  destroy all
  let trial = ($bottom + $top)/2
  let trial_bare = ($bottom_bare + $top_bare)/2
  let trim = trial + 1m
  let trim_bare = trial_bare + 1m
  alter vtrim dc = $&trim
  alter vtrimbare dc = $&trim_bare
  tran 20p 250.6n 0 1n
  let half = v(vdd)[0]/2
  let last = v(q)[length(v(q)) - 1]
  let last_bare = v(qbare)[length(v(qbare)) - 1]
  if last gt half
    set bottom = $&trial
  else
    set top = $&trial
  end
  if last_bare gt half
    set bottom_bare = $&trial_bare
  else
    set top_bare = $&trial_bare
  end
end
let offset_mv = ($bottom + $top)/2*1e3
let bare_offset_mv = ($bottom_bare + $top_bare)/2*1e3
echo "offset_mv = $&offset_mv"
echo "bare_offset_mv = $&bare_offset_mv"
.endc
.end
