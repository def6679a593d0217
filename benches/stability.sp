Integrator loop gain with sensor and pads, all S2, Kx and Cg cases

* The loop is broken between SOUT and the C1 electrode by a Tian probe, Vprobe in series
* and Iinj into the C1 side. One ac run drives Vprobe (Tv = -v(SOUT)/v(C1T)), one drives
* Iinj (Ti = i/(1 - i), i through Vprobe), and T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Neither S2 state has a DC path through C1, so a 1 GH choke from SOUT to SVG holds the
* operating point and is open at every loop frequency.

.param vac=1 iac=0

Vdd VDDA 0 {vdd}

.include ../spice/cdc_bias.spice
.include ../spice/cdc_intcore.spice

.subckt loopcase VDDA SOUT C1T s2on=1 kx=0.5 cg=0
Xbias VDDA 0 IOTA IPRE cdc_bias
* preamp reference stand-in
XMpre IPRE IPRE 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* references through 1 kOhm, decoupled at the bench
Vcm VCMS 0 0.9
Rcm VCMS VCM 1k
Ccm VCM 0 100p
Vrp VRPS 0 1.15
Rrp VRPS VREFP 1k
Crp VREFP 0 100p
Vrn VRNS 0 0.65
Rrn VRNS VREFN 1k
Crn VREFN 0 100p

* static controls, S1 at VCM, S3 open, R steered to SCP with S2 closed and to SVG with S2 open
Vselp SELP 0 0
Vseln SELN 0 0
Vs2 S2ON 0 {s2on*vdd}
Vs3 S3ON 0 0
Vs4 S4SVG 0 {(1 - s2on)*vdd}

Xcore VDDA 0 VCM VREFP VREFN SVG SCP SOUT IOTA SELP SELN S2ON S3ON S4SVG cdc_intcore

* sensor and pads
C1 C1T SCP {4p*(1+kx) + 0.2p}
C2 SCP SVG {4p*(1-kx) + 0.2p}
Cg SCP 0 {cg + 1e-18}
Cpadout SOUT 0 1p
Ccomp SOUT 0 50f
Cpadsvg SVG 0 1p

* probe and dc paths
Vprobe C1T SOUT dc 0 ac {vac}
Iinj 0 C1T dc 0 ac {iac}
Ldc SOUT SVG 1G
* keeps SCP off a floating operating point with S2 open
Rscp SCP VCM 10G
.ends loopcase

Xs2closed_kxm_cg0 VDDA s2closed_kxm_cg0_SOUT s2closed_kxm_cg0_C1T loopcase s2on=1 kx=-0.5 cg=0p
Xs2closed_kxm_cg1 VDDA s2closed_kxm_cg1_SOUT s2closed_kxm_cg1_C1T loopcase s2on=1 kx=-0.5 cg=1p
Xs2closed_kxp_cg0 VDDA s2closed_kxp_cg0_SOUT s2closed_kxp_cg0_C1T loopcase s2on=1 kx=0.5 cg=0p
Xs2closed_kxp_cg1 VDDA s2closed_kxp_cg1_SOUT s2closed_kxp_cg1_C1T loopcase s2on=1 kx=0.5 cg=1p
Xs2open_kxm_cg0 VDDA s2open_kxm_cg0_SOUT s2open_kxm_cg0_C1T loopcase s2on=0 kx=-0.5 cg=0p
Xs2open_kxm_cg1 VDDA s2open_kxm_cg1_SOUT s2open_kxm_cg1_C1T loopcase s2on=0 kx=-0.5 cg=1p
Xs2open_kxp_cg0 VDDA s2open_kxp_cg0_SOUT s2open_kxp_cg0_C1T loopcase s2on=0 kx=0.5 cg=0p
Xs2open_kxp_cg1 VDDA s2open_kxp_cg1_SOUT s2open_kxp_cg1_C1T loopcase s2on=0 kx=0.5 cg=1p

.control
set cases = ( s2closed_kxm_cg0 s2closed_kxm_cg1 s2closed_kxp_cg0 s2closed_kxp_cg1 s2open_kxm_cg0 s2open_kxm_cg1 s2open_kxp_cg0 s2open_kxp_cg1 )

* voltage injection
ac dec 20 100 1g
foreach c $cases
  let tv_$c = -v({$c}_sout)/v({$c}_c1t)
end

* current injection
alterparam vac=0
alterparam iac=1
reset
ac dec 20 100 1g

* crossover is the last fall through unity gain, and nothing is carried between cases
foreach c $cases
  let ip = v.x{$c}.vprobe#branch
  let ti = ip/(1 - ip)
  let t_$c = (ac1.tv_$c*ti - 1)/(ac1.tv_$c + ti + 2)
  let mag_$c = mag(t_$c)
  let ph_$c = 180/pi*cph(t_$c)
  meas ac fc_$c when mag_$c=1 fall=last
  meas ac phc_$c find ph_$c at=fc_$c
  let pm = 180 + phc_$c
  let fc_mhz = fc_$c/1e6
  echo "pm_$c = $&pm"
  echo "fc_mhz_$c = $&fc_mhz"
  echo "pm_deg = $&pm"
  unlet ip ti pm fc_mhz
end
.endc
.end
