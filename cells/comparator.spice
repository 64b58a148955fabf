.subckt comparator vdda vssa inp inn bn out

* input level shift
xf1 vdda inn pa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ follower, small gate on the integrator output
xf2 vdda inp pb vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xf1
xs1 pa b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower sink, about 0.7 uA
xs2 pb b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xs1

* With b low the sinks are off, pa floats up and the pmos pair stays off,
* which leaves the stage at zero current. This device pulls b up in that
* state and is off in operation.
xsu vdda pa b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up, minimum

* complementary self-biased stage
xpt ps b vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ self-biased tail, about 2.6 uA at ss_cold for a fast o
xp1 b pa ps vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short enough to keep pb fast
xp2 o pb ps vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xp1
xn1 b inn ns vssa sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um2, held down by the load on out
xn2 o inp ns vssa sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xn1
xnt ns b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ self-biased tail, narrow to lift b for the next stage

* The outputs are held low-impedance by diodes to a node sunk from the
* bias current, so o never leaves b by more than a few tens of mV.
xd1 b b c vssa sky130_fd_pr__nfet_01v8 w=0.6 l=1.4 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ w/l of 0.43 for a gain of about 5, area doubled for matching
xd2 o o c vssa sky130_fd_pr__nfet_01v8 w=0.6 l=1.4 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matched to xd1
xct c bn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.7 uA for both diodes

* The tails copy a current from the bias block, so they keep it hot,
* where the stages are slowest.
xrd bn bn vssa vssa sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1 uA in, about 0.85 uA per tail unit

* second stage
xa2 x2 o t2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its gate loads o
xb2 y2 b t2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xa2
xt2 t2 bn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, for a gain of about 3 at the loads' time constant
xl2a x2 vssa vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode load of about 100 kohm, lvt for a steady value over corners
xl2b y2 vssa vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xl2a

* third stage
* Diode loads keep o4 and m within about 0.15 V of each other. The sinks
* keep the diode of the idle side on, since an unbiased diode node took
* several ns to come back after the crossing.
xa4 m y2 t4 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, fast
xb4 o4 x2 t4 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xa4
xt4 t4 bn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units
xm m m vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt leaves headroom above t4
xo o4 o4 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xm
xk4a m bn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 uA keeper
xk4b o4 bn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xk4a

* output stage, trips at o4 = m
xcs o5 o4 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 times xo, to charge o5 faster
xcr d5 m vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xcs
xcd d5 d5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror diode
xcl o5 d5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xcd

* output inverters
xpi o6 o5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold, o5 rises from near ground
xni o6 o5 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for a low threshold
xpo out o6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xno out o6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
.ends comparator
