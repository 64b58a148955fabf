reset and start levels of the ctia and core around a forced reset, dark
.include ../../cells/bias.spice
.include ../../cells/ota.spice
.include ../../cells/core.spice
.include ../frontend.spice

vdd vdda 0 {vdd}
xref vref vth references
xibias vdda ibias bias_source
xdet in vref detector iph=0

vfrc frc_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rfrc frc_source frc 100

xbias vdda 0 ibias vbp vbpc vbnc vbn vbs icomp bias
xota vdda 0 vref in out boost boost_b vbp vbpc vbnc vbn ota
xcore vdda 0 in out vth frc vbs icomp boost boost_b pulse core
cpulse pulse 0 20f

.save v(out) v(in) v(vref) v(vth)
.tran 0.1n 2u 0 1n

* switch closed, then 1 us after it opens
.meas tran v_ref find v(vref) at=0.95u
.meas tran v_th find v(vth) at=0.95u
.meas tran v_reset find v(out) at=0.95u
.meas tran ota_offset_mv find par('(v(in)-v(vref))*1e3') at=0.95u
.meas tran v_start find v(out) at=2u
.end
