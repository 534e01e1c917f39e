.subckt logic VDD VSS CLK RSTN WAKE Q1 Q2 Q3 Q4 Q5 Q6 Q7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23
+ SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 SEL32 SEL33 SEL34 SEL35 SEL36 SEL37 SEL38
+ SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47 SEL48 SEL49 SEL50 SEL51 SEL52 SEL53
+ SEL54 SEL55 SEL56 SEL57 SEL58 SEL59 SEL60 SEL61 SEL62 SEL63 RST VRD AZ CIN TRK CLKC PD HOLD
+ BUSY VALID BIN0 BIN1 BIN2

* inputs, din[9] first
ain [ %vd(Q7 VSS) %vd(Q6 VSS) %vd(Q5 VSS) %vd(Q4 VSS) %vd(Q3 VSS) %vd(Q2 VSS) %vd(Q1 VSS)
+ %vd(WAKE VSS) %vd(RSTN VSS) %vd(CLK VSS) ]
+ [ q7_d q6_d q5_d q4_d q3_d q2_d q1_d wake_d rstn_d clk_d ] logic_in

* sequencer and encoder, dout[76] first
acore [ q7_d q6_d q5_d q4_d q3_d q2_d q1_d wake_d rstn_d clk_d ]
+ [ bin2_d bin1_d bin0_d valid_d busy_d hold_d pd_d clkc_d trk_d cin_d az_d vrd_d rst_d sel63_d
+ sel62_d sel61_d sel60_d sel59_d sel58_d sel57_d sel56_d sel55_d sel54_d sel53_d sel52_d
+ sel51_d sel50_d sel49_d sel48_d sel47_d sel46_d sel45_d sel44_d sel43_d sel42_d sel41_d
+ sel40_d sel39_d sel38_d sel37_d sel36_d sel35_d sel34_d sel33_d sel32_d sel31_d sel30_d
+ sel29_d sel28_d sel27_d sel26_d sel25_d sel24_d sel23_d sel22_d sel21_d sel20_d sel19_d
+ sel18_d sel17_d sel16_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d
+ sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d ] logic_core

* outputs
aout [ bin2_d bin1_d bin0_d valid_d busy_d hold_d pd_d clkc_d trk_d cin_d az_d vrd_d rst_d
+ sel63_d sel62_d sel61_d sel60_d sel59_d sel58_d sel57_d sel56_d sel55_d sel54_d sel53_d
+ sel52_d sel51_d sel50_d sel49_d sel48_d sel47_d sel46_d sel45_d sel44_d sel43_d sel42_d
+ sel41_d sel40_d sel39_d sel38_d sel37_d sel36_d sel35_d sel34_d sel33_d sel32_d sel31_d
+ sel30_d sel29_d sel28_d sel27_d sel26_d sel25_d sel24_d sel23_d sel22_d sel21_d sel20_d
+ sel19_d sel18_d sel17_d sel16_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d
+ sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d ]
+ [ %vd(BIN2 VSS) %vd(BIN1 VSS) %vd(BIN0 VSS) %vd(VALID VSS) %vd(BUSY VSS) %vd(HOLD VSS)
+ %vd(PD VSS) %vd(CLKC VSS) %vd(TRK VSS) %vd(CIN VSS) %vd(AZ VSS) %vd(VRD VSS) %vd(RST VSS)
+ %vd(SEL63 VSS) %vd(SEL62 VSS) %vd(SEL61 VSS) %vd(SEL60 VSS) %vd(SEL59 VSS) %vd(SEL58 VSS)
+ %vd(SEL57 VSS) %vd(SEL56 VSS) %vd(SEL55 VSS) %vd(SEL54 VSS) %vd(SEL53 VSS) %vd(SEL52 VSS)
+ %vd(SEL51 VSS) %vd(SEL50 VSS) %vd(SEL49 VSS) %vd(SEL48 VSS) %vd(SEL47 VSS) %vd(SEL46 VSS)
+ %vd(SEL45 VSS) %vd(SEL44 VSS) %vd(SEL43 VSS) %vd(SEL42 VSS) %vd(SEL41 VSS) %vd(SEL40 VSS)
+ %vd(SEL39 VSS) %vd(SEL38 VSS) %vd(SEL37 VSS) %vd(SEL36 VSS) %vd(SEL35 VSS) %vd(SEL34 VSS)
+ %vd(SEL33 VSS) %vd(SEL32 VSS) %vd(SEL31 VSS) %vd(SEL30 VSS) %vd(SEL29 VSS) %vd(SEL28 VSS)
+ %vd(SEL27 VSS) %vd(SEL26 VSS) %vd(SEL25 VSS) %vd(SEL24 VSS) %vd(SEL23 VSS) %vd(SEL22 VSS)
+ %vd(SEL21 VSS) %vd(SEL20 VSS) %vd(SEL19 VSS) %vd(SEL18 VSS) %vd(SEL17 VSS) %vd(SEL16 VSS)
+ %vd(SEL15 VSS) %vd(SEL14 VSS) %vd(SEL13 VSS) %vd(SEL12 VSS) %vd(SEL11 VSS) %vd(SEL10 VSS)
+ %vd(SEL9 VSS) %vd(SEL8 VSS) %vd(SEL7 VSS) %vd(SEL6 VSS) %vd(SEL5 VSS) %vd(SEL4 VSS)
+ %vd(SEL3 VSS) %vd(SEL2 VSS) %vd(SEL1 VSS) %vd(SEL0 VSS) ] logic_out

.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_core d_cosim simulation="ivlng" sim_args=[{logic_vvp}] delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends logic
