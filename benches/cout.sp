capacitance of the integrator output node with the ota and core in place
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/core.spice
.include frontend.spice

vdd vdda 0 {vdd}
xref vref vth references
xibias vdda ibias bias_source
vfrc frc 0 0

* summing node held, out forced
vin in 0 dc 0.6
vout out 0 dc 0.6 ac 1

xbias vdda 0 ibias vbp vbpc vbnc vbn vbs icomp bias
xota vdda 0 vref in out boost boost_b vbp vbpc vbnc vbn ota
xcore vdda 0 in out vth frc vbs icomp boost boost_b pulse core
cpulse pulse 0 20f

.control
let freq = 1e6
let levels = vector(3)
let cap = vector(3)
let levels[0] = 0.6
let levels[1] = 0.9
let levels[2] = 1.15
let index = 0

* the share that flows through cf and the switch into in is left out
while index < 3
  alter vout dc = levels[index]
  ac lin 1 1meg 1meg
  let cap[index] = (imag(-i(vout)) - imag(i(vin)))/(2*pi*freq)*1e15
  destroy
  let index = index + 1
end

let c_out_0v6_ff = cap[0]
let c_out_0v9_ff = cap[1]
let c_out_1v15_ff = cap[2]
let c_out_ff = vecmax(cap)
print c_out_0v6_ff c_out_0v9_ff c_out_1v15_ff c_out_ff
quit
.endc
.end
