.include comparator.spice
.include shaper.spice

.subckt core vdda vssa in out vth frc vbs icomp boost boost_b pulse
xcmp vdda vssa out vth icomp cmp comparator
xshp vdda vssa cmp frc vbs rst rst_b boost boost_b pulse shaper

* feedback capacitor
xcf in out sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 25 um2 gives 50 fF, top plate on the summing node

* reset switch
* Both devices are lvt because at 1.71 V and -20 C a standard pair leaves
* over 100 kohm at mid-swing. Two fingers put the small shared drain on out.
xsn out rst in vssa sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 nf=2 ad=0.174 as=0.348 pd=1.18 ps=2.36 $ under 9 kohm from 0.6 to 1.2 V at ss_cold with xsp
xsp out rst_b in vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=1.58 ps=3.16 $ carries the upper half of the swing

.ends core
