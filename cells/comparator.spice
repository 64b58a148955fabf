.subckt comparator vdda vssa inp inn out

* input level shift
xf1 vdda inn pa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bootstrapped, so its gate costs out less than the pair's
xf2 vdda inp pb vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xf1
xs1 pa b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower sink, about 0.8 uA
xs2 pb b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xs1

* With b low the sinks are off, pa floats up and the pmos pair stays off,
* which leaves the stage at zero current. This device pulls b up in that
* state and is off in operation.
xsu vdda pa b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up, minimum

* complementary self-biased stage
xpt ps b vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.66 l=1.5 ad=1.0614 as=1.0614 pd=7.9 ps=7.9 $ self-biased tail, 1.22 times the fourth cut for gain and speed of o
xp1 b pa ps vdda sky130_fd_pr__pfet_01v8_lvt w=1.41 l=4.24 ad=0.4089 as=0.4089 pd=3.4 ps=3.4 $ twice the area at the same w/l, so its share halves while its gm stays low
xp2 o pb ps vdda sky130_fd_pr__pfet_01v8_lvt w=1.41 l=4.24 ad=0.4089 as=0.4089 pd=3.4 ps=3.4 $ matched to xp1
xn1 k1 inn ns vssa sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um2 in 3 um fingers, where the kit's narrow-width term is small
xn2 k2 inp ns vssa sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xn1
xnt ns b vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=2 ad=0.1769 as=0.1769 pd=1.8 ps=1.8 $ self-biased tail, scaled with xpt

* The cascodes keep the swing of o off the drain of xn2, so out carries no
* Miller charge from the first stage's gain. Their gate is the pmos pair's
* source, 1.52 V to 1.65 V over the corners, which leaves 0.23 V to 0.36 V
* across the pair, so their own mismatch is divided by the pair's gain.
xc1 b ps k1 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode, gm near the pair's, since a wider one slowed o by 1 ns
xc2 o ps k2 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xc1

* The outputs are held low-impedance by diodes to a node sunk by the
* reference, so o never leaves b by more than a few tens of mV.
xd1 b b c vssa sky130_fd_pr__nfet_01v8 w=0.6 l=1.4 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ w/l of 0.43 sets the stage gain, larger area slowed o more than it saved
xd2 o o c vssa sky130_fd_pr__nfet_01v8 w=0.6 l=1.4 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matched to xd1
xct c bn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.8 uA for both diodes, less made o too slow at ss_cold

* bias from the threshold input
xrn bp inn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA from the 1.2 V reference
xrp bp bp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode
xrq bn bp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xrp
xrd bn bn vssa vssa sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ sets 0.86 uA per tail unit

* second stage
xa2 x2 o t2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its gate loads o
xb2 y2 b t2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xa2
xt2 t2 bn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three units, for the gain that the third stage gave
xl2a x2 vssa vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode load of about 100 kohm, lvt for a steady value over corners
xl2b y2 vssa vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xl2a

* fourth stage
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
xcs o5 o4 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ 1.75 times xo, since o5 sets half the delay at ss_cold
xcr d5 m vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ matched to xcs
xcd d5 d5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror diode
xcl o5 d5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xcd

* output inverters
xpi o6 o5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold, o5 rises from near ground
xni o6 o5 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for a low threshold
xpo out o6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xno out o6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
.ends comparator
