* pair
.subckt pair VSS INP INN OUT BIAS
xin1 net1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1
xin2 OUT INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1
xtail TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
.ends
