.subckt control3 vdd clk rst_n start pulse_a pulse_b pulse_c frc_a frc_b frc_c
+ int_a int_b int_c done_a done_b done_c no_pulse_a no_pulse_b no_pulse_c half_cycle_a half_cycle_b half_cycle_c
+ count_pulses_a count_pulses_b count_pulses_c count_cycles_a count_cycles_b count_cycles_c

* bridge models
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model frc_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model probe_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1n t_fall=1n
.model logic d_cosim simulation="$ROOT/build/cosim/control3.so" delay=10p

* inputs
abridge_in [clk rst_n start pulse_a pulse_b pulse_c] [clk_d rst_n_d start_d pulse_a_d pulse_b_d pulse_c_d] logic_in

* three channels in one model
* The library keeps its last outputs in static storage, so a deck holds one
* instance and runs one transient per ngspice process. A second run starts
* with every output that ended high stuck low.
alogic [clk_d rst_n_d start_d pulse_a_d pulse_b_d pulse_c_d]
+ [int_a_d frc_n_a_d done_a_d no_pulse_a_d half_cycle_a_d int_b_d frc_n_b_d done_b_d no_pulse_b_d half_cycle_b_d
+ int_c_d frc_n_c_d done_c_d no_pulse_c_d half_cycle_c_d
+ pulses_a_d15 pulses_a_d14 pulses_a_d13 pulses_a_d12 pulses_a_d11 pulses_a_d10 pulses_a_d9 pulses_a_d8 pulses_a_d7 pulses_a_d6 pulses_a_d5 pulses_a_d4 pulses_a_d3 pulses_a_d2 pulses_a_d1 pulses_a_d0
+ cycles_a_d15 cycles_a_d14 cycles_a_d13 cycles_a_d12 cycles_a_d11 cycles_a_d10 cycles_a_d9 cycles_a_d8 cycles_a_d7 cycles_a_d6 cycles_a_d5 cycles_a_d4 cycles_a_d3 cycles_a_d2 cycles_a_d1 cycles_a_d0
+ pulses_b_d15 pulses_b_d14 pulses_b_d13 pulses_b_d12 pulses_b_d11 pulses_b_d10 pulses_b_d9 pulses_b_d8 pulses_b_d7 pulses_b_d6 pulses_b_d5 pulses_b_d4 pulses_b_d3 pulses_b_d2 pulses_b_d1 pulses_b_d0
+ cycles_b_d15 cycles_b_d14 cycles_b_d13 cycles_b_d12 cycles_b_d11 cycles_b_d10 cycles_b_d9 cycles_b_d8 cycles_b_d7 cycles_b_d6 cycles_b_d5 cycles_b_d4 cycles_b_d3 cycles_b_d2 cycles_b_d1 cycles_b_d0
+ pulses_c_d15 pulses_c_d14 pulses_c_d13 pulses_c_d12 pulses_c_d11 pulses_c_d10 pulses_c_d9 pulses_c_d8 pulses_c_d7 pulses_c_d6 pulses_c_d5 pulses_c_d4 pulses_c_d3 pulses_c_d2 pulses_c_d1 pulses_c_d0
+ cycles_c_d15 cycles_c_d14 cycles_c_d13 cycles_c_d12 cycles_c_d11 cycles_c_d10 cycles_c_d9 cycles_c_d8 cycles_c_d7 cycles_c_d6 cycles_c_d5 cycles_c_d4 cycles_c_d3 cycles_c_d2 cycles_c_d1 cycles_c_d0]
+ logic

* forced reset through kit inverters
abridge_frc [frc_n_a_d frc_n_b_d frc_n_c_d] [frc_n_a frc_n_b frc_n_c] frc_out
xfrc_a frc_n_a 0 0 vdd vdd frc_a sky130_fd_sc_hd__inv_2
xfrc_b frc_n_b 0 0 vdd vdd frc_b sky130_fd_sc_hd__inv_2
xfrc_c frc_n_c 0 0 vdd vdd frc_c sky130_fd_sc_hd__inv_2

* status probes
abridge_status [int_a_d done_a_d no_pulse_a_d half_cycle_a_d int_b_d done_b_d no_pulse_b_d half_cycle_b_d
+ int_c_d done_c_d no_pulse_c_d half_cycle_c_d]
+ [int_a done_a no_pulse_a half_cycle_a int_b done_b no_pulse_b half_cycle_b int_c done_c no_pulse_c half_cycle_c] probe_out

* counts in volts
abridge_pulses_a [pulses_a_d15 pulses_a_d14 pulses_a_d13 pulses_a_d12 pulses_a_d11 pulses_a_d10 pulses_a_d9 pulses_a_d8 pulses_a_d7 pulses_a_d6 pulses_a_d5 pulses_a_d4 pulses_a_d3 pulses_a_d2 pulses_a_d1 pulses_a_d0]
+ [pulses_a_v15 pulses_a_v14 pulses_a_v13 pulses_a_v12 pulses_a_v11 pulses_a_v10 pulses_a_v9 pulses_a_v8 pulses_a_v7 pulses_a_v6 pulses_a_v5 pulses_a_v4 pulses_a_v3 pulses_a_v2 pulses_a_v1 pulses_a_v0] probe_out
bcount_pulses_a count_pulses_a 0 v=32768*v(pulses_a_v15)+16384*v(pulses_a_v14)+8192*v(pulses_a_v13)+4096*v(pulses_a_v12)+2048*v(pulses_a_v11)+1024*v(pulses_a_v10)+512*v(pulses_a_v9)+256*v(pulses_a_v8)
+ +128*v(pulses_a_v7)+64*v(pulses_a_v6)+32*v(pulses_a_v5)+16*v(pulses_a_v4)+8*v(pulses_a_v3)+4*v(pulses_a_v2)+2*v(pulses_a_v1)+1*v(pulses_a_v0)
abridge_cycles_a [cycles_a_d15 cycles_a_d14 cycles_a_d13 cycles_a_d12 cycles_a_d11 cycles_a_d10 cycles_a_d9 cycles_a_d8 cycles_a_d7 cycles_a_d6 cycles_a_d5 cycles_a_d4 cycles_a_d3 cycles_a_d2 cycles_a_d1 cycles_a_d0]
+ [cycles_a_v15 cycles_a_v14 cycles_a_v13 cycles_a_v12 cycles_a_v11 cycles_a_v10 cycles_a_v9 cycles_a_v8 cycles_a_v7 cycles_a_v6 cycles_a_v5 cycles_a_v4 cycles_a_v3 cycles_a_v2 cycles_a_v1 cycles_a_v0] probe_out
bcount_cycles_a count_cycles_a 0 v=32768*v(cycles_a_v15)+16384*v(cycles_a_v14)+8192*v(cycles_a_v13)+4096*v(cycles_a_v12)+2048*v(cycles_a_v11)+1024*v(cycles_a_v10)+512*v(cycles_a_v9)+256*v(cycles_a_v8)
+ +128*v(cycles_a_v7)+64*v(cycles_a_v6)+32*v(cycles_a_v5)+16*v(cycles_a_v4)+8*v(cycles_a_v3)+4*v(cycles_a_v2)+2*v(cycles_a_v1)+1*v(cycles_a_v0)
abridge_pulses_b [pulses_b_d15 pulses_b_d14 pulses_b_d13 pulses_b_d12 pulses_b_d11 pulses_b_d10 pulses_b_d9 pulses_b_d8 pulses_b_d7 pulses_b_d6 pulses_b_d5 pulses_b_d4 pulses_b_d3 pulses_b_d2 pulses_b_d1 pulses_b_d0]
+ [pulses_b_v15 pulses_b_v14 pulses_b_v13 pulses_b_v12 pulses_b_v11 pulses_b_v10 pulses_b_v9 pulses_b_v8 pulses_b_v7 pulses_b_v6 pulses_b_v5 pulses_b_v4 pulses_b_v3 pulses_b_v2 pulses_b_v1 pulses_b_v0] probe_out
bcount_pulses_b count_pulses_b 0 v=32768*v(pulses_b_v15)+16384*v(pulses_b_v14)+8192*v(pulses_b_v13)+4096*v(pulses_b_v12)+2048*v(pulses_b_v11)+1024*v(pulses_b_v10)+512*v(pulses_b_v9)+256*v(pulses_b_v8)
+ +128*v(pulses_b_v7)+64*v(pulses_b_v6)+32*v(pulses_b_v5)+16*v(pulses_b_v4)+8*v(pulses_b_v3)+4*v(pulses_b_v2)+2*v(pulses_b_v1)+1*v(pulses_b_v0)
abridge_cycles_b [cycles_b_d15 cycles_b_d14 cycles_b_d13 cycles_b_d12 cycles_b_d11 cycles_b_d10 cycles_b_d9 cycles_b_d8 cycles_b_d7 cycles_b_d6 cycles_b_d5 cycles_b_d4 cycles_b_d3 cycles_b_d2 cycles_b_d1 cycles_b_d0]
+ [cycles_b_v15 cycles_b_v14 cycles_b_v13 cycles_b_v12 cycles_b_v11 cycles_b_v10 cycles_b_v9 cycles_b_v8 cycles_b_v7 cycles_b_v6 cycles_b_v5 cycles_b_v4 cycles_b_v3 cycles_b_v2 cycles_b_v1 cycles_b_v0] probe_out
bcount_cycles_b count_cycles_b 0 v=32768*v(cycles_b_v15)+16384*v(cycles_b_v14)+8192*v(cycles_b_v13)+4096*v(cycles_b_v12)+2048*v(cycles_b_v11)+1024*v(cycles_b_v10)+512*v(cycles_b_v9)+256*v(cycles_b_v8)
+ +128*v(cycles_b_v7)+64*v(cycles_b_v6)+32*v(cycles_b_v5)+16*v(cycles_b_v4)+8*v(cycles_b_v3)+4*v(cycles_b_v2)+2*v(cycles_b_v1)+1*v(cycles_b_v0)
abridge_pulses_c [pulses_c_d15 pulses_c_d14 pulses_c_d13 pulses_c_d12 pulses_c_d11 pulses_c_d10 pulses_c_d9 pulses_c_d8 pulses_c_d7 pulses_c_d6 pulses_c_d5 pulses_c_d4 pulses_c_d3 pulses_c_d2 pulses_c_d1 pulses_c_d0]
+ [pulses_c_v15 pulses_c_v14 pulses_c_v13 pulses_c_v12 pulses_c_v11 pulses_c_v10 pulses_c_v9 pulses_c_v8 pulses_c_v7 pulses_c_v6 pulses_c_v5 pulses_c_v4 pulses_c_v3 pulses_c_v2 pulses_c_v1 pulses_c_v0] probe_out
bcount_pulses_c count_pulses_c 0 v=32768*v(pulses_c_v15)+16384*v(pulses_c_v14)+8192*v(pulses_c_v13)+4096*v(pulses_c_v12)+2048*v(pulses_c_v11)+1024*v(pulses_c_v10)+512*v(pulses_c_v9)+256*v(pulses_c_v8)
+ +128*v(pulses_c_v7)+64*v(pulses_c_v6)+32*v(pulses_c_v5)+16*v(pulses_c_v4)+8*v(pulses_c_v3)+4*v(pulses_c_v2)+2*v(pulses_c_v1)+1*v(pulses_c_v0)
abridge_cycles_c [cycles_c_d15 cycles_c_d14 cycles_c_d13 cycles_c_d12 cycles_c_d11 cycles_c_d10 cycles_c_d9 cycles_c_d8 cycles_c_d7 cycles_c_d6 cycles_c_d5 cycles_c_d4 cycles_c_d3 cycles_c_d2 cycles_c_d1 cycles_c_d0]
+ [cycles_c_v15 cycles_c_v14 cycles_c_v13 cycles_c_v12 cycles_c_v11 cycles_c_v10 cycles_c_v9 cycles_c_v8 cycles_c_v7 cycles_c_v6 cycles_c_v5 cycles_c_v4 cycles_c_v3 cycles_c_v2 cycles_c_v1 cycles_c_v0] probe_out
bcount_cycles_c count_cycles_c 0 v=32768*v(cycles_c_v15)+16384*v(cycles_c_v14)+8192*v(cycles_c_v13)+4096*v(cycles_c_v12)+2048*v(cycles_c_v11)+1024*v(cycles_c_v10)+512*v(cycles_c_v9)+256*v(cycles_c_v8)
+ +128*v(cycles_c_v7)+64*v(cycles_c_v6)+32*v(cycles_c_v5)+16*v(cycles_c_v4)+8*v(cycles_c_v3)+4*v(cycles_c_v2)+2*v(cycles_c_v1)+1*v(cycles_c_v0)
.ends control3
