.include comparator.spice
.include shaper.spice

.subckt core vdda vssa in out vth frc vbs boost boost_b pulse
xcmp vdda vssa out vth cmp comparator
xshp vdda vssa cmp frc vbs rst rst_b boost boost_b pulse shaper

* feedback capacitor
xcf in out sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 25 um2 gives 50 fF, top plate on the summing node

* reset switch
xsn in rst out vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 5 kohm at 0.6 V, ss_cold
xsp in rst_b out vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ helps while out is near vth
.ends core
