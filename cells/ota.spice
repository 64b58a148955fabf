.subckt ota vdda vssa inp inn out boost boost_b vbp vbpc vbnc vbn

* ratioed devices are repeated units, not fingers, because the kit's corner
* shifts scale with the total width of each instance

* tail mirror
xtaild gtail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit, 4 uA, strongly inverted for matching
xtail_1 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_2 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_3 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_4 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_5 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_6 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_7 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_8 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_9 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_10 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_11 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_12 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_13 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_14 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_15 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_16 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_17 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_18 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_19 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_20 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_21 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_22 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_23 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xtail_24 tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xcopy_1 gsink gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit, feeds the sink diode
xcopy_2 gsink gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit, feeds the sink diode
xtref_1 gtail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, 1 uA
xtref_2 gtail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, 1 uA
xtref_3 gtail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, 1 uA
xtref_4 gtail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, 1 uA

* boost
* a second diode unit is switched in with the extra reference, so the tail gate
* settles within the first nanoseconds of boost at 3.4 times the static current
xtswitch gtail boost tboost vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xtboost_1 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_2 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_3 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_4 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_5 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_6 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_7 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_8 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_9 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_10 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_11 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_12 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_13 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_14 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_15 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_16 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_17 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_18 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_19 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_20 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_21 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_22 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtboost_23 tboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtdswitch tdiode boost gtail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xtaildb tdiode gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit

* input pair
xinp drain1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=720 l=0.35 nf=48 ad=104.4 as=108.75 pd=733.92 ps=764.5 $ wide for 0.89 mS at 48 uA
xinn drain2 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=720 l=0.35 nf=48 ad=104.4 as=108.75 pd=733.92 ps=764.5 $ wide for 0.89 mS at 48 uA

* the pair output conductance would take a fifth of the signal current, so the
* drains are cascoded. Gates on vssa are enough, because body effect keeps them saturated.
xpc1 fold1 vssa drain1 vdda sky130_fd_pr__pfet_01v8_lvt w=300 l=1.5 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ long for gain, saturated from ss_cold to ff_hot
xpc2 fold2 vssa drain2 vdda sky130_fd_pr__pfet_01v8_lvt w=300 l=1.5 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ long for gain, saturated from ss_cold to ff_hot

* sink mirror
* the sinks run at the inversion level of the pair, so their share of the input
* offset stays put when boost raises every current by the same factor
xsinkc gsink vbnc sinkd vssa sky130_fd_pr__nfet_01v8 w=5.2 l=0.7 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ current density of xcn1, holds the diode at the folding node voltage
xsinkd_1 sinkd gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, 4 uA
xsinkd_2 sinkd gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, 4 uA
xsink1_1 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink1_2 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink1_3 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink1_4 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink1_5 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink1_6 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink1_7 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink1_8 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink1_9 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink1_10 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink1_11 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink1_12 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink1_13 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink1_14 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink1_15 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink2_1 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink2_2 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink2_3 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink2_4 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink2_5 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink2_6 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink2_7 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink2_8 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink2_9 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink2_10 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink2_11 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink2_12 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink2_13 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink2_14 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost
xsink2_15 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, short so the gate follows the copy within boost

* folding branches
xcn1 mirror vbnc fold1 vssa sky130_fd_pr__nfet_01v8 w=8 l=0.7 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xcn2
xcn2 out vbnc fold2 vssa sky130_fd_pr__nfet_01v8 w=8 l=0.7 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ narrow for a small drain on out, long for gain
xcp1 mirror vbpc top1 vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matches xcp2
xcp2 out vbpc top2 vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ narrow for a small drain on out
* the mirror is short and at the inversion level of the pair, which keeps the
* charge of its gate small when boost triples the branch current
xtop1 top1 mirror vdda vdda sky130_fd_pr__pfet_01v8 w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ 12 uA, same inversion level as the pair
xtop2 top2 mirror vdda vdda sky130_fd_pr__pfet_01v8 w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ 12 uA, same inversion level as the pair

* wire loads
cw_tail tail vssa 5f
cw_fold1 fold1 vssa 4f
cw_fold2 fold2 vssa 4f
cw_mirror mirror vssa 3f
cw_out out vssa 5f
cw_gtail gtail vssa 3f
cw_gsink gsink vssa 3f
cw_tdiode tdiode vssa 1f
.ends ota
