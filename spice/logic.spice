.subckt logic VDD VSS CLK RSTN WAKE Q1 Q2 Q3 Q4 Q5 Q6 Q7 SELN0 SELN1 SELN2 SELN3 SELN4 SELN5
+ SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15 SELN16 SELN17 SELN18 SELN19
+ SELN20 SELN21 SELN22 SELN23 SELN24 SELN25 SELN26 SELN27 SELN28 SELN29 SELN30 SELN31 SELN32
+ SELN33 SELN34 SELN35 SELN36 SELN37 SELN38 SELN39 SELN40 SELN41 SELN42 SELN43 SELN44 SELN45
+ SELN46 SELN47 SELN48 SELN49 SELN50 SELN51 SELN52 SELN53 SELN54 SELN55 SELN56 SELN57 SELN58
+ SELN59 SELN60 SELN61 SELN62 SELN63 RSTN0 RSTN1 RSTN2 RSTN3 RSTN4 RSTN5 RSTN6 RSTN7 RSTN8
+ RSTN9 RSTN10 RSTN11 RSTN12 RSTN13 RSTN14 RSTN15 RSTN16 RSTN17 RSTN18 RSTN19 RSTN20 RSTN21
+ RSTN22 RSTN23 RSTN24 RSTN25 RSTN26 RSTN27 RSTN28 RSTN29 RSTN30 RSTN31 RSTN32 RSTN33 RSTN34
+ RSTN35 RSTN36 RSTN37 RSTN38 RSTN39 RSTN40 RSTN41 RSTN42 RSTN43 RSTN44 RSTN45 RSTN46 RSTN47
+ RSTN48 RSTN49 RSTN50 RSTN51 RSTN52 RSTN53 RSTN54 RSTN55 RSTN56 RSTN57 RSTN58 RSTN59 RSTN60
+ RSTN61 RSTN62 RSTN63 VRDN0 VRDN1 VRDN2 VRDN3 VRDN4 VRDN5 VRDN6 VRDN7 VRDN8 VRDN9 VRDN10
+ VRDN11 VRDN12 VRDN13 VRDN14 VRDN15 VRDN16 VRDN17 VRDN18 VRDN19 VRDN20 VRDN21 VRDN22 VRDN23
+ VRDN24 VRDN25 VRDN26 VRDN27 VRDN28 VRDN29 VRDN30 VRDN31 VRDN32 VRDN33 VRDN34 VRDN35 VRDN36
+ VRDN37 VRDN38 VRDN39 VRDN40 VRDN41 VRDN42 VRDN43 VRDN44 VRDN45 VRDN46 VRDN47 VRDN48 VRDN49
+ VRDN50 VRDN51 VRDN52 VRDN53 VRDN54 VRDN55 VRDN56 VRDN57 VRDN58 VRDN59 VRDN60 VRDN61 VRDN62
+ VRDN63 RST VRD AZ CIN TRK CLKC PD HOLD BUSY VALID BIN0 BIN1 BIN2
+ params: vvp="$ROOT/build/rtl/lynrow_logic.vvp"

* inputs, din[9] first; the clock arrives as an event node
ain [ %vd(Q7 VSS) %vd(Q6 VSS) %vd(Q5 VSS) %vd(Q4 VSS) %vd(Q3 VSS) %vd(Q2 VSS) %vd(Q1 VSS)
+ %vd(WAKE VSS) %vd(RSTN VSS) ] [ q7_d q6_d q5_d q4_d q3_d q2_d q1_d wake_d rstn_d ] logic_in

* sequencer, encoder and row driver, vrd_n[63] first
acore [ q7_d q6_d q5_d q4_d q3_d q2_d q1_d wake_d rstn_d CLK ] [ vrdn63_d vrdn62_d vrdn61_d
+ vrdn60_d vrdn59_d vrdn58_d vrdn57_d vrdn56_d vrdn55_d vrdn54_d vrdn53_d vrdn52_d vrdn51_d
+ vrdn50_d vrdn49_d vrdn48_d vrdn47_d vrdn46_d vrdn45_d vrdn44_d vrdn43_d vrdn42_d vrdn41_d
+ vrdn40_d vrdn39_d vrdn38_d vrdn37_d vrdn36_d vrdn35_d vrdn34_d vrdn33_d vrdn32_d vrdn31_d
+ vrdn30_d vrdn29_d vrdn28_d vrdn27_d vrdn26_d vrdn25_d vrdn24_d vrdn23_d vrdn22_d vrdn21_d
+ vrdn20_d vrdn19_d vrdn18_d vrdn17_d vrdn16_d vrdn15_d vrdn14_d vrdn13_d vrdn12_d vrdn11_d
+ vrdn10_d vrdn9_d vrdn8_d vrdn7_d vrdn6_d vrdn5_d vrdn4_d vrdn3_d vrdn2_d vrdn1_d vrdn0_d
+ rstn63_d rstn62_d rstn61_d rstn60_d rstn59_d rstn58_d rstn57_d rstn56_d rstn55_d rstn54_d
+ rstn53_d rstn52_d rstn51_d rstn50_d rstn49_d rstn48_d rstn47_d rstn46_d rstn45_d rstn44_d
+ rstn43_d rstn42_d rstn41_d rstn40_d rstn39_d rstn38_d rstn37_d rstn36_d rstn35_d rstn34_d
+ rstn33_d rstn32_d rstn31_d rstn30_d rstn29_d rstn28_d rstn27_d rstn26_d rstn25_d rstn24_d
+ rstn23_d rstn22_d rstn21_d rstn20_d rstn19_d rstn18_d rstn17_d rstn16_d rstn15_d rstn14_d
+ rstn13_d rstn12_d rstn11_d rstn10_d rstn9_d rstn8_d rstn7_d rstn6_d rstn5_d rstn4_d rstn3_d
+ rstn2_d rstn1_d rstn0_d seln63_d seln62_d seln61_d seln60_d seln59_d seln58_d seln57_d
+ seln56_d seln55_d seln54_d seln53_d seln52_d seln51_d seln50_d seln49_d seln48_d seln47_d
+ seln46_d seln45_d seln44_d seln43_d seln42_d seln41_d seln40_d seln39_d seln38_d seln37_d
+ seln36_d seln35_d seln34_d seln33_d seln32_d seln31_d seln30_d seln29_d seln28_d seln27_d
+ seln26_d seln25_d seln24_d seln23_d seln22_d seln21_d seln20_d seln19_d seln18_d seln17_d
+ seln16_d seln15_d seln14_d seln13_d seln12_d seln11_d seln10_d seln9_d seln8_d seln7_d
+ seln6_d seln5_d seln4_d seln3_d seln2_d seln1_d seln0_d bin2_d bin1_d bin0_d valid_d busy_d
+ hold_d pd_d clkc_d trk_d cin_d az_d vrd_d rst_d ] logic_core

* outputs, one bridge a group because ngspice crashes on a bridge of 205 ports
aoutvrd [ vrdn63_d vrdn62_d vrdn61_d vrdn60_d vrdn59_d vrdn58_d vrdn57_d vrdn56_d vrdn55_d
+ vrdn54_d vrdn53_d vrdn52_d vrdn51_d vrdn50_d vrdn49_d vrdn48_d vrdn47_d vrdn46_d vrdn45_d
+ vrdn44_d vrdn43_d vrdn42_d vrdn41_d vrdn40_d vrdn39_d vrdn38_d vrdn37_d vrdn36_d vrdn35_d
+ vrdn34_d vrdn33_d vrdn32_d vrdn31_d vrdn30_d vrdn29_d vrdn28_d vrdn27_d vrdn26_d vrdn25_d
+ vrdn24_d vrdn23_d vrdn22_d vrdn21_d vrdn20_d vrdn19_d vrdn18_d vrdn17_d vrdn16_d vrdn15_d
+ vrdn14_d vrdn13_d vrdn12_d vrdn11_d vrdn10_d vrdn9_d vrdn8_d vrdn7_d vrdn6_d vrdn5_d vrdn4_d
+ vrdn3_d vrdn2_d vrdn1_d vrdn0_d ] [ %vd(VRDN63 VSS) %vd(VRDN62 VSS) %vd(VRDN61 VSS)
+ %vd(VRDN60 VSS) %vd(VRDN59 VSS) %vd(VRDN58 VSS) %vd(VRDN57 VSS) %vd(VRDN56 VSS)
+ %vd(VRDN55 VSS) %vd(VRDN54 VSS) %vd(VRDN53 VSS) %vd(VRDN52 VSS) %vd(VRDN51 VSS)
+ %vd(VRDN50 VSS) %vd(VRDN49 VSS) %vd(VRDN48 VSS) %vd(VRDN47 VSS) %vd(VRDN46 VSS)
+ %vd(VRDN45 VSS) %vd(VRDN44 VSS) %vd(VRDN43 VSS) %vd(VRDN42 VSS) %vd(VRDN41 VSS)
+ %vd(VRDN40 VSS) %vd(VRDN39 VSS) %vd(VRDN38 VSS) %vd(VRDN37 VSS) %vd(VRDN36 VSS)
+ %vd(VRDN35 VSS) %vd(VRDN34 VSS) %vd(VRDN33 VSS) %vd(VRDN32 VSS) %vd(VRDN31 VSS)
+ %vd(VRDN30 VSS) %vd(VRDN29 VSS) %vd(VRDN28 VSS) %vd(VRDN27 VSS) %vd(VRDN26 VSS)
+ %vd(VRDN25 VSS) %vd(VRDN24 VSS) %vd(VRDN23 VSS) %vd(VRDN22 VSS) %vd(VRDN21 VSS)
+ %vd(VRDN20 VSS) %vd(VRDN19 VSS) %vd(VRDN18 VSS) %vd(VRDN17 VSS) %vd(VRDN16 VSS)
+ %vd(VRDN15 VSS) %vd(VRDN14 VSS) %vd(VRDN13 VSS) %vd(VRDN12 VSS) %vd(VRDN11 VSS)
+ %vd(VRDN10 VSS) %vd(VRDN9 VSS) %vd(VRDN8 VSS) %vd(VRDN7 VSS) %vd(VRDN6 VSS) %vd(VRDN5 VSS)
+ %vd(VRDN4 VSS) %vd(VRDN3 VSS) %vd(VRDN2 VSS) %vd(VRDN1 VSS) %vd(VRDN0 VSS) ] logic_out
aoutrst [ rstn63_d rstn62_d rstn61_d rstn60_d rstn59_d rstn58_d rstn57_d rstn56_d rstn55_d
+ rstn54_d rstn53_d rstn52_d rstn51_d rstn50_d rstn49_d rstn48_d rstn47_d rstn46_d rstn45_d
+ rstn44_d rstn43_d rstn42_d rstn41_d rstn40_d rstn39_d rstn38_d rstn37_d rstn36_d rstn35_d
+ rstn34_d rstn33_d rstn32_d rstn31_d rstn30_d rstn29_d rstn28_d rstn27_d rstn26_d rstn25_d
+ rstn24_d rstn23_d rstn22_d rstn21_d rstn20_d rstn19_d rstn18_d rstn17_d rstn16_d rstn15_d
+ rstn14_d rstn13_d rstn12_d rstn11_d rstn10_d rstn9_d rstn8_d rstn7_d rstn6_d rstn5_d rstn4_d
+ rstn3_d rstn2_d rstn1_d rstn0_d ] [ %vd(RSTN63 VSS) %vd(RSTN62 VSS) %vd(RSTN61 VSS)
+ %vd(RSTN60 VSS) %vd(RSTN59 VSS) %vd(RSTN58 VSS) %vd(RSTN57 VSS) %vd(RSTN56 VSS)
+ %vd(RSTN55 VSS) %vd(RSTN54 VSS) %vd(RSTN53 VSS) %vd(RSTN52 VSS) %vd(RSTN51 VSS)
+ %vd(RSTN50 VSS) %vd(RSTN49 VSS) %vd(RSTN48 VSS) %vd(RSTN47 VSS) %vd(RSTN46 VSS)
+ %vd(RSTN45 VSS) %vd(RSTN44 VSS) %vd(RSTN43 VSS) %vd(RSTN42 VSS) %vd(RSTN41 VSS)
+ %vd(RSTN40 VSS) %vd(RSTN39 VSS) %vd(RSTN38 VSS) %vd(RSTN37 VSS) %vd(RSTN36 VSS)
+ %vd(RSTN35 VSS) %vd(RSTN34 VSS) %vd(RSTN33 VSS) %vd(RSTN32 VSS) %vd(RSTN31 VSS)
+ %vd(RSTN30 VSS) %vd(RSTN29 VSS) %vd(RSTN28 VSS) %vd(RSTN27 VSS) %vd(RSTN26 VSS)
+ %vd(RSTN25 VSS) %vd(RSTN24 VSS) %vd(RSTN23 VSS) %vd(RSTN22 VSS) %vd(RSTN21 VSS)
+ %vd(RSTN20 VSS) %vd(RSTN19 VSS) %vd(RSTN18 VSS) %vd(RSTN17 VSS) %vd(RSTN16 VSS)
+ %vd(RSTN15 VSS) %vd(RSTN14 VSS) %vd(RSTN13 VSS) %vd(RSTN12 VSS) %vd(RSTN11 VSS)
+ %vd(RSTN10 VSS) %vd(RSTN9 VSS) %vd(RSTN8 VSS) %vd(RSTN7 VSS) %vd(RSTN6 VSS) %vd(RSTN5 VSS)
+ %vd(RSTN4 VSS) %vd(RSTN3 VSS) %vd(RSTN2 VSS) %vd(RSTN1 VSS) %vd(RSTN0 VSS) ] logic_out
aoutsel [ seln63_d seln62_d seln61_d seln60_d seln59_d seln58_d seln57_d seln56_d seln55_d
+ seln54_d seln53_d seln52_d seln51_d seln50_d seln49_d seln48_d seln47_d seln46_d seln45_d
+ seln44_d seln43_d seln42_d seln41_d seln40_d seln39_d seln38_d seln37_d seln36_d seln35_d
+ seln34_d seln33_d seln32_d seln31_d seln30_d seln29_d seln28_d seln27_d seln26_d seln25_d
+ seln24_d seln23_d seln22_d seln21_d seln20_d seln19_d seln18_d seln17_d seln16_d seln15_d
+ seln14_d seln13_d seln12_d seln11_d seln10_d seln9_d seln8_d seln7_d seln6_d seln5_d seln4_d
+ seln3_d seln2_d seln1_d seln0_d ] [ %vd(SELN63 VSS) %vd(SELN62 VSS) %vd(SELN61 VSS)
+ %vd(SELN60 VSS) %vd(SELN59 VSS) %vd(SELN58 VSS) %vd(SELN57 VSS) %vd(SELN56 VSS)
+ %vd(SELN55 VSS) %vd(SELN54 VSS) %vd(SELN53 VSS) %vd(SELN52 VSS) %vd(SELN51 VSS)
+ %vd(SELN50 VSS) %vd(SELN49 VSS) %vd(SELN48 VSS) %vd(SELN47 VSS) %vd(SELN46 VSS)
+ %vd(SELN45 VSS) %vd(SELN44 VSS) %vd(SELN43 VSS) %vd(SELN42 VSS) %vd(SELN41 VSS)
+ %vd(SELN40 VSS) %vd(SELN39 VSS) %vd(SELN38 VSS) %vd(SELN37 VSS) %vd(SELN36 VSS)
+ %vd(SELN35 VSS) %vd(SELN34 VSS) %vd(SELN33 VSS) %vd(SELN32 VSS) %vd(SELN31 VSS)
+ %vd(SELN30 VSS) %vd(SELN29 VSS) %vd(SELN28 VSS) %vd(SELN27 VSS) %vd(SELN26 VSS)
+ %vd(SELN25 VSS) %vd(SELN24 VSS) %vd(SELN23 VSS) %vd(SELN22 VSS) %vd(SELN21 VSS)
+ %vd(SELN20 VSS) %vd(SELN19 VSS) %vd(SELN18 VSS) %vd(SELN17 VSS) %vd(SELN16 VSS)
+ %vd(SELN15 VSS) %vd(SELN14 VSS) %vd(SELN13 VSS) %vd(SELN12 VSS) %vd(SELN11 VSS)
+ %vd(SELN10 VSS) %vd(SELN9 VSS) %vd(SELN8 VSS) %vd(SELN7 VSS) %vd(SELN6 VSS) %vd(SELN5 VSS)
+ %vd(SELN4 VSS) %vd(SELN3 VSS) %vd(SELN2 VSS) %vd(SELN1 VSS) %vd(SELN0 VSS) ] logic_out
aoutcontrol [ bin2_d bin1_d bin0_d valid_d busy_d hold_d pd_d clkc_d trk_d cin_d az_d vrd_d
+ rst_d ] [ %vd(BIN2 VSS) %vd(BIN1 VSS) %vd(BIN0 VSS) %vd(VALID VSS) %vd(BUSY VSS)
+ %vd(HOLD VSS) %vd(PD VSS) %vd(CLKC VSS) %vd(TRK VSS) %vd(CIN VSS) %vd(AZ VSS) %vd(VRD VSS)
+ %vd(RST VSS) ] logic_out

.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_core d_cosim simulation="ivlng" sim_args=[{vvp}] delay=1n
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends logic
