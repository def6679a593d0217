preamp headroom and gain at the comparator threshold

* supplies, and the converter's own bias, so that the preamp runs on the current it gets at each corner
VDDA vdda 0 {vdd}
VBIAS vbias 0 {vdd}
Xbias vbias 0 iota ibias cdc_bias
* the OTA's reference diode as the load of the bias's other output
XMota iota iota 0 0 sky130_fd_pr__nfet_01v8 w=10 l=8 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* inputs at 0.9 V through the bench source resistance
VCM vcm 0 0.9
VDIF inpsrc vcm 0
RINP inpsrc inp 1k
RINN vcm inn 1k

XPRE vdda 0 inp inn outp outn ibias cdc_preamp

* latch as load, held in reset on its own supply
VLAT vlat 0 {vdd}
XLAT vlat 0 outp outn 0 q qb cdc_latch

.control
op
let out_cm = (v(outp) + v(outn)) / 2
let shifted = v(xpre.shp)
let tail_node = v(xpre.tail)
let ipre_ua = -i(vdda) * 1e6
let idd_bias_ua = -i(vbias) * 1e6
print out_cm shifted tail_node ipre_ua idd_bias_ua

* vds - vdsat of every signal-path device
let hr_follower_p_mv = 1000 * (abs(@m.xpre.xmfp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpre.xmfp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_follower_n_mv = 1000 * (abs(@m.xpre.xmfn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpre.xmfn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_sink_p_mv = 1000 * (abs(@m.xpre.xmsp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpre.xmsp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_sink_n_mv = 1000 * (abs(@m.xpre.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpre.xmsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_tail_mv = 1000 * (abs(@m.xpre.xmt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpre.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hr_pair_p_mv = 1000 * (abs(@m.xpre.xmpp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpre.xmpp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hr_pair_n_mv = 1000 * (abs(@m.xpre.xmpn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpre.xmpn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hr_bleed_p_mv = 1000 * (abs(@m.xpre.xmlp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpre.xmlp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_bleed_n_mv = 1000 * (abs(@m.xpre.xmln.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpre.xmln.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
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
let vout = v(outp) - v(outn)
let preamp_gain = (vout[2] - vout[0]) / 2m
print preamp_gain
.endc
.end
