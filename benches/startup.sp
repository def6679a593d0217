Bias start-up on supply ramps

* slow ramp, 100 us, and fast ramp, 1 us, each with its own bias and loads
Vslow VDDS 0 pwl(0 0 100u {vdd} 160u {vdd})
Vfast VDDF 0 pwl(0 0 1u {vdd} 160u {vdd})

.include ../spice/cdc_ota.spice

.subckt loaded VDDA
Xbias VDDA 0 IOTA IPRE cdc_bias
Viota IOTA IBIAS 0
Vota VDDA VDDOTA 0
Xota VDDOTA 0 VCM OUT OUT IBIAS cdc_ota
* preamp reference stand-in
XMpre IPRE IPRE 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VCM follows the supply up
Rcm VDDA VCM 100k
Rcmb VCM 0 100k
Cout OUT 0 2p
.ends loaded

Xslow VDDS loaded
Xfast VDDF loaded

.control
tran 10n 160u 0 20n

* reference current into the OTA, final value at 160 us
let islow = v.xslow.viota#branch
let ifast = v.xfast.viota#branch
let islow_final = islow[length(islow)-1]
let ifast_final = ifast[length(ifast)-1]
let iota_ua = 1e6*islow_final
echo "iota_ua = $&iota_ua"
let kick = v(xslow.xbias.kick)
let kick_mv = 1e3*kick[length(kick)-1]
echo "kick_mv = $&kick_mv"
if islow_final < 1u
  echo "error: bias did not start on the slow ramp"
  quit 1
end
if ifast_final < 1u
  echo "error: bias did not start on the fast ramp"
  quit 1
end
* settling is the last exit from the 10% band, counted from 95% of the ramp
let errslow = abs(islow - islow_final)/islow_final
let errfast = abs(ifast - ifast_final)/ifast_final
meas tran tsettle_slow when errslow=0.1 cross=last
meas tran tsettle_fast when errfast=0.1 cross=last
let startup_us = 1e6*(tsettle_slow - 95u)
if startup_us < 0
  let startup_us = 0
end
let startup_fast_us = 1e6*(tsettle_fast - 0.95u)
if startup_fast_us < 0
  let startup_fast_us = 0
end
echo "startup_us = $&startup_us"
echo "startup_fast_us = $&startup_fast_us"

* OTA supply current on the fast ramp, for information
let iota_supply = v.xfast.vota#branch
let iota_supply_final = iota_supply[length(iota_supply)-1]
let errota = abs(iota_supply - iota_supply_final)/iota_supply_final
meas tran tsettle_ota when errota=0.1 cross=last
let ota_settle_fast_us = 1e6*(tsettle_ota - 0.95u)
echo "ota_settle_fast_us = $&ota_settle_fast_us"
.endc
.end
