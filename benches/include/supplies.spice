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
