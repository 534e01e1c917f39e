cds_amp OTA loop gain in the auto-zero and amplify phases, taken through the ports
.options gmin=1e-15 reltol=1e-4

vdd vdd 0 {vdd}

* reference, 10 ohm and 100 pf, with the small tones of the amplify phase in series
vref refsrc 0 {1.1 + 0} ac 1
vtone1 tone1 refsrc sin(0 0.1m 6meg 250n 0 0.0)
vtone2 tone2 tone1 sin(0 0.1m 8meg 250n 0 351.0)
vtone3 tone3 tone2 sin(0 0.1m 10meg 250n 0 324.0)
vtone4 tone4 tone3 sin(0 0.1m 12meg 250n 0 279.0)
vtone5 tone5 tone4 sin(0 0.1m 14meg 250n 0 216.0)
vtone6 tone6 tone5 sin(0 0.1m 16meg 250n 0 135.0)
vtone7 tone7 tone6 sin(0 0.1m 18meg 250n 0 36.0)
vtone8 tone8 tone7 sin(0 0.1m 20meg 250n 0 279.0)
vtone9 tone9 tone8 sin(0 0.1m 22meg 250n 0 144.0)
vtone10 tone10 tone9 sin(0 0.1m 24meg 250n 0 351.0)
vtone11 tone11 tone10 sin(0 0.1m 26meg 250n 0 180.0)
vtone12 tone12 tone11 sin(0 0.1m 28meg 250n 0 351.0)
vtone13 tone13 tone12 sin(0 0.1m 32meg 250n 0 144.0)
vtone14 tone14 tone13 sin(0 0.1m 36meg 250n 0 279.0)
vtone15 tone15 tone14 sin(0 0.1m 40meg 250n 0 36.0)
vtone16 tone16 tone15 sin(0 0.1m 44meg 250n 0 135.0)
vtone17 tone17 tone16 sin(0 0.1m 50meg 250n 0 216.0)
vtone18 tone18 tone17 sin(0 0.1m 60meg 250n 0 279.0)
vtone19 tone19 tone18 sin(0 0.1m 70meg 250n 0 324.0)
vtone20 tones tone19 sin(0 0.1m 80meg 250n 0 351.0)
rref tones vref 10
cref vref 0 100p

* reference current, a mirror that collapses when the bias input opens
iset pgate 0 1u
xrefdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefout iref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls: auto-zero until 200 ns, then the amplify phase with the input switch closed
vaz azsrc 0 pwl(0 {vdd} 200n {vdd} 200.5n 0)
raz azsrc az 1k
vcin cin 0 {vdd}
vpd pd 0 0
vhold hold 0 {vdd}
vtrk trk 0 {vdd}

* a selected pixel at the far end of 3.2 mm of column wire; at 920 ns a 3 fC step lifts its
* node by about 0.25 V, which takes OUT to the bottom of its swing
vpixsrc pixsrc 0 {vdd - 0.6}
* held only through 1e12 ohm, the pixel node can settle near ground in ngspice's transient op
* when its dc steps fail, which turns the follower off; start the op at the source's level
.nodeset v(pix)={vdd - 0.6}
rpix pixsrc pix 1e12
cdiode pix 0 10.44f
ipix 0 pix pulse(0 50n 920n 1n 1n 58n 1)
xpix vdd 0 0 vdd vdd pix far pixel
rw1 far w1 50
cw1 w1 0 80f
rw2 w1 w2 50
cw2 w2 0 80f
rw3 w2 w3 50
cw3 w3 0 80f
rw4 w3 w4 50
cw4 w4 0 80f
rw5 w4 w5 50
cw5 w5 0 80f
rw6 w5 w6 50
cw6 w6 0 80f
rw7 w6 w7 50
cw7 w7 0 80f
rw8 w7 col 50
cw8 col 0 80f

xbias vdd 0 iref pd vbn vbp vcn vcp bias
xa vdd 0 col out vref az cin pd hold 0 vbn vbp vcn vcp cds_amp

* comparators tracking, T1 and T2 behind their preamplifiers, as in the column
xladder vdd vref 0 pd t1 t2 t3 t4 t5 t6 t7 ladder
xpre1 vdd 0 pd az vref t1 out outp1 outn1 preamp
xpre2 vdd 0 pd az vref t2 out outp2 outn2 preamp
xcmp1 vdd 0 0 trk outp1 outn1 q1 strongarm_n
xcmp2 vdd 0 0 trk outp2 outn2 q2 strongarm_n
xcmp3 vdd 0 0 trk t3 out q3 strongarm_n
xcmp4 vdd 0 0 trk t4 out q4 strongarm_n
xcmp5 vdd 0 0 trk t5 out q5 strongarm_n
xcmp6 vdd 0 0 trk t6 out q6 strongarm_p
xcmp7 vdd 0 0 trk t7 out q7 strongarm_p
cwire out 0 20f

.control
set num_threads=1
save xa.x vref out

* auto-zero phase: ac on the reference, loop gain from the labelled inverting input
ac dec 40 10k 2g
let loop = v(xa.x)/(v(vref) - v(xa.x))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_az when loop_db=0
meas ac phase_az find loop_deg when loop_db=0
let pm_az_deg = 180 + phase_az
let ugf_az_mhz = ugf_az/1e6
echo "pm_az_deg = $&pm_az_deg"
echo "ugf_az_mhz = $&ugf_az_mhz"

* amplify phase with its charge held: tones on the reference, OUT at VREF and then low
* 0.5 ns steps leave 25 points a period at 80 MHz and 100 at the crossover near 20 MHz
tran 0.5n 1.62u 0 0.5n
wrdata amplify.txt v(xa.x) v(vref) v(out)

* offset in unity feedback, from the operating point that starts the transient
let offset_mv = 1000*(v(out)[0] - v(vref)[0])
echo "offset_mv = $&offset_mv"
.endc
.end
