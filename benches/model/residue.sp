first two intervals of the ctia and core at 5 and 20 nA after a forced reset
.include ../../cells/bias.spice
.include ../../cells/ota.spice
.include ../../cells/core.spice
.include ../frontend.spice

vdd_a vdda_a 0 {vdd}
vdd_b vdda_b 0 {vdd}
xref vref vth references
vfrc frc_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rfrc frc_source frc 100

xdet_a in_a vref detector iph=5n
xibias_a vdda_a ibias_a bias_source
xbias_a vdda_a 0 ibias_a vbp_a vbpc_a vbnc_a vbn_a vbs_a icomp_a bias
xota_a vdda_a 0 vref in_a out_a boost_a boost_b_a vbp_a vbpc_a vbnc_a vbn_a ota
xcore_a vdda_a 0 in_a out_a vth frc vbs_a icomp_a boost_a boost_b_a pulse_a core
cpulse_a pulse_a 0 20f

xdet_b in_b vref detector iph=20n
xibias_b vdda_b ibias_b bias_source
xbias_b vdda_b 0 ibias_b vbp_b vbpc_b vbnc_b vbn_b vbs_b icomp_b bias
xota_b vdda_b 0 vref in_b out_b boost_b boost_b_b vbp_b vbpc_b vbnc_b vbn_b ota
xcore_b vdda_b 0 in_b out_b vth frc vbs_b icomp_b boost_b boost_b_b pulse_b core
cpulse_b pulse_b 0 20f

.save v(pulse_a) v(pulse_b) v(frc)
.tran 0.1n 18u 0 1n

* each interval runs from the switch opening to the next reset
.meas tran t_frc when v(frc)={vdd/2} fall=1
.meas tran fall1_5n when v(pulse_a)={vdd/2} fall=1
.meas tran rise1_5n when v(pulse_a)={vdd/2} rise=1
.meas tran fall2_5n when v(pulse_a)={vdd/2} fall=2
.meas tran rise2_5n when v(pulse_a)={vdd/2} rise=2
.meas tran fall1_20n when v(pulse_b)={vdd/2} fall=1
.meas tran rise1_20n when v(pulse_b)={vdd/2} rise=1
.meas tran fall2_20n when v(pulse_b)={vdd/2} fall=2
.meas tran rise2_20n when v(pulse_b)={vdd/2} rise=2
.meas tran tp_forced_ns param='(fall1_20n-t_frc)*1e9'
.meas tran interval1_5n_ns param='(rise1_5n-fall1_5n)*1e9'
.meas tran interval2_5n_ns param='(rise2_5n-fall2_5n)*1e9'
.meas tran interval1_20n_ns param='(rise1_20n-fall1_20n)*1e9'
.meas tran interval2_20n_ns param='(rise2_20n-fall2_20n)*1e9'
.end
