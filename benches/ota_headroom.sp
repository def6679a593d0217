OTA headroom, dc gain and supply rejection with its bias

.param vcm=0.9

* supplies and reference
Vdd VDDA 0 {vdd}
Vcm VCM 0 {vcm}

* gain copies, dc loop through a 1 GH choke, ac drive through 1 F
* the source in the choke path holds OUT at vout
.subckt gaincopy VDDA VCM OUT INN vout=0.9
Xbias VDDA 0 IOTA IPRE cdc_bias
Vota VDDA VDDOTA 0
Xota VDDOTA 0 VCM INN OUT IOTA cdc_ota
XMpre IPRE IPRE 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vshift SHIFT OUT {vcm-vout}
Lbreak SHIFT INN 1G
Cbreak INN DRIVE 1
Vdrive DRIVE 0 0 ac 1
Cload OUT 0 2p
.ends gaincopy

Xg250 VDDA VCM OUT250 INN250 gaincopy vout=0.25
Xg400 VDDA VCM OUT400 INN400 gaincopy vout=0.4
Xg900 VDDA VCM OUT900 INN900 gaincopy vout=0.9
Xg1000 VDDA VCM OUT1000 INN1000 gaincopy vout=1.0

* supply rejection, follower on its own supply
Vddp VDDP 0 {vdd} ac 1
Xbiasp VDDP 0 IOTAP IPREP cdc_bias
Xotap VDDP 0 VCM OUTP OUTP IOTAP cdc_ota
XMprep IPREP IPREP 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cloadp OUTP 0 2p

.control
op

* headroom, |vds| - |vdsat| in mV
let hr_mt_900 = 1e3*(abs(@m.xg900.xota.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg900.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
let hr_m1_900 = 1e3*(abs(@m.xg900.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg900.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_m2_900 = 1e3*(abs(@m.xg900.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg900.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_mc1_900 = 1e3*(abs(@m.xg900.xota.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg900.xota.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_mc2_900 = 1e3*(abs(@m.xg900.xota.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg900.xota.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_m3_900 = 1e3*(abs(@m.xg900.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg900.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hr_m4_900 = 1e3*(abs(@m.xg900.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg900.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hr_m6_900 = 1e3*(abs(@m.xg900.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg900.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hr_m7_900 = 1e3*(abs(@m.xg900.xota.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg900.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]))
let hr_mt_400 = 1e3*(abs(@m.xg400.xota.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg400.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
let hr_m1_400 = 1e3*(abs(@m.xg400.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg400.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_m2_400 = 1e3*(abs(@m.xg400.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg400.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_mc1_400 = 1e3*(abs(@m.xg400.xota.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg400.xota.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_mc2_400 = 1e3*(abs(@m.xg400.xota.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg400.xota.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hr_m3_400 = 1e3*(abs(@m.xg400.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg400.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hr_m4_400 = 1e3*(abs(@m.xg400.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg400.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hr_m6_400 = 1e3*(abs(@m.xg400.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg400.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hr_m7_400 = 1e3*(abs(@m.xg400.xota.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg400.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]))
let hr_min_mv = 1e6
foreach name hr_mt_900 hr_m1_900 hr_m2_900 hr_mc1_900 hr_mc2_900 hr_m3_900 hr_m4_900 hr_m6_900 hr_m7_900 hr_mt_400 hr_m1_400 hr_m2_400 hr_mc1_400 hr_mc2_400 hr_m3_400 hr_m4_400 hr_m6_400 hr_m7_400
  if $name < hr_min_mv
    let hr_min_mv = $name
  end
end
print hr_mt_900 hr_m1_900 hr_m2_900 hr_mc1_900 hr_mc2_900 hr_m3_900 hr_m4_900 hr_m6_900 hr_m7_900 hr_mt_400 hr_m1_400 hr_m2_400 hr_mc1_400 hr_mc2_400 hr_m3_400 hr_m4_400 hr_m6_400 hr_m7_400
print hr_min_mv

* supply currents and reference
let idd_ota_ua = 1e6*v.xg900.vota#branch
let idd_bias_ua = -1e6*i(vddp) - idd_ota_ua
let iota_ua = 1e6*@m.xg900.xota.xmb.msky130_fd_pr__nfet_01v8[id]
* The extracted bias renumbers its devices, so its output device is read from its nodes.
let vsd_bias_out_mv = 1e3*(v(vdda) - v(xg900.iota))
print idd_ota_ua idd_bias_ua iota_ua vsd_bias_out_mv

* systematic offset of the follower
let vos_uv = 1e6*(v(outp) - v(vcm))
print vos_uv

* gain and supply rejection at 0.1 Hz
ac dec 10 0.1 1g
let a0_250 = db(v(out250)/v(inn250))
let a0_400 = db(v(out400)/v(inn400))
let a0_900 = db(v(out900)/v(inn900))
let a0_1000 = db(v(out1000)/v(inn1000))
let psrr = -db(v(outp))
let a0_db_250 = a0_250[0]
let a0_db_400 = a0_400[0]
let a0_db_900 = a0_900[0]
let a0_db_1000 = a0_1000[0]
let a0_db = a0_db_250
foreach name a0_db_400 a0_db_900 a0_db_1000
  if $name < a0_db
    let a0_db = $name
  end
end
let psrr_db = psrr[0]
echo "a0_db_250 = $&a0_db_250"
echo "a0_db_400 = $&a0_db_400"
echo "a0_db_900 = $&a0_db_900"
echo "a0_db_1000 = $&a0_db_1000"
echo "a0_db = $&a0_db"
echo "psrr_db = $&psrr_db"

* open-loop unity-gain frequency into 2 pF
meas ac ugf_hz when vdb(out900)=0 fall=1
.endc
.end
