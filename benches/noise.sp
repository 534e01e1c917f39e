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
cwirea colfar 0 0.3p
rwire colfar col 2k
cwireb col 0 0.3p

* controls held for the auto-zero phase: az and cin closed, powered, hold closed
vaz az 0 {vdd}
vcin cin 0 {vdd}
vpd pd 0 0
vhold hold 0 {vdd}
xbias vdd 0 iref pd vbn vbp vcn vcp bias
xamp vdd 0 col out vref az cin pd hold 0 vbn vbp vcn vcp cds_amp

* comparator load on out
xc1 vdd 0 0 vdd t1 out q1 strongarm_n
xc2 vdd 0 0 vdd t1 out q2 strongarm_n
xc3 vdd 0 0 vdd t1 out q3 strongarm_n
xc4 vdd 0 0 vdd t1 out q4 strongarm_n
xc5 vdd 0 0 vdd t1 out q5 strongarm_n
xc6 vdd 0 0 vdd t1 out q6 strongarm_p
xc7 vdd 0 0 vdd t1 out q7 strongarm_p
vtap t1 0 1.077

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

* sampled terms at out: 13 x ota (az sample 9, decision 4 at a quarter of the band),
* 18 x column (two samples through cs/cf = 3), two comparator sampling capacitors
let out_var = 13*$ota_az^2 + 18*$column^2 + 2*$kt/64e-15
let per_electron = 2.58*1.602e-19/12e-15
let read_noise_e = sqrt(out_var)/per_electron
let ota_e = sqrt(13)*$ota_az/per_electron
let column_e = sqrt(18)*$column/per_electron
let sampling_e = sqrt(2*$kt/64e-15)/per_electron
echo "estimate: .noise from 100 khz to 10 ghz and sampled kt/c, latch noise of the comparator not included"
echo "ota_e = $&ota_e"
echo "column_e = $&column_e"
echo "sampling_e = $&sampling_e"
echo "read_noise_e = $&read_noise_e"
.endc
.end
