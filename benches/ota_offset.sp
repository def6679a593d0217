OTA input offset and its drift over supply and temperature, one mismatch sample

* supplies
Vdd VDDA 0 {vdd}

* the converter's own bias, the preamp's reference diode on its other output
Xbias VDDA 0 IOTA IPRE cdc_bias
XMpre IPRE IPRE 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCM through the pin's 1 kOhm, decoupled as on chip
Vcm VCMS 0 0.9
Rcm VCMS VCM 1k
Ccm VCM 0 18p

* follower as in reset, SOUT back to SVG through the closed switches
Xota VDDA 0 VCM SVG SOUT IOTA cdc_ota
Rsw SOUT SVG 2k
Cpadsvg SVG 0 1p
Cpadout SOUT 0 1p

.control
* each condition's operating point stays in its own plot, read back by name at the end
op

alterparam vdd=1.62
reset
option temp=-40
op

alterparam vdd=1.98
reset
option temp=85
op

let vos_uv = 1e6*(op1.svg - op1.vcm)
let vos_cold_uv = 1e6*(op2.svg - op2.vcm)
let vos_hot_uv = 1e6*(op3.svg - op3.vcm)
let drift_cold_uv = vos_cold_uv - vos_uv
let drift_hot_uv = vos_hot_uv - vos_uv
let drift_max_uv = abs(drift_cold_uv)
if abs(drift_hot_uv) > drift_max_uv
  let drift_max_uv = abs(drift_hot_uv)
end
print vos_uv vos_cold_uv vos_hot_uv drift_cold_uv drift_hot_uv drift_max_uv
.endc
.end
