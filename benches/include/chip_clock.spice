.subckt chip_clock FREE WAKE BUSY CLK

ain [ FREE WAKE BUSY ] [ free_d wake_d busy_d ] clock_in
arequest [ wake_d busy_d ] request_d clock_or
afree_n free_d free_n_d clock_not

* enable latch, open while FREE is low
alatch request_d free_n_d null null enable_d enable_n_d clock_latch
agate [ free_d enable_d ] clk_d clock_and

aout [ clk_d ] [ CLK ] clock_out

.model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model clock_or d_or rise_delay=10p fall_delay=10p
.model clock_not d_inverter rise_delay=10p fall_delay=10p
.model clock_latch d_dlatch data_delay=10p enable_delay=10p set_delay=10p reset_delay=10p
+ rise_delay=10p fall_delay=10p ic=0
.model clock_and d_and rise_delay=10p fall_delay=10p
.model clock_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends chip_clock
