comparator offset from a dc sweep about vth
.param mc_mm_switch=1
.include ../cells/comparator.spice
.include ../cells/shaper.spice
.include frontend.spice

vdd vdda 0 {vdd}
xref vref vth references
vbs_bias vdda vbs_feed dc 0
ibs vbs_feed vbs 2u
xbs vbs vbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vin inp 0 1.2
xcmp vdda 0 inp vth cmp comparator
xshp vdda 0 cmp vdda vbs rst rst_b boost boost_b pulse shaper

.dc vin 1.17 1.23 0.05m
.meas dc trip when v(cmp)={vdd/2} rise=1
.meas dc vth_dc find v(vth) at=1.2
.meas dc offset_mv param='(trip-vth_dc)*1e3'
.end
