ota input offset with boost off and on, unity feedback at dc
.param boosted=0
.include ../cells/bias.spice
.include ../cells/ota.spice
.include frontend.spice

vdd vdda 0 {vdd}
xref vref vth references
xibias vdda ibias bias_source

* boost levels through the output resistance of a shaper driver
vboost boost_source 0 {boosted*vdd}
rboost boost_source boost 1k
vboost_b boost_b_source 0 {(1-boosted)*vdd}
rboost_b boost_b_source boost_b 1k

xbias vdda 0 ibias vbp vbpc vbnc vbn vbs icomp bias
xota vdda 0 vref out out boost boost_b vbp vbpc vbnc vbn ota
cvbs vbs 0 20f
xicomp icomp icomp 0 0 sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

.control
* branch currents are the drain currents of the folding cascodes, probed by their names in the schematic
op
let vos_off_mv = (v(out) - v(vref))*1e3
let fold1_off = @m.xota.xcn1.msky130_fd_pr__nfet_01v8[id]
let fold2_off = @m.xota.xcn2.msky130_fd_pr__nfet_01v8[id]
let gm_off_ms = @m.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
let vbs_mv = v(vbs)*1e3

* same draws, boost asserted
alterparam boosted=1
reset
op
let vos_on_mv = (v(out) - v(vref))*1e3
let fold1_on = @m.xota.xcn1.msky130_fd_pr__nfet_01v8[id]
let fold2_on = @m.xota.xcn2.msky130_fd_pr__nfet_01v8[id]
let gm_on_ms = @m.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
let vos_off_mv = op1.vos_off_mv
let step_uv = (vos_on_mv - vos_off_mv)*1e3
let fold_off_ua = op1.fold1_off*1e6
if op1.fold2_off*1e6 < fold_off_ua
  let fold_off_ua = op1.fold2_off*1e6
end
let fold_on_ua = fold1_on*1e6
if fold2_on*1e6 < fold_on_ua
  let fold_on_ua = fold2_on*1e6
end
let fold_min_ua = fold_off_ua
if fold_on_ua < fold_min_ua
  let fold_min_ua = fold_on_ua
end
let gm_off_ms = op1.gm_off_ms
let vbs_mv = op1.vbs_mv
print vos_off_mv vos_on_mv step_uv fold_min_ua fold_off_ua fold_on_ua gm_off_ms gm_on_ms vbs_mv
quit
.endc
.end
