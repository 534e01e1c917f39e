bias mirror currents, wake-up settling and held gates over 100 us of sleep
.options gmin=1e-15 method=gear reltol=1e-4
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* hold at thold, sleep from tsleep to twake, refresh as the sequencer does 4.125 us after wake,
* then a short sleep with hold closed, as at power-on, where the mirror charges the held gates
.param thold=0.5u tsleep=1u twake=101u trefresh={twake+4.125u} tr=0.1n
.param tsleep2={trefresh+1u} twake2={tsleep2+3u} tend={twake2+6u}
.csparam tend={tend}
.csparam twake2={twake2}
.csparam final2={tend-10n}
.csparam twake={twake}
.csparam before_hold={thold-10n}
.csparam after_hold={thold+200n}
.csparam before_sleep={tsleep-10n}
.csparam after_wake={twake+1u}
.csparam final={trefresh-10n}
.csparam refresh={trefresh}
.csparam sleeping={twake-5u}
.csparam asleep={twake-1n}
.csparam awake_from={tsleep-300n}
.csparam awake_to={tsleep-10n}

vdd vdd 0 {vdd}

* reference current, a mirror that collapses when the bias input opens
iset pgate 0 1u
xrefdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefout irefout pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
viref irefout iref 0

* controls, each through 1 kohm into a kit buffer
vpd pds 0 pwl(0 0 {tsleep} 0 {tsleep+tr} {vdd} {twake} {vdd} {twake+tr} 0 {tsleep2} 0 {tsleep2+tr} {vdd}
+ {twake2} {vdd} {twake2+tr} 0)
vhold holds 0 pwl(0 {vdd} {thold} {vdd} {thold+tr} 0 {trefresh} 0 {trefresh+tr} {vdd})
vact acts 0 pwl(0 {vdd} {tsleep} {vdd} {tsleep+tr} 0 {twake} 0 {twake+tr} {vdd} {tsleep2} {vdd} {tsleep2+tr} 0
+ {twake2} 0 {twake2+tr} {vdd})
rpd pds pdl 1k
rhold holds holdl 1k
ract acts actl 1k
xpdbuf pdl 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xholdbuf holdl 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xazbuf actl 0 0 vdd vdd az sky130_fd_sc_hd__buf_2
xcinbuf actl 0 0 vdd vdd cin sky130_fd_sc_hd__buf_2

* device under test, the amplifier's held gates as its load
vbiassupply vdd vddb 0
vampsupply vdd vdda 0
xbias vddb 0 iref pd vbn vbp vcn vcp bias
xa vdda 0 col out vref az cin pd hold 0 vbn vbp vcn vcp cds_amp

* amplifier surroundings: reference, a selected pixel and the comparator sampling caps
vref refsrc 0 {1.1 + 0}
rref refsrc vref 10
cref vref 0 100p
vpixsrc pixsrc 0 {vdd - 0.6}
rpix pixsrc pix 1e12
cdiode pix 0 10.44f
xpix vdd 0 0 vdd vdd pix col pixel
ccol col 0 0.64p
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.control
set num_threads=1
save v(vbn) v(vbp) v(vcn) v(vcp) v(xa.nb) v(xa.pb) v(xa.cn) v(xa.cp) i(vbiassupply) i(vampsupply) i(viref)
tran 1n $&tend 0 50n

* currents while awake and asleep
meas tran ibias avg i(vbiassupply) from=$&awake_from to=$&awake_to
meas tran iin avg i(viref) from=$&awake_from to=$&awake_to
meas tran isleep_bias avg i(vbiassupply) from=$&sleeping to=$&asleep
meas tran isleep_amp avg i(vampsupply) from=$&sleeping to=$&asleep
let supply_current_ua = 1e6*ibias
let iref_ua = 1e6*iin
let total_current_ua = supply_current_ua + iref_ua
let sleep_current_na = 1e9*(isleep_bias + isleep_amp)

* settling after wake, last exit from a 1 mv band around the value before refresh
meas tran vbn_end find v(vbn) at=$&final
meas tran vbp_end find v(vbp) at=$&final
meas tran vcn_end find v(vcn) at=$&final
meas tran vcp_end find v(vcp) at=$&final
let vbn_error = abs(v(vbn) - vbn_end)
let vbp_error = abs(v(vbp) - vbp_end)
let vcn_error = abs(v(vcn) - vcn_end)
let vcp_error = abs(v(vcp) - vcp_end)
meas tran vbn_settled when vbn_error=1m cross=last from=$&twake to=$&final
meas tran vbp_settled when vbp_error=1m cross=last from=$&twake to=$&final
meas tran vcn_settled when vcn_error=1m cross=last from=$&twake to=$&final
meas tran vcp_settled when vcp_error=1m cross=last from=$&twake to=$&final
let settled = vector(4)
let settled[0] = vbn_settled
let settled[1] = vbp_settled
let settled[2] = vcn_settled
let settled[3] = vcp_settled
let settle_ns = 1e9*(vecmax(settled) - twake)

* settling with hold closed, against the value at the end
meas tran vbn_end2 find v(vbn) at=$&final2
meas tran vbp_end2 find v(vbp) at=$&final2
meas tran vcn_end2 find v(vcn) at=$&final2
meas tran vcp_end2 find v(vcp) at=$&final2
let vbn_error2 = abs(v(vbn) - vbn_end2)
let vbp_error2 = abs(v(vbp) - vbp_end2)
let vcn_error2 = abs(v(vcn) - vcn_end2)
let vcp_error2 = abs(v(vcp) - vcp_end2)
meas tran vbn_settled2 when vbn_error2=1m cross=last from=$&twake2 to=$&final2
meas tran vbp_settled2 when vbp_error2=1m cross=last from=$&twake2 to=$&final2
meas tran vcn_settled2 when vcn_error2=1m cross=last from=$&twake2 to=$&final2
meas tran vcp_settled2 when vcp_error2=1m cross=last from=$&twake2 to=$&final2
let settled2 = vector(4)
let settled2[0] = vbn_settled2
let settled2[1] = vbp_settled2
let settled2[2] = vcn_settled2
let settled2[3] = vcp_settled2
let settle_loaded_ns = 1e9*(vecmax(settled2) - twake2)

* held gates: step when hold opens, and change from before sleep to 1 us after wake
meas tran nb_0 find v(xa.nb) at=$&before_hold
meas tran nb_1 find v(xa.nb) at=$&after_hold
meas tran nb_2 find v(xa.nb) at=$&before_sleep
meas tran nb_3 find v(xa.nb) at=$&after_wake
meas tran pb_0 find v(xa.pb) at=$&before_hold
meas tran pb_1 find v(xa.pb) at=$&after_hold
meas tran pb_2 find v(xa.pb) at=$&before_sleep
meas tran pb_3 find v(xa.pb) at=$&after_wake
meas tran cn_0 find v(xa.cn) at=$&before_hold
meas tran cn_1 find v(xa.cn) at=$&after_hold
meas tran cn_2 find v(xa.cn) at=$&before_sleep
meas tran cn_3 find v(xa.cn) at=$&after_wake
meas tran cp_0 find v(xa.cp) at=$&before_hold
meas tran cp_1 find v(xa.cp) at=$&after_hold
meas tran cp_2 find v(xa.cp) at=$&before_sleep
meas tran cp_3 find v(xa.cp) at=$&after_wake
let steps = vector(4)
let steps[0] = 1000*abs(nb_1 - nb_0)
let steps[1] = 1000*abs(pb_1 - pb_0)
let steps[2] = 1000*abs(cn_1 - cn_0)
let steps[3] = 1000*abs(cp_1 - cp_0)
let droops = vector(4)
let droops[0] = 1000*abs(nb_3 - nb_2)
let droops[1] = 1000*abs(pb_3 - pb_2)
let droops[2] = 1000*abs(cn_3 - cn_2)
let droops[3] = 1000*abs(cp_3 - cp_2)
let hold_step_mv = vecmax(steps)
let droop_mv = vecmax(droops)

echo "supply_current_ua = $&supply_current_ua"
echo "iref_ua = $&iref_ua"
echo "total_current_ua = $&total_current_ua"
echo "sleep_current_na = $&sleep_current_na"
echo "settle_ns = $&settle_ns"
echo "settle_loaded_ns = $&settle_loaded_ns"
echo "hold_step_mv = $&hold_step_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
