* lynrow column: 64 rows, cds amplifier, bias, ladder, seven comparators, logic
.subckt row VDD VSS SELN RSTN VRDN COLA COLB PIX

* row line drivers
xselinv SELN VSS VSS VDD VDD SEL sky130_fd_sc_hd__inv_1
xrstinv RSTN VSS VSS VDD VDD RST sky130_fd_sc_hd__inv_1
xvrdinv VRDN VSS VSS VDD VDD VRD sky130_fd_sc_hd__inv_1

xpixel VDD VSS RST VRD SEL PIX COLA pixel

* 50 um of column wire, met2 at 0.14 um
rwire COLA COLB 45
cwire COLA VSS 9f
.ends

.subckt column VDD VSS VREFA VREFL IREF CLK RSTN WAKE BUSY VALID BIN0 BIN1 BIN2 PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15 PIX16 PIX17 PIX18 PIX19 PIX20 PIX21 PIX22 PIX23 PIX24 PIX25 PIX26 PIX27 PIX28 PIX29 PIX30 PIX31 PIX32 PIX33 PIX34 PIX35 PIX36 PIX37 PIX38 PIX39 PIX40 PIX41 PIX42 PIX43 PIX44 PIX45 PIX46 PIX47 PIX48 PIX49 PIX50 PIX51 PIX52 PIX53 PIX54 PIX55 PIX56 PIX57 PIX58 PIX59 PIX60 PIX61 PIX62 PIX63

xlogic VDD VSS CLK RSTN WAKE Q1 Q2 Q3 Q4 Q5 Q6 Q7 SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6
+ SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15 SELN16 SELN17 SELN18 SELN19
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
+ VRDN63 RST VRD AZL CINL TRKL CLKCL PDL HOLDL BUSY VALID BIN0 BIN1 BIN2 logic

* rows, row 0 at the far end of the column
xrow0 VDD VSS SELN0 RSTN0 VRDN0 col0 col1 PIX0 row
xrow1 VDD VSS SELN1 RSTN1 VRDN1 col1 col2 PIX1 row
xrow2 VDD VSS SELN2 RSTN2 VRDN2 col2 col3 PIX2 row
xrow3 VDD VSS SELN3 RSTN3 VRDN3 col3 col4 PIX3 row
xrow4 VDD VSS SELN4 RSTN4 VRDN4 col4 col5 PIX4 row
xrow5 VDD VSS SELN5 RSTN5 VRDN5 col5 col6 PIX5 row
xrow6 VDD VSS SELN6 RSTN6 VRDN6 col6 col7 PIX6 row
xrow7 VDD VSS SELN7 RSTN7 VRDN7 col7 col8 PIX7 row
xrow8 VDD VSS SELN8 RSTN8 VRDN8 col8 col9 PIX8 row
xrow9 VDD VSS SELN9 RSTN9 VRDN9 col9 col10 PIX9 row
xrow10 VDD VSS SELN10 RSTN10 VRDN10 col10 col11 PIX10 row
xrow11 VDD VSS SELN11 RSTN11 VRDN11 col11 col12 PIX11 row
xrow12 VDD VSS SELN12 RSTN12 VRDN12 col12 col13 PIX12 row
xrow13 VDD VSS SELN13 RSTN13 VRDN13 col13 col14 PIX13 row
xrow14 VDD VSS SELN14 RSTN14 VRDN14 col14 col15 PIX14 row
xrow15 VDD VSS SELN15 RSTN15 VRDN15 col15 col16 PIX15 row
xrow16 VDD VSS SELN16 RSTN16 VRDN16 col16 col17 PIX16 row
xrow17 VDD VSS SELN17 RSTN17 VRDN17 col17 col18 PIX17 row
xrow18 VDD VSS SELN18 RSTN18 VRDN18 col18 col19 PIX18 row
xrow19 VDD VSS SELN19 RSTN19 VRDN19 col19 col20 PIX19 row
xrow20 VDD VSS SELN20 RSTN20 VRDN20 col20 col21 PIX20 row
xrow21 VDD VSS SELN21 RSTN21 VRDN21 col21 col22 PIX21 row
xrow22 VDD VSS SELN22 RSTN22 VRDN22 col22 col23 PIX22 row
xrow23 VDD VSS SELN23 RSTN23 VRDN23 col23 col24 PIX23 row
xrow24 VDD VSS SELN24 RSTN24 VRDN24 col24 col25 PIX24 row
xrow25 VDD VSS SELN25 RSTN25 VRDN25 col25 col26 PIX25 row
xrow26 VDD VSS SELN26 RSTN26 VRDN26 col26 col27 PIX26 row
xrow27 VDD VSS SELN27 RSTN27 VRDN27 col27 col28 PIX27 row
xrow28 VDD VSS SELN28 RSTN28 VRDN28 col28 col29 PIX28 row
xrow29 VDD VSS SELN29 RSTN29 VRDN29 col29 col30 PIX29 row
xrow30 VDD VSS SELN30 RSTN30 VRDN30 col30 col31 PIX30 row
xrow31 VDD VSS SELN31 RSTN31 VRDN31 col31 col32 PIX31 row
xrow32 VDD VSS SELN32 RSTN32 VRDN32 col32 col33 PIX32 row
xrow33 VDD VSS SELN33 RSTN33 VRDN33 col33 col34 PIX33 row
xrow34 VDD VSS SELN34 RSTN34 VRDN34 col34 col35 PIX34 row
xrow35 VDD VSS SELN35 RSTN35 VRDN35 col35 col36 PIX35 row
xrow36 VDD VSS SELN36 RSTN36 VRDN36 col36 col37 PIX36 row
xrow37 VDD VSS SELN37 RSTN37 VRDN37 col37 col38 PIX37 row
xrow38 VDD VSS SELN38 RSTN38 VRDN38 col38 col39 PIX38 row
xrow39 VDD VSS SELN39 RSTN39 VRDN39 col39 col40 PIX39 row
xrow40 VDD VSS SELN40 RSTN40 VRDN40 col40 col41 PIX40 row
xrow41 VDD VSS SELN41 RSTN41 VRDN41 col41 col42 PIX41 row
xrow42 VDD VSS SELN42 RSTN42 VRDN42 col42 col43 PIX42 row
xrow43 VDD VSS SELN43 RSTN43 VRDN43 col43 col44 PIX43 row
xrow44 VDD VSS SELN44 RSTN44 VRDN44 col44 col45 PIX44 row
xrow45 VDD VSS SELN45 RSTN45 VRDN45 col45 col46 PIX45 row
xrow46 VDD VSS SELN46 RSTN46 VRDN46 col46 col47 PIX46 row
xrow47 VDD VSS SELN47 RSTN47 VRDN47 col47 col48 PIX47 row
xrow48 VDD VSS SELN48 RSTN48 VRDN48 col48 col49 PIX48 row
xrow49 VDD VSS SELN49 RSTN49 VRDN49 col49 col50 PIX49 row
xrow50 VDD VSS SELN50 RSTN50 VRDN50 col50 col51 PIX50 row
xrow51 VDD VSS SELN51 RSTN51 VRDN51 col51 col52 PIX51 row
xrow52 VDD VSS SELN52 RSTN52 VRDN52 col52 col53 PIX52 row
xrow53 VDD VSS SELN53 RSTN53 VRDN53 col53 col54 PIX53 row
xrow54 VDD VSS SELN54 RSTN54 VRDN54 col54 col55 PIX54 row
xrow55 VDD VSS SELN55 RSTN55 VRDN55 col55 col56 PIX55 row
xrow56 VDD VSS SELN56 RSTN56 VRDN56 col56 col57 PIX56 row
xrow57 VDD VSS SELN57 RSTN57 VRDN57 col57 col58 PIX57 row
xrow58 VDD VSS SELN58 RSTN58 VRDN58 col58 col59 PIX58 row
xrow59 VDD VSS SELN59 RSTN59 VRDN59 col59 col60 PIX59 row
xrow60 VDD VSS SELN60 RSTN60 VRDN60 col60 col61 PIX60 row
xrow61 VDD VSS SELN61 RSTN61 VRDN61 col61 col62 PIX61 row
xrow62 VDD VSS SELN62 RSTN62 VRDN62 col62 col63 PIX62 row
xrow63 VDD VSS SELN63 RSTN63 VRDN63 col63 COL PIX63 row

* column controls
xazbuf AZL VSS VSS VDD VDD AZ sky130_fd_sc_hd__buf_2
xcinbuf CINL VSS VSS VDD VDD CIN sky130_fd_sc_hd__buf_2
xpdbuf PDL VSS VSS VDD VDD PD sky130_fd_sc_hd__buf_2
xholdbuf HOLDL VSS VSS VDD VDD HOLD sky130_fd_sc_hd__buf_2
xflushinv VRD VSS VSS VDD VDD FLUSH sky130_fd_sc_hd__inv_2
xtrkbuf TRKL VSS VSS VDD VDD TRK sky130_fd_sc_hd__buf_4
xclkcbuf CLKCL VSS VSS VDD VDD CLKC sky130_fd_sc_hd__buf_4

* analog chain
xbias VDD VSS IREF PD VBN VBP VCN VCP bias
xamp VDD VSS COL OUT VREFA AZ CIN PD HOLD FLUSH VBN VBP VCN VCP cds_amp
xladder VDD VREFL VSS PD T1 T2 T3 T4 T5 T6 T7 ladder

* comparators, n type on T1 to T5, p type on T6 and T7
xcmp1 VDD VSS CLKC TRK T1 OUT Q1 strongarm_n
xcmp2 VDD VSS CLKC TRK T2 OUT Q2 strongarm_n
xcmp3 VDD VSS CLKC TRK T3 OUT Q3 strongarm_n
xcmp4 VDD VSS CLKC TRK T4 OUT Q4 strongarm_n
xcmp5 VDD VSS CLKC TRK T5 OUT Q5 strongarm_n
xcmp6 VDD VSS CLKC TRK T6 OUT Q6 strongarm_p
xcmp7 VDD VSS CLKC TRK T7 OUT Q7 strongarm_p

* output wire to the comparators
cout OUT VSS 20f
.ends
