* free-running 64 mhz clock and the chip's gate, both event nodes
.subckt chip_clock WAKE BUSY CLK

vcontrol control 0 0
aoscillator control free_d clock_source

ain [ WAKE BUSY ] [ wake_d busy_d ] clock_in
arequest [ wake_d busy_d ] request_d clock_or
afree_n free_d free_n_d clock_not

* enable latch, open while the free clock is low
alatch request_d free_n_d null null enable_d enable_n_d clock_latch
agate [ free_d enable_d ] CLK clock_and

* the logic is advanced only at a timepoint that falls on a clock edge, because the co-simulation
* cannot step back when the analog solver rejects a step past an edge it has already seen
aedge [ CLK ] [ edge ] clock_edge
redge edge 0 1meg

.model clock_source d_osc cntl_array=[-1 1] freq_array=[64e6 64e6] duty_cycle=0.5 init_phase=180
+ rise_delay=10p fall_delay=10p
.model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model clock_or d_or rise_delay=10p fall_delay=10p
.model clock_not d_inverter rise_delay=10p fall_delay=10p
.model clock_latch d_dlatch data_delay=10p enable_delay=10p set_delay=10p reset_delay=10p
+ rise_delay=10p fall_delay=10p ic=0
.model clock_and d_and rise_delay=10p fall_delay=10p
.model clock_edge dac_bridge out_low=0 out_high=1 t_rise=3n t_fall=3n
.ends chip_clock
