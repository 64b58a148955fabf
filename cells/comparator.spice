.subckt comparator vdda vssa inp inn out

* input level shift
xf1 vdda inn pa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ follower, carries a fifth of the gain
xf2 vdda inp pb vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ follower, matched to xf1
xs1 pa b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ follower sink, long for matching
xs2 pb b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ follower sink, matched to xs1

* With b low the sinks are off and pa can float high, which leaves the loop
* at zero current. This device pulls b up in that state and is off otherwise.
xsu vdda pa b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up, minimum

* complementary self-biased stage
xpt ps b vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-biased tail
xp1 b pa ps vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong inversion keeps the lvt offset share low
xp2 o pb ps vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xp1
xn1 b inn ns vssa sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16 $ 6 um2 for offset, shared drain
xn2 o inp ns vssa sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16 $ matched to xn1
xnt ns b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-biased tail
xr o b vssa sky130_fd_pr__res_xhigh_po w=0.35 l=60 $ gain of about 8, limits the lag of o

* second stage, cascoded against miller load on o
xa2 ca2 o t2 vssa sky130_fd_pr__nfet_01v8 w=0.7 l=1.4 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 1 um2, offset divided by the first gain
xb2 cb2 b t2 vssa sky130_fd_pr__nfet_01v8 w=0.7 l=1.4 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ matched to xa2
xca2 x2 inn ca2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode from the threshold input
xcb2 y2 inn cb2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xca2
xt2 t2 inn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail from the threshold input, steady over corners
xr2a vdda x2 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ gain of about 4
xr2b vdda y2 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ matched to xr2a

* third stage
xa3 x3 x2 t3 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, fast
xb3 y3 y2 t3 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xa3
xt3 t3 inn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail from the threshold input, long to save current
xr3a vdda x3 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ gain of about 4
xr3b vdda y3 vssa sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ matched to xr3a

* fourth stage, mirror load
xa4 m x3 t4 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, fast
xb4 o4 y3 t4 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xa4
xt4 t4 inn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail from the threshold input, long to save current
xm m m vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode, 1 um2 against lvt mismatch
xo o4 m vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xm
xr4 o4 m vssa sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ holds o4 near m before the crossing

* output stage, trips at o4 = m at every corner
* The load is copied from a replica of the mirror diode, because a load biased
* from the threshold input left up to 0.6 mV of corner-dependent offset.
xcs o5 o4 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xm
xcr d5 m vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of xm
xcd d5 d5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load diode
xcl o5 d5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of xcd

* output inverters
xpi o6 o5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xni o6 o5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xpo out o6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xno out o6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* wire loads
cw_pa pa vssa 0.5f
cw_pb pb vssa 0.5f
cw_o o vssa 1f
cw_b b vssa 1f
cw_x2 x2 vssa 0.5f
cw_y2 y2 vssa 0.5f
cw_x3 x3 vssa 0.5f
cw_y3 y3 vssa 0.5f
cw_m m vssa 0.5f
cw_o4 o4 vssa 0.5f
cw_o5 o5 vssa 0.5f
cw_out out vssa 1f
.ends comparator
