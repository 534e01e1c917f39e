* strongarm_p
.subckt strongarm_p VDD VSS CLK TRK INP INN Q

* track switches
* unit inverter, it drives two switch gates
xtrk_inv_p trk_b TRK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrk_inv_n trk_b TRK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
* lvt gates, so one side conducts over 0.3 to 1.1 V at 1.62 V and -40 C; 1 um keeps the track time constant under 0.2 ns
xsw_pn INP TRK sample_p VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_pp INP trk_b sample_p VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_nn INN TRK sample_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_np INN trk_b sample_n VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 64 fF each, kT/C of the pair 0.36 mV rms, large enough against the input gates for a kickback under 0.3 mV
xcap_p sample_p VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcap_n sample_n VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* clock inverter
* twice a unit inverter, it drives the tail and four precharge gates
xclk_inv_p clk_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclk_inv_n clk_b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* latch
* tail, wide enough for a 1 mV decision at the 0.889 V tap within 4 ns at ss_cold
xtail tail clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* input pair, lvt for headroom at the upper taps, gm/id about 5 while integrating (8.4 uA/um), area set by the kickback
xin_p drain_p sample_p tail VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_n drain_n sample_n tail VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* series pfets, minimum length so they pass the rising drains quickly
xlat_pp out_p out_n drain_p VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlat_pn out_n out_p drain_n VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cross-coupled nfets, minimum size, stronger than the series pfets per micron
xlat_np out_p out_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlat_nn out_n out_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* discharge, 0.65 um clears every node well within the reset half cycle
xrst_op out_p clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xrst_on out_n clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xrst_dp drain_p clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xrst_dn drain_n clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* output inverters
* The inverters give out_p and out_n the same load whatever state the latch below holds.
* strong pfet puts the threshold above mid-rail, over the common-mode rise of both outputs
xset_inv_p set_b out_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_inv_n set_b out_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreset_inv_p reset_b out_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_inv_n reset_b out_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nand set-reset latch
* unit nand, enough for 5 fF
xq_pa Q set_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq_pb Q q_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq_na Q set_b stack_q VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xq_nb stack_q q_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xqb_pa q_b reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_pb q_b Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_na q_b reset_b stack_qb VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xqb_nb stack_qb Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends
