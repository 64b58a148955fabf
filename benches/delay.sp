reset delay of the ctia and core on the 20 nA ramp
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/core.spice
.include frontend.spice

vdd vdda 0 {vdd}
vcore vdda vdda_core 0
xref vref vth references
xibias vdda ibias bias_source
xdet in vref detector iph=20n

* forced reset released at 1 us with a real edge
vfrc frc_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rfrc frc_source frc 100

xbias vdda 0 ibias vbp vbpc vbnc vbn vbs icomp bias
xota vdda 0 vref in out boost boost_b vbp vbpc vbnc vbn ota
xcore vdda_core 0 in out vth frc vbs icomp boost boost_b pulse core
cpulse pulse 0 20f

.save v(out) v(vth) v(frc) v(xcore.cmp) v(xcore.rst) v(boost) v(pulse) i(vcore)
.tran 0.1n 3.2u 0 1n

* forced reset, t_p after frc falls
.meas tran t_frc when v(frc)={vdd/2} fall=1
.meas tran t_open when v(xcore.rst)={vdd/2} fall=1
.meas tran tp_forced_ns param='(t_open-t_frc)*1e9'

* natural reset
.meas tran t_cross when v(out)=v(vth) rise=1 td=1.2u
.meas tran t_close when v(xcore.rst)={vdd/2} rise=1 td=1.2u
.meas tran delay_ns param='(t_close-t_cross)*1e9'

* comparator and shaper shares of the delay
.meas tran t_cmp when v(xcore.cmp)={vdd/2} rise=1 td=1.2u
.meas tran comparator_ns param='(t_cmp-t_cross)*1e9'
.meas tran shaper_ns param='(t_close-t_cmp)*1e9'

.meas tran t_reopen when v(xcore.rst)={vdd/2} fall=1 td=1.2u
.meas tran tp_ns param='(t_reopen-t_close)*1e9'
.meas tran t_boost_on when v(boost)={vdd/2} rise=1 td=1.2u
.meas tran t_boost_off when v(boost)={vdd/2} fall=1 td=1.2u
.meas tran boost_ns param='(t_boost_off-t_boost_on)*1e9'

* comparator branch and idle shaper at the crossing
.meas tran icore_ua find par('i(vcore)*1e6') when v(out)=v(vth) rise=1 td=1.2u
.end
