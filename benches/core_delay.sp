core crossing to reset-switch closing on the 20 nA ramp, out driven through 10 kohm
.include ../cells/core.spice
.include frontend.spice

vdd vdda 0 {vdd}
xref vref vth references

* starved-stage bias from a kit diode, as the bias block's vbs leg
vbs_bias vdda vbs_feed dc 0
ibs vbs_feed vbs 2u
xbs vbs vbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator bias current, as the bias block's icomp leg
iicomp vdda icomp 1u

* forced reset until 0.5 us sets the latch
vfrc frc_source 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rfrc frc_source frc 100

* the ota's output as 0.4 mV/ns (20 nA into 50 fF) behind 10 kohm, in held at vref
vramp ramp 0 pwl(0 0.9 1u 0.9 2u 1.3)
rramp ramp out 10k

xcore vdda 0 vref out vth frc vbs icomp boost boost_b pulse core

* the ota's boost switch gate and the logic input
xboost_load 0 boost 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cpulse pulse 0 20f

.save v(out) v(vth) v(xcore.rst)
.tran 0.1n 2u 0 0.5n

.meas tran t_cross when v(out)=v(vth) rise=1 td=1u
.meas tran t_close when v(xcore.rst)={vdd/2} rise=1 td=1u
.meas tran delay_ns param='(t_close-t_cross)*1e9'
.end
