comparator offset of the core from a slow ramp about vth
.param mc_mm_switch=1
.include ../cells/core.spice
.include frontend.spice

vdd vdda 0 {vdd}
xref vref vth references
vbs_bias vdda vbs_feed dc 0
ibs vbs_feed vbs 2u
xbs vbs vbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator bias current, as the bias block's icomp leg
iicomp vdda icomp 1u

* frc held high keeps the shaper in forced reset, so the switch stays closed
* between the two sources and the comparator sees only the ramp
vin out 0 pwl(0 1.17 60u 1.23)
xcore vdda 0 vref out vth vdda vbs icomp boost boost_b pulse core
cpulse pulse 0 20f

* A dc sweep needs gmin stepping at most points once mismatch is on, and now
* and then settles on a wrong point that reads as a trip. The ramp of 1 mV/us
* is slow enough that the comparator lag adds under 0.02 mV.
.save v(xcore.cmp) v(vth)
.tran 10n 60u 0 20n

.meas tran t_trip when v(xcore.cmp)={vdd/2} rise=1
.meas tran vth_tran find v(vth) at=30u
.meas tran offset_mv param='(1.17+t_trip*1e3-vth_tran)*1e3'
.end
