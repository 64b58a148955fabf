.subckt shaper_inv vdda vssa a y
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
.ends shaper_inv

.subckt shaper_driver vdda vssa a y
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp edges on the switch gates
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp edges on the switch gates
.ends shaper_driver

.subckt shaper_nor2 vdda vssa a b y
xpa mid a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the width
xpb y b mid vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the width
xna y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xnb y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
.ends shaper_nor2

.subckt shaper_nor3 vdda vssa a b c y
xpa mid1 a vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series trio, three times the width
xpb mid2 b mid1 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series trio, three times the width
xpc y c mid2 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series trio, three times the width
xna y a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the latch, on the delay path
xnb y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xnc y c vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
.ends shaper_nor3

* the falling output is starved by vbs and loaded by a mim capacitor, so the
* delay is c dv / i and tracks the feedback capacitor over the cap corners
.subckt shaper_starved vdda vssa a vbs y
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast recovery
xn y a tail vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch only
xs tail vbs vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the vbs mirror
xc y vssa sky130_fd_pr__cap_mim_m3_1 w=1.68 l=1.68 $ sets half of t_p, with the drawn wiring
.ends shaper_starved

* the same stage with a smaller capacitor for the boost time
.subckt shaper_starved_boost vdda vssa a vbs y
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast recovery
xn y a tail vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch only
xs tail vbs vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the vbs mirror
xc y vssa sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ sets the boost time, with the drawn wiring
.ends shaper_starved_boost

.subckt shaper vdda vssa cmp frc vbs rst rst_b boost boost_b pulse

* set-reset latch, clear dominant
xset vdda vssa cmp frc q q_b shaper_nor3
xclr vdda vssa q_b clear q shaper_nor2

* reset chain, runs once frc has fallen
xgo vdda vssa q_b frc go shaper_nor2
xdelay1 vdda vssa go vbs half_b shaper_starved
xhalf vdda vssa half_b half shaper_inv
xdelay2 vdda vssa half vbs full_b shaper_starved
xfull vdda vssa full_b clear shaper_inv

* boost from its own stage, started with the reset
xboost_delay vdda vssa q vbs boost_end_b shaper_starved_boost
xboost_end vdda vssa boost_end_b boost_end shaper_inv
xboost vdda vssa q_b boost_end boost shaper_nor2
xboost_b vdda vssa boost boost_b shaper_inv

* switch drive and pulse, one gate after the latch
xrst vdda vssa q_b rst shaper_driver
xrst_b vdda vssa q rst_b shaper_driver
xpulse_b vdda vssa q pulse_b shaper_inv
xpulse vdda vssa pulse_b pulse shaper_driver

.ends shaper
