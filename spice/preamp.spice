* preamp
.subckt preamp VDD VSS PD AZ VREF TAP OUT OUTP OUTN

* control inverters
* small, drives the tail switch gate
xpdbp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdbn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* az delayed by one to four inverters, the hold switches on the first and their dummies on the second
xaz1p az1 AZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaz1n az1 AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaz2p az2 az1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaz2n az2 az1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaz3p az3 az2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaz3n az3 az2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaz4p az4 az3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaz4n az4 az3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input selection, break before make both ways
* B joins the tap only while az2 and az4 are both high, and OUT only while both are low. When AZ
* falls the hold switches open first, B leaves the tap next and joins OUT last, after the
* amplifier's own auto-zero switch has opened, so no charge of B's reaches X.
* nand of az2 and az4, gate of the tap switch, unit sizes
xtapnp tapb az2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapnp4 tapb az4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapnn tapb az2 tapm VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtapnn4 tapm az4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* nor of az2 and az4 with its inverter, gates of the switch to OUT
xoutnp outm az2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutnp4 outs az4 outm VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutnn outs az2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoutnn4 outs az4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoutbp outsb outs VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutbn outsb outs VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* low vt, conducts at the tap (1.06 to 1.08 v) at 1.62 v and -40 c
xbtap b tapb TAP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* lvt transmission gate as in the comparator's track switches, follows OUT over 0.3 to 1.1 v
xboutn b outs OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xboutp b outsb OUT VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair
* gm/id about 20 at 4 ua a side, small because the offset is stored and B loads OUT
xina da TAP tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinb db b tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* power switch, a few mv at 8 ua
xtsw tail pdb ts VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The tail current is the source level of the pair over this resistor, so it is on as soon as PD
* falls, with no bias line to settle after a wake. 8 ua at tt, 7 ua at ss_cold, 10 ua at ff_hot.
xrtail ts VSS VSS sky130_fd_pr__res_high_po w=0.35 l=55

* loads, 100 kohm for a gain near 8 and 5 ns of output time constant while tracking
xrla VDD da VSS sky130_fd_pr__res_high_po w=0.35 l=102
xrlb VDD db VSS sky130_fd_pr__res_high_po w=0.35 l=102

* output offset storage
* 100 ff each, about half the signal reaches the comparator's 72 ff and its input gates. The
* output settles through it in 12 ns while AZ is high, about 8 time constants from a row that
* left it saturated.
xcsp db OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn da OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* low vt, 11 kohm at 1.1 v at ss_cold, small against the 100 kohm loads
xhp OUTP az1 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn OUTN az1 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half of each hold switch, driven in antiphase
xhpd OUTP az2 OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhnd OUTN az2 OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
