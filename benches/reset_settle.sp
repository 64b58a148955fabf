input node at the reset switch opening on the 20 nA ramp
.include ../cells/channel.spice
.include frontend.spice

* instances in the order of channel_mc, so a seed draws the same mismatch in both
vdd_a vdda_a 0 {vdd}
xref vref vth references
xdet_a in_a vref detector iph=20n
xibias_a vdda_a ibias_a bias_source
xch_a vdda_a 0 in_a vref vth ibias_a frc_a pulse_a channel
cpulse_a pulse_a 0 20f

* forced reset released at 0.5 us with a real edge
vfrc frc_source 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rfrc frc_source frc_a 100

.save v(vdda_a) v(in_a) v(xch_a.out) v(xch_a.xcore.rst) v(xch_a.boost)
+ v(xch_a.xota.gtail) v(xch_a.xota.gsink) v(xch_a.xota.mirror) v(xch_a.vbn) v(xch_a.vbnc) v(xch_a.vbpc)
+ v(xch_a.xota.ramp) @m.xch_a.xota.xtswitch.msky130_fd_pr__pfet_01v8[id]
.tran 1n 5.2u 0 2n

.control
run
let half = v(vdda_a)[0]/2

* opening of the forced reset, then of the first two natural resets
meas tran t_open0 when v(xch_a.xcore.rst)=$&half fall=1 td=0.4u
meas tran t_open1 when v(xch_a.xcore.rst)=$&half fall=1 td=0.6u
meas tran t_open2 when v(xch_a.xcore.rst)=$&half fall=2 td=0.6u
meas tran t_boost_off2 when v(xch_a.boost)=$&half fall=2 td=0.6u
let t_iso0 = t_open0 + 0.5n
let t_late0 = t_open0 + 300n
let t_iso1 = t_open1 + 0.5n
let t_iso2 = t_open2 + 0.5n
let t_late1 = t_open1 + 300n
let t_late2 = t_open2 + 300n
let static_ns = (t_open2 - t_boost_off2)*1e9

* input node against its value 300 ns later
* taken 0.5 ns after the switch gate crosses half supply, once the switch
* charge is in, because the node still follows the ota up to that edge
meas tran vin_open0 find v(in_a) at=$&t_iso0
meas tran vin_late0 find v(in_a) at=$&t_late0
meas tran vin_open1 find v(in_a) at=$&t_iso1
meas tran vin_late1 find v(in_a) at=$&t_late1
meas tran vin_open2 find v(in_a) at=$&t_iso2
meas tran vin_late2 find v(in_a) at=$&t_late2
let err0_uv = (vin_open0 - vin_late0)*1e6
let err1_uv = (vin_open1 - vin_late1)*1e6
let dump_uv = err1_uv - err0_uv
let err_uv = (vin_open2 - vin_late2)*1e6
let packet_err_pct = err_uv*11.2e-12/30e-15*1e-4

* fade left at the opening
* boost current still flowing when the switch opens moves charge onto Cf as
* it dies away, and an input not yet back at vref does the same
let t_pre2 = t_open2 - 2n
meas tran vin_pre2 find v(in_a) at=$&t_pre2
meas tran ramp_open_v find v(xch_a.xota.ramp) at=$&t_open2
meas tran boost_open find @m.xch_a.xota.xtswitch.msky130_fd_pr__pfet_01v8[id] at=$&t_open2
let vin_pre_uv = (vin_pre2 - vin_late2)*1e6
let boost_open_ua = abs(boost_open)*1e6

* bias nodes at the opening against the same later time
meas tran gtail_open find v(xch_a.xota.gtail) at=$&t_open2
meas tran gtail_late find v(xch_a.xota.gtail) at=$&t_late2
meas tran gsink_open find v(xch_a.xota.gsink) at=$&t_open2
meas tran gsink_late find v(xch_a.xota.gsink) at=$&t_late2
meas tran mirror_open find v(xch_a.xota.mirror) at=$&t_open2
meas tran mirror_late find v(xch_a.xota.mirror) at=$&t_late2
meas tran vbn_open find v(xch_a.vbn) at=$&t_open2
meas tran vbn_late find v(xch_a.vbn) at=$&t_late2
meas tran vbnc_open find v(xch_a.vbnc) at=$&t_open2
meas tran vbnc_late find v(xch_a.vbnc) at=$&t_late2
meas tran vbpc_open find v(xch_a.vbpc) at=$&t_open2
meas tran vbpc_late find v(xch_a.vbpc) at=$&t_late2
let gtail_mv = (gtail_open - gtail_late)*1e3
let gsink_mv = (gsink_open - gsink_late)*1e3
let mirror_mv = (mirror_open - mirror_late)*1e3
let vbn_mv = (vbn_open - vbn_late)*1e3
let vbnc_mv = (vbnc_open - vbnc_late)*1e3
let vbpc_mv = (vbpc_open - vbpc_late)*1e3

print err_uv err1_uv err0_uv dump_uv packet_err_pct static_ns vin_pre_uv ramp_open_v boost_open_ua gtail_mv gsink_mv mirror_mv vbn_mv vbnc_mv vbpc_mv
quit
.endc
.end
