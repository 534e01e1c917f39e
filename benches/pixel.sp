pixel reset level, gain, node share and column headroom
.options gmin=1e-15
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vdd vdd 0 {vdd}
vsel sel 0 {vdd}

* column load of the amplifier, powered with its input switch open
iset pgate 0 1u
xrefdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefout iref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vref vref 0 {1.1 + 0}
xbias vdd 0 iref 0 vbn vbp vcn vcp bias
xamp vdd 0 col out vref vdd 0 0 vdd 0 vbn vbp vcn vcp cds_amp
xamp2 vdd 0 col2 out2 vref vdd 0 0 vdd 0 vbn vbp vcn vcp cds_amp
xamp3 vdd 0 colg outg vref vdd 0 0 vdd 0 vbn vbp vcn vcp cds_amp
ccol col 0 0.6p
ccol2 col2 0 0.6p
ccolg colg 0 0.6p

* flushed and soft reset at row timing through the row line's resistance
vrst rstsrc 0 pwl(0 0 40n 0 40.1n {vdd} 87n {vdd} 87.1n 0)
rrst rstsrc rst 2.5k
vvrd vrdsrc 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 55.6n 0 55.7n {vdd})
rvrd vrdsrc vrd 2.5k
cdiode pix 0 10.82f
xp vdd 0 rst vrd sel pix col pixel

* copies held by a source, for gain, node share and headroom
vpix pixbias 0 1.2
rbig pixbias pixac 1e12
iac 0 pixac dc 0 ac 1
xq vdd 0 0 vdd sel pixac col2 pixel
xg vdd 0 0 vdd sel pixg colg pixel
vpixg pixg 0 1.2

.control
set num_threads=1
tran 0.1n 100.2u 0 100n
meas tran reset_v find v(pix) at=150n
meas tran column_reset_v find v(col) at=150n
meas tran frame_v find v(pix) at=100.15u
let frame_pedestal_e = (reset_v - frame_v)*12e-15/1.602e-19
echo "frame_pedestal_e = $&frame_pedestal_e"

* gain over 0 to T2, and the column step at 1.15 T7 from the reset level
let bottom = reset_v - 1172*1.602e-19/12e-15
let deep = reset_v - 1.15*18754*1.602e-19/12e-15
set top = "$&reset_v"
set bottom = "$&bottom"
set deep = "$&deep"
alter vpixg dc = $top
alter vpix dc = $top
op
let high = v(colg)
set high = "$&high"
alter vpixg dc = $bottom
op
let pixel_gain = ($high - v(colg))/($top - $bottom)
echo "pixel_gain = $&pixel_gain"
alter vpixg dc = $deep
op
let column_step_v = $high - v(colg)
echo "column_step_v = $&column_step_v"
ac lin 1 1meg 1meg
let node_share_ff = 1e15/(2*3.14159265*1e6*mag(v(pixac)))
echo "node_share_ff = $&node_share_ff"
.endc
.end
