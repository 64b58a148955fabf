.subckt ota vdda vssa inp inn out boost boost_b vbp vbpc vbnc vbn

* ratioed devices are repeated units, not fingers, because the kit's corner
* shifts scale with the total width of each instance

* tail mirror
xtaild gtail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ narrower than a unit, so 3 uA sets about 4 uA in each unit
xtail tail gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=22 mult=22 $ tail unit
xcopy gsink gtail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ tail unit, feeds the sink diode
xtref gtail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 $ bias unit, 1 uA

* boost gate
* the switched units get a gate line of their own, so the charge they move at
* each switch edge never reaches gtail or the sink copies
xbref_1 gboost vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, 1 uA
xboostd_1 bstack1 gboost vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit, three in series give the extra units about 2 uA each behind their switch
xboostd_2 bstack2 gboost bstack1 vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit, three in series give the extra units about 2 uA each behind their switch
xboostd_3 gboost gboost bstack2 vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit, three in series give the extra units about 2 uA each behind their switch
xcapb vdda gboost vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF against the kicks of the switched sources

* boosted tail
* the extra units are switched in their sources, so no bias gate moves with boost
xtailx tail gboost tailx vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=44 mult=44 $ tail unit
xtswitch tailx ramp vdda vdda sky130_fd_pr__pfet_01v8 w=12.8 l=0.3 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ 0.29 um for each unit it switches, long for matching, since its drop sets part of the boost current

* boosted sinks
* the sinks keep their own devices at boost, so their share of the input offset
* scales with the pair transconductance. Switched units on separate sinks would
* add their own mismatch and leave a step of about 1 mV. Only the copy into the
* sink diode is switched, in the ratio of extra tail units to tail units, so
* every branch current scales by the same factor.
xcopyx gsink gboost copyx vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ tail unit
xcswitch copyx ramp vdda vdda sky130_fd_pr__pfet_01v8 w=2.33 l=0.3 ad=0.6757 as=0.6757 pd=5.24 ps=5.24 $ scaled with xtswitch, so both groups fade together

* switch ramp
* the switches open over several nanoseconds, so gsink can follow the copy
* current and the pair never falls back ahead of the sinks. A hard edge steps
* the folding branches, and their mismatch puts charge on the input.
* Boost current still fading after the reset switch opens moves charge onto
* Cf, and more so at ff_hot, where the switches stay on longer into the ramp.
* The ramp capacitor is a pmos to vdda for that reason. It is inverted only
* while the switches conduct, so the ramp speeds up as they turn off.
xrampp rampr boost vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xrampr rampr ramp vssa sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kohm
xrampn ramp boost vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast turn-on at boost start
xrampc vdda ramp vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sets the fade with xrampr, and drops out once the switches are off

* input pair
xinp drain1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=720 l=0.35 nf=48 ad=104.4 as=108.75 pd=733.92 ps=764.5 $ wide for 0.83 mS at 44 uA
xinn drain2 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=720 l=0.35 nf=48 ad=104.4 as=108.75 pd=733.92 ps=764.5 $ wide for 0.83 mS at 44 uA

* the pair output conductance would take a fifth of the signal current, so the
* drains are cascoded. Gates on vssa are enough, because body effect keeps them saturated.
xpc1 fold1 vssa drain1 vdda sky130_fd_pr__pfet_01v8_lvt w=300 l=1.5 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ long for gain, saturated from ss_cold to ff_hot
xpc2 fold2 vssa drain2 vdda sky130_fd_pr__pfet_01v8_lvt w=300 l=1.5 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ long for gain, saturated from ss_cold to ff_hot

* sink mirror
* the sinks run at the inversion level of the pair, so their share of the input
* offset stays put when boost raises every current by the same factor
xsinkc gsink vbnc sinkd vssa sky130_fd_pr__nfet_01v8 w=5.2 l=0.7 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ current density of xcn1, holds the diode at the folding node voltage
xsinkd sinkd gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4 $ sink unit, 4 uA, four of them to speed gsink up after boost
xsink1 fold1 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=14 mult=14 $ sink unit, short so the gate follows the copy within boost
xsink2 fold2 gsink vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=14 mult=14 $ sink unit, short so the gate follows the copy within boost

* folding branches
xcn1 mirror vbnc fold1 vssa sky130_fd_pr__nfet_01v8 w=8 l=0.7 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xcn2
xcn2 out vbnc fold2 vssa sky130_fd_pr__nfet_01v8 w=8 l=0.7 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ narrow for a small drain on out, long for gain
xcp1 mirror vbpc top1 vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matches xcp2
xcp2 out vbpc top2 vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ narrow for a small drain on out
* the mirror is short and at the inversion level of the pair, which keeps the
* charge of its gate small when boost raises the branch current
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
cw_tailx tailx vssa 3f
cw_ramp ramp vssa 2f
cw_gboost gboost vssa 3f
cw_copyx copyx vssa 1f
cw_rampr rampr vssa 1f
cw_bstack1 bstack1 vssa 0.5f
cw_bstack2 bstack2 vssa 0.5f
.ends ota
