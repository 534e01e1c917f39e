* pixel whose select device has no drain and source areas
.subckt pixel VDD VSS RST VRD SEL PIX COL
xreset PIX RST VRD VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfollower VDD PIX MID VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xselect MID SEL COL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 pd=2.58 ps=8.58
.ends
