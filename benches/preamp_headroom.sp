preamp headroom and gain at the comparator threshold

* supplies, and the converter's own bias, so that the preamp runs on the current it gets at each corner
VDDA vdda 0 {vdd}
VBIAS vbias 0 {vdd}
Xbias vbias 0 iota ibias cdc_bias
* the OTA's reference diode as the load of the bias's other output
XMota iota iota 0 0 sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* inputs at 0.9 V through the bench source resistance
VCM vcm 0 0.9
VDIF inpsrc vcm 0
RINP inpsrc inp 1k
RINN vcm inn 1k

* the comparator with its clock and enable low, so that the latch rests in reset as the preamp's load
XDUT vdda 0 inp inn ibias 0 0 cmp pulse cdc_comp
* the set-reset latch holds in reset, and its operating point would otherwise sit balanced with both
* sides conducting
.nodeset v(cmp)=0

* Replicas of the signal-path devices, each on its own sources. An extracted comparator renumbers its
* devices, so every vdsat is read from a replica set to the bias of the device it copies.
XRFP rfp_d rfp_g 0 rfp_b sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRFN rfn_d rfn_g 0 rfn_b sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRSP rsp_d rsp_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSN rsn_d rsn_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRT rt_d rt_g 0 0 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRPP rpp_d rpp_g 0 0 sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRPN rpn_d rpn_g 0 0 sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRLP rlp_d rlp_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRLN rln_d rln_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VRFPD rfp_d 0 0
VRFPG rfp_g 0 0
VRFPB rfp_b 0 0
VRFND rfn_d 0 0
VRFNG rfn_g 0 0
VRFNB rfn_b 0 0
VRSPD rsp_d 0 0
VRSPG rsp_g 0 0
VRSND rsn_d 0 0
VRSNG rsn_g 0 0
VRTD rt_d 0 0
VRTG rt_g 0 0
VRPPD rpp_d 0 0
VRPPG rpp_g 0 0
VRPND rpn_d 0 0
VRPNG rpn_g 0 0
VRLPD rlp_d 0 0
VRLPG rlp_g 0 0
VRLND rln_d 0 0
VRLNG rln_g 0 0

.control
op
let out_cm = (v(xdut.prep) + v(xdut.pren)) / 2
let shifted = v(xdut.xpre.shp)
let tail_node = v(xdut.xpre.tail)
let ipre_ua = -i(vdda) * 1e6
let idd_bias_ua = -i(vbias) * 1e6
print out_cm shifted tail_node ipre_ua idd_bias_ua

* drain, gate and body of each device from its source
let vds_fp = v(vdda) - v(xdut.xpre.shp)
let vgs_fp = v(xdut.inpf) - v(xdut.xpre.shp)
let vbs_fp = -v(xdut.xpre.shp)
let vds_fn = v(vdda) - v(xdut.xpre.shn)
let vgs_fn = v(xdut.innf) - v(xdut.xpre.shn)
let vbs_fn = -v(xdut.xpre.shn)
let vds_sp = v(xdut.xpre.shp)
let vds_sn = v(xdut.xpre.shn)
let vgs_s = v(ibias)
let vds_t = v(xdut.xpre.tail) - v(vdda)
let vgs_t = v(xdut.xpre.pbias) - v(vdda)
let vds_pp = v(xdut.pren) - v(xdut.xpre.tail)
let vgs_pp = v(xdut.xpre.shp) - v(xdut.xpre.tail)
let vds_pn = v(xdut.prep) - v(xdut.xpre.tail)
let vgs_pn = v(xdut.xpre.shn) - v(xdut.xpre.tail)
let vds_lp = v(xdut.prep)
let vds_ln = v(xdut.pren)
alter VRFPD dc = $&vds_fp
alter VRFPG dc = $&vgs_fp
alter VRFPB dc = $&vbs_fp
alter VRFND dc = $&vds_fn
alter VRFNG dc = $&vgs_fn
alter VRFNB dc = $&vbs_fn
alter VRSPD dc = $&vds_sp
alter VRSPG dc = $&vgs_s
alter VRSND dc = $&vds_sn
alter VRSNG dc = $&vgs_s
alter VRTD dc = $&vds_t
alter VRTG dc = $&vgs_t
alter VRPPD dc = $&vds_pp
alter VRPPG dc = $&vgs_pp
alter VRPND dc = $&vds_pn
alter VRPNG dc = $&vgs_pn
alter VRLPD dc = $&vds_lp
alter VRLPG dc = $&vgs_s
alter VRLND dc = $&vds_ln
alter VRLNG dc = $&vgs_s
op

* vds - vdsat of every signal-path device
let hr_follower_p_mv = 1000 * (abs(op1.vds_fp) - abs(@m.xrfp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_follower_n_mv = 1000 * (abs(op1.vds_fn) - abs(@m.xrfn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_sink_p_mv = 1000 * (abs(op1.vds_sp) - abs(@m.xrsp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_sink_n_mv = 1000 * (abs(op1.vds_sn) - abs(@m.xrsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_tail_mv = 1000 * (abs(op1.vds_t) - abs(@m.xrt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hr_pair_p_mv = 1000 * (abs(op1.vds_pp) - abs(@m.xrpp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hr_pair_n_mv = 1000 * (abs(op1.vds_pn) - abs(@m.xrpn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hr_bleed_p_mv = 1000 * (abs(op1.vds_lp) - abs(@m.xrlp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_bleed_n_mv = 1000 * (abs(op1.vds_ln) - abs(@m.xrln.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_min_mv = hr_follower_p_mv
if hr_follower_n_mv < hr_min_mv
  let hr_min_mv = hr_follower_n_mv
end
if hr_sink_p_mv < hr_min_mv
  let hr_min_mv = hr_sink_p_mv
end
if hr_sink_n_mv < hr_min_mv
  let hr_min_mv = hr_sink_n_mv
end
if hr_tail_mv < hr_min_mv
  let hr_min_mv = hr_tail_mv
end
if hr_pair_p_mv < hr_min_mv
  let hr_min_mv = hr_pair_p_mv
end
if hr_pair_n_mv < hr_min_mv
  let hr_min_mv = hr_pair_n_mv
end
if hr_bleed_p_mv < hr_min_mv
  let hr_min_mv = hr_bleed_p_mv
end
if hr_bleed_n_mv < hr_min_mv
  let hr_min_mv = hr_bleed_n_mv
end
print hr_follower_p_mv hr_follower_n_mv hr_sink_p_mv hr_sink_n_mv hr_tail_mv hr_pair_p_mv hr_pair_n_mv hr_bleed_p_mv hr_bleed_n_mv
print hr_min_mv

* small-signal gain from a +-1 mV step
dc VDIF -1m 1m 1m
let vout = v(xdut.prep) - v(xdut.pren)
let preamp_gain = (vout[2] - vout[0]) / 2m
print preamp_gain
.endc
.end
