comparator noise of the core at its trip point
.include ../../cells/core.spice
.include ../frontend.spice

vdd vdda 0 {vdd}
xref vref vth references
vbs_bias vdda vbs_feed dc 0
ibs vbs_feed vbs 2u
xbs vbs vbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator bias current, as the bias block's icomp leg
iicomp vdda icomp 1u

* frc held high keeps the switch closed and the shaper still
vin out 0 dc 1.2 ac 1
xcore vdda 0 vref out vth vdda vbs icomp boost boost_b pulse core
cpulse pulse 0 20f

* The output noise over the gain at DC gives the input noise in the band of
* the whole chain, where the input-referred total of .noise would grow without
* bound above that band. A second, finer sweep puts the chain in its linear
* range, whose width is the swing over the gain.
.control
let figures = vector(5)
dc vin 1.17 1.23 0.1m
let figures[4] = v(vdda)[0]/2
let half = figures[4]
meas dc v_coarse when v(xcore.cmp)=$&half rise=1
let figures[0] = v_coarse
let low = v_coarse - 0.2m
let high = v_coarse + 0.2m
dc vin $&low $&high 0.5u
let half = figures[4]
meas dc v_trip when v(xcore.cmp)=$&half rise=1
let figures[1] = v_trip
alter vin dc = v_trip
ac lin 1 1k 1k
let figures[2] = abs(v(xcore.cmp))
noise v(xcore.cmp) vin dec 20 100 10g
let figures[3] = onoise_total/figures[2]*1e6
let trip = figures[1]
let gain = figures[2]
let noise_uv = figures[3]
print trip gain noise_uv
quit
.endc
.end
