ctia loop gain with the reset switch closed and 10 pF at the input
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/core.spice
.include frontend.spice

vdd vdda 0 {vdd}
xref vref vth references
xibias vdda ibias bias_source
xdet in vref detector iph=0

* switch held closed by frc
vfrc frc 0 {vdd}

* loop broken at the ota's inverting input, a pure gate load
vinject inn in dc 0 ac 1

xbias vdda 0 ibias vbp vbpc vbnc vbn vbs icomp bias
xota vdda 0 vref inn out boost boost_b vbp vbpc vbnc vbn ota
xcore vdda 0 in out vth frc vbs icomp boost boost_b pulse core
cpulse pulse 0 20f

.ac dec 40 1k 10g

.control
op
let vsd_tail_mv = (v(vdda) - v(xota.tail))*1e3
print vsd_tail_mv
ac dec 40 1k 10g
let loop = -v(in)/v(inn)
meas ac ugf when vdb(loop)=0 fall=1
meas ac phase_ugf find vp(loop) when vdb(loop)=0 fall=1
meas ac gain_low find vdb(loop) at=1k
let pm_deg = 180 + phase_ugf*180/pi
let ugf_mhz = ugf/1e6
print pm_deg ugf_mhz
quit
.endc
.end
