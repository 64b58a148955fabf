.subckt bias vdda vssa ibias vbp vbpc vbnc vbn vbs icomp

* input diode
xin ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5 $ bias unit, 1 uA each

* filtered copy of the diode gate
xrvbn ibias vbn vssa sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kohm with the decoupling below
xcapn vssa vbn vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF

* pmos master
xpn vbp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xpd vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos bias unit, 1 uA
xcapp vdda vbp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF

* folding cascode gate
xncs vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos bias unit
xncd vbnc vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ puts the folding nodes near 0.31 V
xcapnc vssa vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1.9 pF

* mirror cascode gate
xpcs vbpc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xpcr pcdrain vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode, sets 0.37 V across the mirror, so it stays saturated at boost current
xpcd vbpc vbpc pcdrain vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of the mirror cascode
xcappc vdda vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1.9 pF

* shaper bias
xss vbs vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos bias unit
xsd vbs vbs vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the shaper's unit at 1 uA
xcaps vssa vbs vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds vbs against the shaper's gate kicks

* comparator bias, sent as a current
xcs icomp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos bias unit, 1 uA into the comparator's diode
.ends bias
