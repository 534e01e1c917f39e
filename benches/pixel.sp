pixel reset level, gain and node share
.options gmin=1e-15
vdd vdd 0 {vdd}
vsel sel 0 {vdd}

* sink, 8 uA from a bench mirror as in the amplifier
iset vdd bn 1u
xsinkref bn bn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink col bn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ccol col 0 1.5p

* flushed and soft reset at row timing
vrst rstsrc 0 pwl(0 0 40n 0 40.2n {vdd} 87n {vdd} 87.2n 0)
rrst rstsrc rst 1k
vvrd vrdsrc 0 pwl(0 {vdd} 40n {vdd} 40.2n 0 55.6n 0 55.8n {vdd})
rvrd vrdsrc vrd 1k
cdiode pix 0 10.82f
xp vdd 0 rst vrd sel pix col pixel

* second copy held by a source for gain and node share
vpix pixbias 0 1.2
rbig pixbias pixac 1e12
iac 0 pixac dc 0 ac 1
xsink2 col2 bn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xq vdd 0 0 vdd sel pixac col2 pixel
xg vdd 0 0 vdd sel pixg colg pixel
vpixg pixg 0 1.2
xsink3 colg bn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
tran 0.1n 100.2u 0 100n
meas tran reset_v find v(pix) at=150n
meas tran column_reset_v find v(col) at=150n
meas tran frame_v find v(pix) at=100.15u
let frame_pedestal_e = (reset_v - frame_v)*12e-15/1.602e-19
echo "frame_pedestal_e = $&frame_pedestal_e"
let bottom = reset_v - 1172*1.602e-19/12e-15
set top = "$&reset_v"
set bottom = "$&bottom"
alter vpixg dc = $top
alter vpix dc = $top
op
let high = v(colg)
set high = "$&high"
alter vpixg dc = $bottom
op
let pixel_gain = ($high - v(colg))/($top - $bottom)
echo "pixel_gain = $&pixel_gain"
ac lin 1 1meg 1meg
let node_share_ff = 1e15/(2*3.14159265*1e6*mag(v(pixac)))
echo "node_share_ff = $&node_share_ff"
.endc
.end
