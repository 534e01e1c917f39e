* cds_amp
.subckt cds_amp VDD VSS COL OUT VREF AZ CIN PD HOLD FLUSH VBN VBP VCN VCP

* control inverters
* small, drives the az switch gate
xazbp azb AZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xazbn azb AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* second stage, so the dummy turns on after the switch is off
xazdp azd azb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xazdn azd azb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* first of two stages, so the input switch opens after the az switch
xcinbp cinb CIN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcinbn cinb CIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* small, drives the input switch gate
xcindp cind cinb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcindn cind cinb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* small, power switch gates only
xpdbp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdbn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* small, hold switch gates only
xhldp holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhldn holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* second stage, so the vcn dummy turns on after its switch is off
xhlddp holdd holdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhlddn holdd holdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* held bias
* Each bias side is pulled to the rail that turns its switch hard off in power-down
* (vbp to vdd, vcn and vcp to ground), except vbn, whose switch leaks with vgs of 0.
* minimum width for little charge, l=0.3 against leakage at vds of 0.6 v
xhbn VBN HOLD nb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about half the switch channel
xhbnd nb holdb nb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1 pf
xcbn nb VSS sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
* minimum size, reverse biased in sleep
xhbp VBP HOLD pb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1 pf
xcbp pb VDD sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
* Low vt, because vcn sits near 1 v where a regular device barely conducts at 1.62 v. Even so it
* is near threshold at ss_cold, and w=0.42 l=1 charged cn in 6 us, so the channel area is kept
* and w/l raised fourfold.
xhcn VCN holdb cn VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* a third of the switch channel, about the share the switch leaves on cn
xhcnd cn holdd cn VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1 pf
xccn cn VSS sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
* vcp spans 0.5 to 1.2 v over corners, so a gate pair, l=0.35 against leakage
xhcpn VCP HOLD cp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* vcp spans 0.5 to 1.2 v over corners, so a gate pair
xhcpp VCP holdb cp VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1 pf
xccp cp VDD sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25

* input pair
* 18 ua at gm/id about 22, area for 1 mv offset sigma
xin1 fb x tail VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xin2 fa VREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
* power switch, about 15 mv at 36 ua
xtsw tail pdb td VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 36 units of the bias diode
xtail td nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=36 m=36 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding sources
* 29 units of the vbp diode, gm/id about 6 so their offset counts little
xsa sa pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3 mult=29 m=29 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb sb pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3 mult=29 m=29 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power switch, under 10 mv at 29 ua
xswa fa PD sa VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswb fb PD sb VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascodes
* low vt for headroom at 1.62 v, gm/id about 12 at 10 ua
xca md cp fa VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcb OUT cp fb VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* gm/id about 14 at 10 ua
xna md cn ba VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb OUT cn bb VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output mirror
* gm/id about 12, area for offset, pole still well above the crossover
xma ba md VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb bb md VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switched capacitors
* low vt, passes the column up to 1.1 v
xcin COL cind ci VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cs, three units of 0.3 pf
xcs1 x ci sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcs2 x ci sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcs3 x ci sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* cf, 0.3 pf
xcf x OUT sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* low vt, conducts at 1.1 v with 1.62 v, wide enough for the auto-zero phase margin
xaz OUT azb x VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* just under half the switch, trimmed for the least residue spread over corners
xazd x azd x VDD sky130_fd_pr__pfet_01v8_lvt w=2.85 l=0.35 ad=0.827 as=0.827 pd=6.28 ps=6.28

* column load
* The resistor's current follows the column level (13 ua at tt, 5 ua at ss_cold), which settles
* both samples far better than a current source alone. The sink beside it adds the current that the
* resistor lacks on a low column, where the follower is nearly off.
xsink sk VSS VSS sky130_fd_pr__res_high_po w=0.35 l=45
* four units of the bias diode, about 4 ua; one draw, since its mismatch only moves the follower's
* level, which the cds takes out
xisink sk nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* power switch, a few mv at 17 ua
xssw COL pdb sk VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* column clamp, about 400 ohm
* It grounds the column during the flush, so every soft reset starts from the same column, and
* grounds the column and the Cs plate through CIN before each row, so the follower settles both
* samples from below.
xclamp COL FLUSH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
