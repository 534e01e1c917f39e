lynrow read noise estimate from .noise and sampled kt/c
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options gmin=1e-15 sparse
.param cdiode=10.44f

vdd vdd 0 {vdd}
vref refsrc 0 {1.1 + 0}
rref refsrc vref 10
cref vref 0 100p

* bench reference current
iset pgate 0 1u
xrefdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefout iref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* selected pixel held at its reset level, the frame's slow path through 1 tohm
vpix pixsrc 0 dc 1.23 ac 1
rpix pixsrc pix 1e12
cdiode pix 0 {cdiode}
xpixel vdd 0 0 vdd vdd pix colfar pixel

* column wire, 3.2 mm lumped as a pi
cwirea colfar 0 0.32p
rwire colfar col 400
cwireb col 0 0.32p

* controls held for the auto-zero phase: az and cin closed, powered, hold closed
vaz az 0 {vdd}
vcin cin 0 {vdd}
vpd pd 0 0
vhold hold 0 {vdd}
xbias vdd 0 iref pd vbn vbp vcn vcp bias
xamp vdd 0 col out vref az cin pd hold 0 vbn vbp vcn vcp cds_amp

* comparator load on out, T1 and T2 behind their preamplifiers, which are zeroed with the amplifier
xpre1 vdd 0 pd az vref t1 out outp1 outn1 preamp
xpre2 vdd 0 pd az vref t1 out outp2 outn2 preamp
xc1 vdd 0 0 vdd outp1 outn1 q1 strongarm_n
xc2 vdd 0 0 vdd outp2 outn2 q2 strongarm_n
xc3 vdd 0 0 vdd t1 out q3 strongarm_n
xc4 vdd 0 0 vdd t1 out q4 strongarm_n
xc5 vdd 0 0 vdd t1 out q5 strongarm_n
xc6 vdd 0 0 vdd t1 out q6 strongarm_p
xc7 vdd 0 0 vdd t1 out q7 strongarm_p
vtap t1 0 1.077

* copies of the T1 preamplifier and its comparator on a quiet input at the tap, one amplifying
* and one zeroing, for their own noise
* 1 gohm sets the level of the held nodes for the operating point and is quiet above 1 khz
vquiet quiet 0 dc 1.077 ac 1
xpreamp vdd 0 pd 0 vref t1 quiet outpa outna preamp
xcmpamp vdd 0 0 vdd outpa outna qa strongarm_n
rbiasp outpa vref 1g
rbiasn outna vref 1g
xprezero vdd 0 pd vdd vref t1 quiet outpz outnz preamp
xcmpzero vdd 0 0 vdd outpz outnz qz strongarm_n
* probe of what the held nodes keep when the zero ends, their difference less the share of the
* preamplifier's outputs that they follow afterwards; its gain is set to that share below
eheldpair heldpair 0 outpz outnz 1
eheld held heldpair xprezero.da xprezero.db 0.5

* temperature readout for kt
btemp celsius 0 v = temper
rtemp celsius 0 1meg

.control
set num_threads=1
op
let kt = 1.380649e-23*(273.15 + v(celsius))
set kt = "$&kt"
noise v(out) vpix dec 20 1e5 1e10
setplot noise2
let ota_az = onoise_total
set ota_az = "$&ota_az"
setplot noise1
noise v(col) vpix dec 20 1e5 1e10
setplot noise4
let column = onoise_total
set column = "$&column"

* preamplifier of T1: the comparator's sampling capacitors at the decision, and what the held
* nodes keep at the end of the zero, both referred to OUT by the gain at 1 mhz
ac lin 1 1meg 1meg
let preamp_gain = mag(v(xpreamp.db) - v(xpreamp.da))
let held_gain = mag(v(outpa) - v(outna))
let share = held_gain/preamp_gain
set held_gain = "$&held_gain"
alter eheld gain = $&share
setplot noise1
noise v(xcmpamp.sample_p, xcmpamp.sample_n) vquiet dec 20 1e5 1e10
setplot noise6
let decision = onoise_total
set decision = "$&decision"
setplot noise1
noise v(held) vquiet dec 20 1e5 1e10
setplot noise8
let held = onoise_total
set held = "$&held"
let preamp_var = ($decision^2 + $held^2)/$held_gain^2

* sampled terms at out: 13 x ota (az sample 9, decision 4 at a quarter of the band),
* 18 x column (two samples through cs/cf = 3), and either two comparator sampling capacitors
* (T3 to T7) or the T1 preamplifier with its held nodes and its comparator's sampling capacitors
let out_var = 13*$ota_az^2 + 18*$column^2 + 2*$kt/64e-15
let t1_var = 13*$ota_az^2 + 18*$column^2 + preamp_var
let per_electron = 2.58*1.602e-19/12e-15
let read_noise_e = sqrt(out_var)/per_electron
let t1_read_noise_e = sqrt(t1_var)/per_electron
if t1_read_noise_e gt read_noise_e
  let read_noise_e = t1_read_noise_e
end
let ota_e = sqrt(13)*$ota_az/per_electron
let column_e = sqrt(18)*$column/per_electron
let sampling_e = sqrt(2*$kt/64e-15)/per_electron
let preamp_e = sqrt(preamp_var)/per_electron
echo "estimate: .noise from 100 khz to 10 ghz and sampled kt/c, latch noise of the comparator not included"
echo "ota_e = $&ota_e"
echo "column_e = $&column_e"
echo "sampling_e = $&sampling_e"
echo "preamp_e = $&preamp_e"
echo "preamp_held_gain = $held_gain"
echo "t1_read_noise_e = $&t1_read_noise_e"
echo "read_noise_e = $&read_noise_e"
.endc
.end
