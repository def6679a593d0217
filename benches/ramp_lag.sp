Integrator core through T1 and T2 at Kx = -0.5, 0 and +0.5, without the comparator

* Each case resets C1 with S3, runs T1 for 302 clocks (TRIM_GAIN 156), waits the 8 clocks of
* SETTLE, opens S2, steers R to SVG and starts T2, as the logic does. N2 counts the half clocks from
* the start of T2 until SOUT is back at its level before T1, so its bend is the core's share of the
* transfer's bend, free of the comparator and of the autozero's steps.

.param tclk=31.25n
.param t1s=1.5u
.param t1e={t1s + 302*tclk}
.param ts2={t1e + 8*tclk}
.param ts4={ts2 + tclk}
.param t2s={ts4 + tclk}
.param edge=0.5n

Vdd VDDA 0 {vdd}

.include ../spice/cdc_intcore.spice

.subckt rampcase VDDA SOUT VCM kx=0 cg=1p
Xbias VDDA 0 IOTA IPRE cdc_bias
* preamp reference stand-in
XMpre IPRE IPRE 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* references through 1 kOhm with the front end's decoupling
Vcm VCMS 0 0.9
Rcm VCMS VCM 1k
Vrp VRPS 0 1.15
Rrp VRPS VREFP 1k
Vrn VRNS 0 0.65
Rrn VRNS VREFN 1k
XCCM VCM 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10 mult=10
XCRP VREFP 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 mult=3
XCRN VREFN 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 mult=3

* phase controls with 0.5 ns edges
Vselp SELP 0 pwl(0 0 {t1s} 0 {t1s + edge} {vdd} {t1e} {vdd} {t1e + edge} 0)
Vseln SELN 0 pwl(0 0 {t2s} 0 {t2s + edge} {vdd})
Vs2 S2ON 0 pwl(0 {vdd} {ts2} {vdd} {ts2 + edge} 0)
Vs3 S3ON 0 pwl(0 {vdd} 1u {vdd} {1u + edge} 0)
Vs4 S4SVG 0 pwl(0 0 {ts4} 0 {ts4 + edge} {vdd})

Xcore VDDA 0 VCM VREFP VREFN SVG SCP SOUT IOTA SELP SELN S2ON S3ON S4SVG cdc_intcore

* sensor and pads
C1 SOUT SCP {4p*(1+kx) + 0.2p}
C2 SCP SVG {4p*(1-kx) + 0.2p}
Cg SCP 0 {cg + 1e-18}
Cpadout SOUT 0 1p
Cpadsvg SVG 0 1p

* comparator input filter as load
XRIP SOUT INPF 0 sky130_fd_pr__res_high_po w=0.35 l=20
XCIP INPF 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends rampcase

Xkxm VDDA kxm_SOUT kxm_VCM rampcase kx=-0.5
Xkx0 VDDA kx0_SOUT kx0_VCM rampcase kx=0
Xkxp VDDA kxp_SOUT kxp_VCM rampcase kx=0.5

.control
tran 0.5n 18.5u 0 2n
foreach c kxm kx0 kxp
  let e_$c = v({$c}_sout) - v({$c}_vcm)
  meas tran level_$c find e_$c at=1.45u
  let x_$c = e_$c - level_$c
  meas tran cross_$c when x_$c=0 rise=1 td=11.3u
end
let t2s = 1.5u + 302*31.25n + 10*31.25n
let n2m = 2*(cross_kxm - t2s)/31.25n
let n20 = 2*(cross_kx0 - t2s)/31.25n
let n2p = 2*(cross_kxp - t2s)/31.25n
let bend = 2*n20 - n2m - n2p
echo "n2_m050 = $&n2m"
echo "n2_p000 = $&n20"
echo "n2_p050 = $&n2p"
echo "core_bend = $&bend"
.endc
.end
