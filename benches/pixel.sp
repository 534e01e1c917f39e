pixel reset level, frame pedestal, image lag, gain, node share and column headroom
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
xamp vdd 0 col out vref vdd 0 0 vdd flush vbn vbp vcn vcp cds_amp
xamp2 vdd 0 col2 out2 vref vdd 0 0 vdd 0 vbn vbp vcn vcp cds_amp
xamp3 vdd 0 colg outg vref vdd 0 0 vdd 0 vbn vbp vcn vcp cds_amp
ccol col 0 0.64p
ccol2 col2 0 0.64p
ccolg colg 0 0.64p

* flushed and soft reset at row timing through the row line's resistance
* the same reset again after the dark frame, and after a frame with twice T7, for the image lag
vrst rstsrc 0 pwl(0 0 40n 0 40.1n {vdd} 87n {vdd} 87.1n 0
+ 100.24u 0 100.2401u {vdd} 100.287u {vdd} 100.2871u 0
+ 100.74u 0 100.7401u {vdd} 100.787u {vdd} 100.7871u 0)
rrst rstsrc rst 2.5k
vvrd vrdsrc 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 55.6n 0 55.7n {vdd}
+ 100.24u {vdd} 100.2401u 0 100.2556u 0 100.2557u {vdd}
+ 100.74u {vdd} 100.7401u 0 100.7556u 0 100.7557u {vdd})
rvrd vrdsrc vrd 2.5k
* column clamp during each flush, as the sequencer drives it
vflush flushsrc 0 pwl(0 0 40n 0 40.1n {vdd} 55.6n {vdd} 55.7n 0
+ 100.24u 0 100.2401u {vdd} 100.2556u {vdd} 100.2557u 0
+ 100.74u 0 100.7401u {vdd} 100.7556u {vdd} 100.7557u 0)
rflush flushsrc flush 1k
cdiode pix 0 10.44f
* twice T7, 37,508 e- in 10 ns
icharge pix 0 pwl(0 0 100.45u 0 100.451u 0.601u 100.461u 0.601u 100.462u 0)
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
tran 0.1n 100.9u 0 100n
meas tran reset_v find v(pix) at=150n
meas tran column_reset_v find v(col) at=150n
meas tran frame_v find v(pix) at=100.15u
meas tran dark_reset_v find v(pix) at=100.35u
meas tran bright_v find v(pix) at=100.6u
meas tran bright_reset_v find v(pix) at=100.85u
let frame_pedestal_e = (reset_v - frame_v)*12e-15/1.602e-19
echo "frame_pedestal_e = $&frame_pedestal_e"
let image_lag_e = (dark_reset_v - bright_reset_v)*12e-15/1.602e-19
echo "image_lag_e = $&image_lag_e"
let bright_step_v = dark_reset_v - bright_v
echo "bright_step_v = $&bright_step_v"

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
