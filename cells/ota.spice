.subckt ota vdda vssa inp inn out boost boost_b vbp vbpc vbnc vbn

* ratioed devices are repeated units, not fingers, because the kit's corner
* shifts scale with the total width of each instance

* tail mirror
xtaild gtail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit, 3 uA
xtail_1 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_2 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_3 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_4 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_5 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_6 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_7 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_8 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_9 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_10 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_11 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_12 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_13 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_14 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_15 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_16 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_17 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_18 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_19 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_20 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_21 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_22 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_23 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_24 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_25 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_26 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_27 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_28 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_29 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_30 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_31 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_32 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_33 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_34 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_35 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_36 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtref_1 gtail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, 1 uA
xtref_2 gtail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, 1 uA
xtref_3 gtail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, 1 uA

* boost doubles the tail diode current, so the tail carries three times its current
xtswitch gtail boost tboost vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xtboost_1 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_2 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_3 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_4 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_5 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_6 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit

* input pair
xinp drain1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=40 ad=116 as=116 pd=800.58 ps=800.58 $ wide for gm at 55 uA
xinn drain2 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=40 ad=116 as=116 pd=800.58 ps=800.58 $ wide for gm at 55 uA

* the pair output conductance would take a fifth of the signal current, so the
* drains are cascoded. Gates on vssa are enough, because body effect keeps them saturated.
xpc1 fold1 vssa drain1 vdda sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=58 as=58 pd=400.58 ps=400.58 $ saturated from ss_cold to ff_hot
xpc2 fold2 vssa drain2 vdda sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=58 as=58 pd=400.58 ps=400.58 $ saturated from ss_cold to ff_hot

* sink mirror
* the sink diode takes a copy of the tail diode current, so the sinks follow the
* tail through boost and the folding branches never starve when boost ends
xcopy_1 gsink gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xcopy_2 gsink gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xfoldref gsink vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.8 uA, sets the folding current
xsinkc gsink vbnc sinkd vssa sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ holds the diode at the folding node voltage
xsinkd sinkd gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit
xsink1_1 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit
xsink1_2 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit
xsink1_3 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit
xsink1_4 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit
xsink1_5 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit
xsink1_6 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit
xsink1_7 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit
xsink1_8 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit
xsink1_9 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit
xsink2_1 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit
xsink2_2 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit
xsink2_3 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit
xsink2_4 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit
xsink2_5 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit
xsink2_6 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit
xsink2_7 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit
xsink2_8 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit
xsink2_9 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink unit

* folding branches
xcn1 mirror vbnc fold1 vssa sky130_fd_pr__nfet_01v8 w=28 l=2 nf=14 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ long for output resistance
xcn2 out vbnc fold2 vssa sky130_fd_pr__nfet_01v8 w=28 l=2 nf=14 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ long for output resistance
xcp1 mirror vbpc top1 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ swing to 1.35 V at ss_cold
xcp2 out vbpc top2 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ swing to 1.35 V at ss_cold
xtop1 top1 mirror vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ short for a fast mirror pole
xtop2 top2 mirror vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ short for a fast mirror pole

* wire loads
cw_tail tail vssa 5f
cw_fold1 fold1 vssa 4f
cw_fold2 fold2 vssa 4f
cw_mirror mirror vssa 3f
cw_out out vssa 5f
cw_gtail gtail vssa 3f
cw_gsink gsink vssa 3f
.ends ota
