.include $ROOT/spice/logic.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/include/chip_clock.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options gmin=1e-15 method=gear klu
.param cdiode=10.82f

* supplies, ramped at power-on
vdd vddsrc 0 pwl(0 0 1u {vdd})
rvdd vddsrc vdd 0.5
vaux auxsrc 0 pwl(0 0 1u {vdd})
raux auxsrc aux 0.5

* reference, one source, separate wires to the amplifier and the ladder
vref refsrc 0 {1.1 + 0}
rref refsrc vref 10
cref vref 0 100p
rrefa vref vrefa 5
rrefl vref vrefl 5

* reference current, a mirror that collapses when the bias input opens
iset pgate 0 1u
xrefdiode pgate pgate aux aux sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefout irefout pgate aux aux sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ammeter on the reference current
viref irefout iref 0

* chip clock, reset and wake
rrstn rstnsrc rstn 1k
rwake wakesrc wake 1k
xclock wake busy clk chip_clock

xcol vdd 0 vrefa vrefl iref clk rstn wake busy valid bin0 bin1 bin2
+ pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10 pix11 pix12 pix13 pix14 pix15
+ pix16 pix17 pix18 pix19 pix20 pix21 pix22 pix23 pix24 pix25 pix26 pix27 pix28 pix29 pix30 pix31
+ pix32 pix33 pix34 pix35 pix36 pix37 pix38 pix39 pix40 pix41 pix42 pix43 pix44 pix45 pix46 pix47
+ pix48 pix49 pix50 pix51 pix52 pix53 pix54 pix55 pix56 pix57 pix58 pix59 pix60 pix61 pix62 pix63 column
