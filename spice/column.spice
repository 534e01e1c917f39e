* lynrow column: 64 rows, cds amplifier, bias, ladder, seven comparators, logic
.subckt row VDD VSS SEL RST VRD COLA COLB PIX

* row drivers
xselbuf SEL VSS VSS VDD VDD SELR sky130_fd_sc_hd__buf_2
xrstgate RST SEL VSS VSS VDD VDD RSTR sky130_fd_sc_hd__and2_1
xvrdgate VRD SEL VSS VSS VDD VDD VRDR sky130_fd_sc_hd__nand2b_1

xpixel VDD VSS RSTR VRDR SELR PIX COLA pixel

* 50 um of column wire, met2 at 0.14 um
rwire COLA COLB 45
cwire COLA VSS 9f
.ends

.subckt column VDD VSS VREFA VREFL IREF CLK RSTN WAKE BUSY VALID BIN0 BIN1 BIN2 PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15 PIX16 PIX17 PIX18 PIX19 PIX20 PIX21 PIX22 PIX23 PIX24 PIX25 PIX26 PIX27 PIX28 PIX29 PIX30 PIX31 PIX32 PIX33 PIX34 PIX35 PIX36 PIX37 PIX38 PIX39 PIX40 PIX41 PIX42 PIX43 PIX44 PIX45 PIX46 PIX47 PIX48 PIX49 PIX50 PIX51 PIX52 PIX53 PIX54 PIX55 PIX56 PIX57 PIX58 PIX59 PIX60 PIX61 PIX62 PIX63

xlogic VDD VSS CLK RSTN WAKE Q1 Q2 Q3 Q4 Q5 Q6 Q7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 SEL32 SEL33 SEL34 SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47 SEL48 SEL49 SEL50 SEL51 SEL52 SEL53 SEL54 SEL55 SEL56 SEL57 SEL58 SEL59 SEL60 SEL61 SEL62 SEL63 RST VRD AZL CINL TRKL CLKCL PDL HOLDL BUSY VALID BIN0 BIN1 BIN2 logic

* rows, row 0 at the far end of the column
xrow0 VDD VSS SEL0 RST VRD col0 col1 PIX0 row
xrow1 VDD VSS SEL1 RST VRD col1 col2 PIX1 row
xrow2 VDD VSS SEL2 RST VRD col2 col3 PIX2 row
xrow3 VDD VSS SEL3 RST VRD col3 col4 PIX3 row
xrow4 VDD VSS SEL4 RST VRD col4 col5 PIX4 row
xrow5 VDD VSS SEL5 RST VRD col5 col6 PIX5 row
xrow6 VDD VSS SEL6 RST VRD col6 col7 PIX6 row
xrow7 VDD VSS SEL7 RST VRD col7 col8 PIX7 row
xrow8 VDD VSS SEL8 RST VRD col8 col9 PIX8 row
xrow9 VDD VSS SEL9 RST VRD col9 col10 PIX9 row
xrow10 VDD VSS SEL10 RST VRD col10 col11 PIX10 row
xrow11 VDD VSS SEL11 RST VRD col11 col12 PIX11 row
xrow12 VDD VSS SEL12 RST VRD col12 col13 PIX12 row
xrow13 VDD VSS SEL13 RST VRD col13 col14 PIX13 row
xrow14 VDD VSS SEL14 RST VRD col14 col15 PIX14 row
xrow15 VDD VSS SEL15 RST VRD col15 col16 PIX15 row
xrow16 VDD VSS SEL16 RST VRD col16 col17 PIX16 row
xrow17 VDD VSS SEL17 RST VRD col17 col18 PIX17 row
xrow18 VDD VSS SEL18 RST VRD col18 col19 PIX18 row
xrow19 VDD VSS SEL19 RST VRD col19 col20 PIX19 row
xrow20 VDD VSS SEL20 RST VRD col20 col21 PIX20 row
xrow21 VDD VSS SEL21 RST VRD col21 col22 PIX21 row
xrow22 VDD VSS SEL22 RST VRD col22 col23 PIX22 row
xrow23 VDD VSS SEL23 RST VRD col23 col24 PIX23 row
xrow24 VDD VSS SEL24 RST VRD col24 col25 PIX24 row
xrow25 VDD VSS SEL25 RST VRD col25 col26 PIX25 row
xrow26 VDD VSS SEL26 RST VRD col26 col27 PIX26 row
xrow27 VDD VSS SEL27 RST VRD col27 col28 PIX27 row
xrow28 VDD VSS SEL28 RST VRD col28 col29 PIX28 row
xrow29 VDD VSS SEL29 RST VRD col29 col30 PIX29 row
xrow30 VDD VSS SEL30 RST VRD col30 col31 PIX30 row
xrow31 VDD VSS SEL31 RST VRD col31 col32 PIX31 row
xrow32 VDD VSS SEL32 RST VRD col32 col33 PIX32 row
xrow33 VDD VSS SEL33 RST VRD col33 col34 PIX33 row
xrow34 VDD VSS SEL34 RST VRD col34 col35 PIX34 row
xrow35 VDD VSS SEL35 RST VRD col35 col36 PIX35 row
xrow36 VDD VSS SEL36 RST VRD col36 col37 PIX36 row
xrow37 VDD VSS SEL37 RST VRD col37 col38 PIX37 row
xrow38 VDD VSS SEL38 RST VRD col38 col39 PIX38 row
xrow39 VDD VSS SEL39 RST VRD col39 col40 PIX39 row
xrow40 VDD VSS SEL40 RST VRD col40 col41 PIX40 row
xrow41 VDD VSS SEL41 RST VRD col41 col42 PIX41 row
xrow42 VDD VSS SEL42 RST VRD col42 col43 PIX42 row
xrow43 VDD VSS SEL43 RST VRD col43 col44 PIX43 row
xrow44 VDD VSS SEL44 RST VRD col44 col45 PIX44 row
xrow45 VDD VSS SEL45 RST VRD col45 col46 PIX45 row
xrow46 VDD VSS SEL46 RST VRD col46 col47 PIX46 row
xrow47 VDD VSS SEL47 RST VRD col47 col48 PIX47 row
xrow48 VDD VSS SEL48 RST VRD col48 col49 PIX48 row
xrow49 VDD VSS SEL49 RST VRD col49 col50 PIX49 row
xrow50 VDD VSS SEL50 RST VRD col50 col51 PIX50 row
xrow51 VDD VSS SEL51 RST VRD col51 col52 PIX51 row
xrow52 VDD VSS SEL52 RST VRD col52 col53 PIX52 row
xrow53 VDD VSS SEL53 RST VRD col53 col54 PIX53 row
xrow54 VDD VSS SEL54 RST VRD col54 col55 PIX54 row
xrow55 VDD VSS SEL55 RST VRD col55 col56 PIX55 row
xrow56 VDD VSS SEL56 RST VRD col56 col57 PIX56 row
xrow57 VDD VSS SEL57 RST VRD col57 col58 PIX57 row
xrow58 VDD VSS SEL58 RST VRD col58 col59 PIX58 row
xrow59 VDD VSS SEL59 RST VRD col59 col60 PIX59 row
xrow60 VDD VSS SEL60 RST VRD col60 col61 PIX60 row
xrow61 VDD VSS SEL61 RST VRD col61 col62 PIX61 row
xrow62 VDD VSS SEL62 RST VRD col62 col63 PIX62 row
xrow63 VDD VSS SEL63 RST VRD col63 COL PIX63 row

* column controls
xazbuf AZL VSS VSS VDD VDD AZ sky130_fd_sc_hd__buf_2
xcinbuf CINL VSS VSS VDD VDD CIN sky130_fd_sc_hd__buf_2
xpdbuf PDL VSS VSS VDD VDD PD sky130_fd_sc_hd__buf_2
xholdbuf HOLDL VSS VSS VDD VDD HOLD sky130_fd_sc_hd__buf_2
xtrkbuf TRKL VSS VSS VDD VDD TRK sky130_fd_sc_hd__buf_4
xclkcbuf CLKCL VSS VSS VDD VDD CLKC sky130_fd_sc_hd__buf_4

* analog chain
xbias VDD VSS IREF PD VBN VBP VCN VCP bias
xamp VDD VSS COL OUT VREFA AZ CIN PD HOLD VBN VBP VCN VCP cds_amp
xladder VDD VREFL VSS PD T1 T2 T3 T4 T5 T6 T7 ladder

* comparators, n type on the upper taps, p type on the lower
xcmp1 VDD VSS CLKC TRK T1 OUT Q1 strongarm_n
xcmp2 VDD VSS CLKC TRK T2 OUT Q2 strongarm_n
xcmp3 VDD VSS CLKC TRK T3 OUT Q3 strongarm_n
xcmp4 VDD VSS CLKC TRK T4 OUT Q4 strongarm_n
xcmp5 VDD VSS CLKC TRK T5 OUT Q5 strongarm_p
xcmp6 VDD VSS CLKC TRK T6 OUT Q6 strongarm_p
xcmp7 VDD VSS CLKC TRK T7 OUT Q7 strongarm_p

* output wire to the comparators
cout OUT VSS 20f
.ends
