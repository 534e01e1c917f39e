* 3t pixel with flushed reset
.subckt pixel VDD VSS RST VRD SEL PIX COL

* reset, enclosed: a 0.15 um poly ring around a one-contact drain on the node
* The drain has no field-oxide edge, so pd equals w. Its leakage at ff and 85 C is a quarter of a
* minimum drain's, and the ring keeps the leakage of ionizing dose off the node.
xreset PIX RST VRD VSS sky130_fd_pr__nfet_01v8_lvt w=1.76 l=0.15 ad=0.0841 as=1.07 pd=1.76 ps=7.12

* follower, wide and short near weak inversion for headroom at ss_cold
xfollower VDD PIX MID VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29

* select, 4 um keeps its drop small at ff_hot with the column near 1.1 V
xselect MID SEL COL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=2.58 ps=8.58
.ends
