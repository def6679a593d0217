comparator input-referred noise at the threshold: input filters and preamp

* supply
VDDA vdda 0 {vdd}

* the converter's own bias, so that the preamp runs on the current it gets at each corner
VBIAS vbias 0 {vdd}
Xbias vbias 0 iota ibias cdc_bias
* the OTA's reference diode as the load of the bias's other output
XMota iota iota 0 0 sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* inputs at 0.9 V through the bench source resistance
VCM vcm 0 0.9
VDIF inpsrc vcm dc 0 ac 1
RINP inpsrc inp 1k
RINN vcm inn 1k

* the comparator with its clock and enable low, so that the latch rests in reset as the preamp's load
XDUT vdda 0 inp inn ibias 0 0 cmp pulse cdc_comp
* the set-reset latch holds in reset, and its operating point would otherwise sit balanced with both
* sides conducting
.nodeset v(cmp)=0

.control
ac dec 20 1k 1g
let gain = vm(xdut.prep, xdut.pren)
meas ac gain_low find gain at=1k
let gain_3db = gain_low / sqrt(2)
meas ac f3db when gain=gain_3db fall=1
let preamp_gain = gain_low
let bw_mhz = f3db / 1e6
print preamp_gain bw_mhz

* output noise referred by the low-frequency gain, because the input-referred
* spectrum rises above the preamp corner where the latch no longer sees it
noise v(xdut.prep, xdut.pren) VDIF dec 20 10k 1g
setplot noise2
let noise_uv = onoise_total / ac1.preamp_gain * 1e6
print noise_uv
setplot noise1
let density_100k_nv = inoise_spectrum[20] * 1e9
let density_1m_nv = inoise_spectrum[40] * 1e9
print density_100k_nv density_1m_nv

noise v(xdut.prep, xdut.pren) VDIF dec 20 1k 1g
setplot noise4
let noise_from_1k_uv = onoise_total / ac1.preamp_gain * 1e6
print noise_from_1k_uv
.endc
.end
