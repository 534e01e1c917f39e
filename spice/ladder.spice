* threshold ladder hung from vref
.subckt ladder VDD VREF VSS PD T1 T2 T3 T4 T5 T6 T7

* segments, w=1 res_high_po, lengths from python3 -m lynrow.ladder
xr0 VREF T1 VSS sky130_fd_pr__res_high_po w=1 l=5.74
xr1 T1 T2 VSS sky130_fd_pr__res_high_po w=1 l=3.37
xr2 T2 T3 VSS sky130_fd_pr__res_high_po w=1 l=6.99
xr3 T3 T4 VSS sky130_fd_pr__res_high_po w=1 l=12.68
xr4 T4 T5 VSS sky130_fd_pr__res_high_po w=1 l=23.35
xr5 T5 T6 VSS sky130_fd_pr__res_high_po w=1 l=41.00
xr6 T6 T7 VSS sky130_fd_pr__res_high_po w=1 l=68.96
xr7 T7 FOOT VSS sky130_fd_pr__res_high_po w=1 l=165.78

* footer, about 300 ohm on, counted in the bottom segment
xfooter FOOT ON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvp ON PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn ON PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tap decoupling, 0.2 pf each keeps kickback and row-rate disturbance small
xc1 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2 T2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3 T3 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4 T4 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc5 T5 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc6 T6 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc7 T7 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
