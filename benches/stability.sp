cds_amp OTA loop gain in the auto-zero and amplify phases
.options gmin=1e-15

vdd vdd 0 {vdd}

* reference, 10 ohm and 100 pf
vref refsrc 0 {1.1 + 0}
rref refsrc vref 10
cref vref 0 100p

* reference current, a mirror that collapses when the bias input opens
iset pgate 0 1u
xrefdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefout iref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls, static
vaz az 0 {vdd}
vcin cin 0 {vdd}
vpd pd 0 0
vhold hold 0 {vdd}
vtrk trk 0 {vdd}

* a selected pixel at the far end of 3.2 mm of column wire
vpixsrc pixsrc 0 {vdd - 0.6}
rpix pixsrc pix 1e12
cdiode pix 0 10.82f
xpix vdd 0 0 vdd vdd pix far pixel
rw1 far w1 250
cw1 w1 0 75f
rw2 w1 w2 250
cw2 w2 0 75f
rw3 w2 w3 250
cw3 w3 0 75f
rw4 w3 w4 250
cw4 w4 0 75f
rw5 w4 w5 250
cw5 w5 0 75f
rw6 w5 w6 250
cw6 w6 0 75f
rw7 w6 w7 250
cw7 w7 0 75f
rw8 w7 col 250
cw8 col 0 75f

xbias vdd 0 iref pd vbn vbp vcn vcp bias
xa vdd 0 col out vref az cin pd hold 0 vbn vbp vcn vcp cds_amp

* comparators tracking, as in the column
xladder vdd vref 0 pd t1 t2 t3 t4 t5 t6 t7 ladder
xcmp1 vdd 0 0 trk t1 out q1 strongarm_n
xcmp2 vdd 0 0 trk t2 out q2 strongarm_n
xcmp3 vdd 0 0 trk t3 out q3 strongarm_n
xcmp4 vdd 0 0 trk t4 out q4 strongarm_n
xcmp5 vdd 0 0 trk t5 out q5 strongarm_n
xcmp6 vdd 0 0 trk t6 out q6 strongarm_p
xcmp7 vdd 0 0 trk t7 out q7 strongarm_p
cwire out 0 20f

* Middlebrook's double injection at the gate of the input device on x. The loop closes
* inside cds_amp, so the analysis runs on a copy of this deck whose cds_amp has that
* gate on its own net. These sources hang off x unused in the deck as signoff runs it.
vinject xa.x xa.gate dc 0 ac 0
iinject 0 xa.gate dc 0 ac 0

* dc path from out to x for the amplify phase, open at the analysis frequencies,
* with a level shift to place out at the bottom of its swing
vlevel outl out dc 0
lprobe outl xa.x 1e9

.control
set num_threads=1

* the copy with the loop broken
shell sh -c "sed -e '/^xin1 /s/ x / gate /' cells.spice > loop_cells.spice"
shell sh -c "grep -q '^xin1 [^ ]* gate ' loop_cells.spice || rm -f loop_cells.spice"
shell sh -c "sed -e 's/^[.]include cells[.]spice/.include loop_cells.spice/' -e '/^[.]control/,/^[.]endc/d' run.sp > loop.sp"
source loop.sp

* offset in unity feedback
op
let offset_mv = 1000*(v(out) - v(vref))
echo "offset_mv = $&offset_mv"

* auto-zero phase
alter vinject ac = 1
ac dec 40 10k 2g
alter vinject ac = 0
alter iinject ac = 1
ac dec 40 10k 2g
alter iinject ac = 0
let tv = -ac1.v(xa.x)/ac1.v(xa.gate)
let ti = -i(vinject)/(i(vinject) + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_az when loop_db=0
meas ac phase_az find loop_deg when loop_db=0

* amplify phase, out at vref
alter vaz dc = 0
alter vinject ac = 1
ac dec 40 10k 2g
alter vinject ac = 0
alter iinject ac = 1
ac dec 40 10k 2g
alter iinject ac = 0
let tv = -ac3.v(xa.x)/ac3.v(xa.gate)
let ti = -i(vinject)/(i(vinject) + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_amp when loop_db=0
meas ac phase_amp find loop_deg when loop_db=0

* amplify phase, out at 0.46 v
alter vlevel dc = 0.64
alter vinject ac = 1
ac dec 40 10k 2g
alter vinject ac = 0
alter iinject ac = 1
ac dec 40 10k 2g
let tv = -ac5.v(xa.x)/ac5.v(xa.gate)
let ti = -i(vinject)/(i(vinject) + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_low when loop_db=0
meas ac phase_low find loop_deg when loop_db=0

let pm_az_deg = 180 + ac2.phase_az
let pm_amp_deg = 180 + ac4.phase_amp
if phase_low < ac4.phase_amp
  let pm_amp_deg = 180 + phase_low
end
let phase_margin_deg = pm_az_deg
if pm_amp_deg < pm_az_deg
  let phase_margin_deg = pm_amp_deg
end
let ugf_mhz = ac4.ugf_amp/1e6
let ugf_az_mhz = ac2.ugf_az/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "pm_az_deg = $&pm_az_deg"
echo "pm_amp_deg = $&pm_amp_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_az_mhz = $&ugf_az_mhz"
.endc
.end
