comparator start-up after a 10 us supply ramp
.include ../cells/comparator.spice
.include frontend.spice

vdd vdda 0 pwl(0 0 10u {vdd})
vcmp vdda vdda_cmp 0
xref vref vth references
xcmp vdda_cmp 0 vref vth cmp comparator
ccmp cmp 0 5f

.tran 10n 30u 0 20n

.control
run
meas tran icmp_final avg i(vcmp) from=29u to=30u
meas tran icmp_peak max i(vcmp) from=10u to=30u
let band = 0.9*icmp_final
meas tran t_low when i(vcmp)=$&band cross=last
* settled before the ramp ends counts as zero
let late = t_low - 10u
let settle_us = (late + abs(late))/2*1e6
let icmp_ua = icmp_final*1e6
let icmp_peak_ua = icmp_peak*1e6
print settle_us icmp_ua icmp_peak_ua
quit
.endc
.end
