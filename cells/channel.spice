.include bias.spice
.include ota.spice
.include core.spice

.subckt channel vdda vssa in vref vth ibias frc pulse
xbias vdda vssa ibias vbp vbpc vbnc vbn vbs icomp bias
xota vdda vssa vref in out boost boost_b vbp vbpc vbnc vbn ota
xcore vdda vssa in out vth frc vbs icomp boost boost_b pulse core
.ends channel
