comparator start-up in the core after a 10 us supply ramp
.include ../cells/core.spice
.include frontend.spice

vdd vdda 0 pwl(0 0 10u {vdd})
vcore vdda vdda_core 0
xref vref vth references
vbs_bias vdda vbs_feed dc 0
ibs vbs_feed vbs 2u
xbs vbs vbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator bias current, as the bias block's icomp leg
iicomp vdda icomp 1u

* both switch ends on vref, so only the comparator draws a steady current
xcore vdda_core 0 vref vref vth 0 vbs icomp boost boost_b pulse core
cpulse pulse 0 20f

.tran 10n 30u 0 20n

.control
run
meas tran icmp_final avg i(vcore) from=29u to=30u
meas tran icmp_peak max i(vcore) from=10u to=30u
let band = 0.9*icmp_final
meas tran t_low when i(vcore)=$&band cross=last
* settled before the ramp ends counts as zero
let late = t_low - 10u
let settle_us = (late + abs(late))/2*1e6
let icmp_ua = icmp_final*1e6
let icmp_peak_ua = icmp_peak*1e6
print settle_us icmp_ua icmp_peak_ua
quit
.endc
.end
