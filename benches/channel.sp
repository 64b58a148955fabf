channel at 2, 5 and 20 nA with its control logic
.include ../cells/channel.spice
.include frontend.spice
.include control.spice

* supplies, one for each channel
vdd_a vdda_a 0 {vdd}
vdd_b vdda_b 0 {vdd}
vdd_c vdda_c 0 {vdd}
vdd_logic vdd_logic 0 {vdd}

xref vref vth references

* clock, reset and start
vclk clk_source 0 pulse(0 {vdd} 24n 2n 2n 23n 50n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rst_source rst_n 50
vstart start_source 0 pwl(0 0 1.5u 0 1.502u {vdd})
rstart start_source start 50

* channels
xdet_a in_a vref detector iph=2n
xibias_a vdda_a ibias_a bias_source
xch_a vdda_a 0 in_a vref vth ibias_a frc_a pulse_a channel

xdet_b in_b vref detector iph=5n
xibias_b vdda_b ibias_b bias_source
xch_b vdda_b 0 in_b vref vth ibias_b frc_b pulse_b channel

xdet_c in_c vref detector iph=20n
xibias_c vdda_c ibias_c bias_source
xch_c vdda_c 0 in_c vref vth ibias_c frc_c pulse_c channel

* logic input wiring
cpulse_a pulse_a 0 20f
cpulse_b pulse_b 0 20f
cpulse_c pulse_c 0 20f

xlogic vdd_logic clk rst_n start pulse_a pulse_b pulse_c frc_a frc_b frc_c
+ int_a int_b int_c done_a done_b done_c no_pulse_a no_pulse_b no_pulse_c half_cycle_a half_cycle_b half_cycle_c
+ count_pulses_a count_pulses_b count_pulses_c count_cycles_a count_cycles_b count_cycles_c control3

.save v(pulse_a) v(pulse_b) v(pulse_c) v(frc_a) v(frc_b) v(frc_c) v(int_a) v(int_b) v(int_c)
+ v(done_a) v(done_b) v(done_c) v(no_pulse_a) v(no_pulse_b) v(no_pulse_c) v(half_cycle_a) v(half_cycle_b) v(half_cycle_c)
+ v(count_pulses_a) v(count_pulses_b) v(count_pulses_c) v(count_cycles_a) v(count_cycles_b) v(count_cycles_c)
+ i(vdd_a) i(vdd_b) i(vdd_c) v(vth) v(xch_c.out) v(xch_c.xcore.rst)
.tran 1n 22u 0 2n

.control
set wr_singlescale
set wr_vecnames
run
wrdata channel.dat v(pulse_a) v(pulse_b) v(pulse_c) v(frc_a) v(frc_b) v(frc_c) v(int_a) v(int_b) v(int_c)
+ v(done_a) v(done_b) v(done_c) v(no_pulse_a) v(no_pulse_b) v(no_pulse_c) v(half_cycle_a) v(half_cycle_b) v(half_cycle_c)
+ v(count_pulses_a) v(count_pulses_b) v(count_pulses_c) v(count_cycles_a) v(count_cycles_b) v(count_cycles_c)
+ i(vdd_a) i(vdd_b) i(vdd_c) v(vth) v(xch_c.out) v(xch_c.xcore.rst)
* one transient a process, because the logic library keeps its outputs in static storage
quit
.endc
.end
