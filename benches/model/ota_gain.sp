ota transconductance, gain, node capacitances and input leakage with the core in place
.include ../../cells/bias.spice
.include ../../cells/ota.spice
.include ../../cells/core.spice
.include ../frontend.spice

vdd vdda 0 {vdd}
xref vref vth references
xibias vdda ibias bias_source
xdet in vref detector iph=0
vfrc frc 0 0

* both ends of cf held, switch open
vin in 0 dc 0.6 ac 0
vout out 0 dc 0.6 ac 0

xbias vdda 0 ibias vbp vbpc vbnc vbn vbs icomp bias
xota vdda 0 vref in out boost boost_b vbp vbpc vbnc vbn ota
xcore vdda 0 in out vth frc vbs icomp boost boost_b pulse core
cpulse pulse 0 20f

* The gain is taken over the ramp as the mean output conductance from 0.6 V to
* 1.15 V, because the input node moves by the integral of dv/A0 and A0 is lowest
* at the bottom of the swing. At 1.2 V the comparator would trip and close the
* switch between the sources.
.control
let fast = 1e6
let levels = 12
let figures = vector(5)
let conductance = vector(levels)

* transconductance at the start of the ramp
alter vin ac = 1
ac lin 1 1k 1k
let figures[0] = abs(real(i(vout)))*1e6
destroy
ac lin 1 1meg 1meg
let figures[1] = -imag(i(vin))/(2*pi*fast)*1e15
destroy

* output conductance over the ramp, and feedback capacitance
alter vin ac = 0
alter vout ac = 1
let index = 0
while index < levels
  let level = 0.6 + 0.05*index
  alter vout dc = level
  ac lin 1 1k 1k
  let conductance[index] = abs(real(i(vout)))*1e6
  destroy
  let index = index + 1
end
alter vout dc = 0.6
ac lin 1 1meg 1meg
let figures[3] = imag(i(vin))/(2*pi*fast)*1e15
destroy

* leakage drawn from the summing node, mid swing
alter vout dc = 0.9
op
let figures[4] = -i(vin)*1e12
destroy

let gm_us = figures[0]
let g_out_us = mean(conductance)
let a0 = gm_us/g_out_us
let c_f_ff = figures[3]
let c_in_ff = figures[1] - c_f_ff
let leakage_pa = figures[4]
print gm_us g_out_us a0 c_f_ff c_in_ff leakage_pa
quit
.endc
.end
