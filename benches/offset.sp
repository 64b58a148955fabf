comparator offset from a slow ramp about vth
.param mc_mm_switch=1
.include ../cells/comparator.spice
.include ../cells/shaper.spice
.include frontend.spice

vdd vdda 0 {vdd}
xref vref vth references
vbs_bias vdda vbs_feed dc 0
ibs vbs_feed vbs 2u
xbs vbs vbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmp vdda 0 inp vth cmp comparator
xshp vdda 0 cmp vdda vbs rst rst_b boost boost_b pulse shaper

* A dc sweep needs gmin stepping at most points once mismatch is on, and now
* and then settles on a wrong point that reads as a trip. The ramp of 1 mV/us
* is slow enough that the comparator lag adds under 0.02 mV.
vin inp 0 pwl(0 1.17 60u 1.23)
.tran 10n 60u 0 20n

.meas tran t_trip when v(cmp)={vdd/2} rise=1
.meas tran vth_tran find v(vth) at=30u
.meas tran offset_mv param='(1.17+t_trip*1e3-vth_tran)*1e3'
.end
