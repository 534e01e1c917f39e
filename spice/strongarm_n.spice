* strongarm_n
.subckt strongarm_n VDD VSS CLK TRK INP INN Q

* track switches
* unit inverter, it drives two switch gates
xtrk_inv_p trk_b TRK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrk_inv_n trk_b TRK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
* lvt gates, so one side conducts over 0.3 to 1.1 V at 1.62 V and -40 C; 1 um keeps the track time constant under 0.2 ns
xsw_pn INP TRK sample_p VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_pp INP trk_b sample_p VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_nn INN TRK sample_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_np INN trk_b sample_n VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 72 fF each, kT/C of the pair 0.34 mV rms, large enough against the input gates for a kickback under 0.3 mV
xcap_p sample_p VSS sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
xcap_n sample_n VSS sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85

* latch
* tail, wide enough for a 1 mV decision at T1 within 1 ns at ss_cold
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* input pair, gm/id about 10 while integrating (8.7 uA/um, about 100 uA a side), 6 um2 each, 1.9 mV sigma from the pair alone
xin_p drain_p sample_p tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xin_n drain_n sample_n tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* cross-coupled nfets, l=0.3 for area, their offset is divided by the pair gain
xlat_np out_p out_n drain_p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat_nn out_n out_p drain_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled pfets, minimum length for regeneration speed
xlat_pp out_p out_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat_pn out_n out_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* precharge, 1 um restores every node well within the reset half cycle
xrst_op out_p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_on out_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_dp drain_p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_dn drain_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
* The inverters give out_p and out_n the same load whatever state the latch below holds. Driving the
* set-reset gates directly made the decision follow the previous one at 1 mV.
* minimum widths, a weak pfet puts the threshold below mid-rail, under the common-mode dip of both outputs
xset_inv_p set out_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xset_inv_n set out_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreset_inv_p reset out_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreset_inv_n reset out_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nor set-reset latch
* series pfets at twice the width of the nfets, about a unit nor, enough for 5 fF
xq_pa stack_q reset VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq_pb Q q_b stack_q VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq_na Q reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xq_nb Q q_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xqb_pa stack_qb set VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb_pb q_b Q stack_qb VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb_na q_b set VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xqb_nb q_b Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends
