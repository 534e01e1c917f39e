cds_amp step response, gain and auto-zero residue
* chgtol below the few fC on the latch nodes, which the default step control crosses in two or
* three steps at ff_hot and so decides near balance by its steps (design notes)
.options gmin=1e-15 method=gear reltol=1e-4 chgtol=1e-16
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* row timing
.param tc=15.625n tr=0.1n
.param tpa=100n tpb={tpa+4*tc}
.param tpha=350n tphb=750n iph=7.1n
.param tlead=800n ta={tlead+8*tc} tb={ta+16*tc} tfin={tb+15*tc+1.5u}
.csparam tfin={tfin}
.csparam final={tfin-1n}
.csparam still_open={ta+6*tc-0.5n}
.csparam still_sample={ta+15*tc}
.csparam signal_open={tb+6*tc-0.5n}
.csparam tail={tfin-200n}

vdd vdd 0 {vdd}

* reference, 10 ohm and 100 pf
vref refsrc 0 {1.1 + 0}
rref refsrc vref 10
cref vref 0 100p

* reference current, a mirror that collapses when the bias input opens
iset pgate 0 1u
xrefdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefout iref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls, each through 1 kohm into a kit buffer
vaz azs 0 pwl(0 {vdd} {ta+6*tc} {vdd} {ta+6*tc+tr} 0 {tb} 0 {tb+tr} {vdd} {tb+6*tc} {vdd} {tb+6*tc+tr} 0)
vcin cins 0 pwl(0 0 {tlead} 0 {tlead+tr} {vdd} {ta+6*tc} {vdd} {ta+6*tc+tr} 0 {ta+9*tc} 0 {ta+9*tc+tr} {vdd}
+ {tb+6*tc} {vdd} {tb+6*tc+tr} 0 {tb+9*tc} 0 {tb+9*tc+tr} {vdd})
vtrk trks 0 pwl(0 {vdd} {ta+15*tc} {vdd} {ta+15*tc+tr} 0 {tb} 0 {tb+tr} {vdd} {tb+15*tc} {vdd} {tb+15*tc+tr} 0
+ {tb+16*tc} 0 {tb+16*tc+tr} {vdd})
vpd pds 0 0
vhold holds 0 {vdd}
raz azs azl 1k
rcin cins cinl 1k
rtrk trks trkl 1k
rpd pds pdl 1k
rhold holds holdl 1k
xazbuf azl 0 0 vdd vdd az sky130_fd_sc_hd__buf_2
xcinbuf cinl 0 0 vdd vdd cin sky130_fd_sc_hd__buf_2
xtrkbuf trkl 0 0 vdd vdd trk sky130_fd_sc_hd__buf_4
xpdbuf pdl 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xholdbuf holdl 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* pixel a stays selected from its flush to its row and is not reset in the row, so the
* column holds still for the residue. pixel b collects charge before its row.
vsela sela_s 0 pwl(0 0 {tpa} 0 {tpa+tr} {vdd} {tb} {vdd} {tb+tr} 0)
vrsta rsta_s 0 pwl(0 0 {tpa} 0 {tpa+tr} {vdd} {tpa+3*tc} {vdd} {tpa+3*tc+tr} 0)
vvrda vrda_s 0 pwl(0 {vdd} {tpa} {vdd} {tpa+tr} 0 {tpa+tc} 0 {tpa+tc+tr} {vdd})
vselb selb_s 0 pwl(0 0 {tpb} 0 {tpb+tr} {vdd} {tpb+4*tc} {vdd} {tpb+4*tc+tr} 0 {tb} 0 {tb+tr} {vdd})
vrstb rstb_s 0 pwl(0 0 {tpb} 0 {tpb+tr} {vdd} {tpb+3*tc} {vdd} {tpb+3*tc+tr} 0 {tb+6*tc} 0 {tb+6*tc+tr} {vdd} {tb+9*tc} {vdd} {tb+9*tc+tr} 0)
vvrdb vrdb_s 0 pwl(0 {vdd} {tpb} {vdd} {tpb+tr} 0 {tpb+tc} 0 {tpb+tc+tr} {vdd} {tb+6*tc} {vdd} {tb+6*tc+tr} 0 {tb+7*tc} 0 {tb+7*tc+tr} {vdd})
rsela sela_s sela_l 1k
rrsta rsta_s rsta_l 1k
rvrda vrda_s vrda_l 1k
rselb selb_s selb_l 1k
rrstb rstb_s rstb_l 1k
rvrdb vrdb_s vrdb_l 1k
xselabuf sela_l 0 0 vdd vdd sela sky130_fd_sc_hd__buf_2
xrstabuf rsta_l 0 0 vdd vdd rsta sky130_fd_sc_hd__buf_2
xvrdabuf vrda_l 0 0 vdd vdd vrda sky130_fd_sc_hd__buf_2
xselbbuf selb_l 0 0 vdd vdd selb sky130_fd_sc_hd__buf_2
xrstbbuf rstb_l 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
xvrdbbuf vrdb_l 0 0 vdd vdd vrdb sky130_fd_sc_hd__buf_2
xpixa vdd 0 rsta vrda sela pixa far pixel
xpixb vdd 0 rstb vrdb selb pixb far pixel
cdiodea pixa 0 10.44f
cdiodeb pixb 0 10.44f
iphoto pixb 0 pwl(0 0 {tpha} 0 {tpha+10n} {iph} {tphb} {iph} {tphb+10n} 0)

* 3.2 mm of column wire, 400 ohm and 0.64 pf in eight sections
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

* device under test, ammeters on its supply and column pins
vamp vdd vdda 0
vcolpin col cola 0
xbias vdd 0 iref pd vbn vbp vcn vcp bias
xa vdda 0 cola out vref az cin pd hold 0 vbn vbp vcn vcp cds_amp

* comparator load, n type on the upper taps, p type on the lower, T1 and T2 behind their
* preamplifiers, as in the column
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
save v(out) v(col) v(vref) i(vamp) i(vcolpin)
tran 0.1n $&tfin 0 0.2n

* still row: residue and column drift
meas tran out_still find v(out) at=$&still_sample
meas tran ref_still find v(vref) at=$&still_sample
meas tran col_still_az find v(col) at=$&still_open
meas tran col_still find v(col) at=$&still_sample

* signal row
meas tran col_az find v(col) at=$&signal_open
meas tran out_final find v(out) at=$&final
meas tran col_final find v(col) at=$&final

meas tran iamp avg i(vamp) from=40n to=90n
meas tran isink avg i(vcolpin) from=$&tail to=$&tfin

let col_step_v = col_final - col_az
let gain = (out_still - out_final)/col_step_v
let az_residue_mv = 1000*(out_still - ref_still + gain*(col_still - col_still_az))
let still_col_drift_mv = 1000*(col_still - col_still_az)
let ota_current_ua = 1e6*iamp
let sink_current_ua = 1e6*isink
echo "gain = $&gain"
echo "az_residue_mv = $&az_residue_mv"
echo "ota_current_ua = $&ota_current_ua"
echo "sink_current_ua = $&sink_current_ua"
echo "col_step_v = $&col_step_v"
echo "still_col_drift_mv = $&still_col_drift_mv"
.endc
.end
