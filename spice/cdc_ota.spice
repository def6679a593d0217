.subckt cdc_ota VDDA VSSA INP INN OUT IBIAS

* sinks in units of w=40 l=8 at IBIAS, long for output resistance
XMB IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* tail, 30 uA: the pair's gm sets the loop's lag on the T2 ramp, which bends the transfer
XMT TAIL BG VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=8 m=6 mult=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
* second stage, 55 uA, four times each side of the pair, for a second pole well above the crossover
XM7 OUT BG VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=8 m=11 mult=11 ad=11.6 as=11.6 pd=80.58 ps=80.58
* cascode bias, 2.5 uA, half a unit
XM8 PC BG VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* reference noise filter, the sink gates are its capacitor
XRF IBIAS BG VSSA sky130_fd_pr__res_high_po w=1 l=75

* input pair, weak inversion for gm; l=3 rather than 6 keeps its gate capacitance off SVG, where it
* slowed the T2 ramp most at Kx = -0.5 and bent the transfer
XM1 S1 INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=30 l=3 m=2 mult=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM2 S2 INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=30 l=3 m=2 mult=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* cascodes, short and wide for a low vgs
XMC1 D1 VC S1 VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=1 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2 D2 VC S2 VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=1 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode bias
* XM11 stands on the tail, so the pair keeps its vds at every corner and input level.
* Its current enters the tail and leaves the pair 27.5 uA.
XM9 PC PC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 VC PC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* narrow and long, vgs about 0.25 V above the cascodes
XM11 VC VC TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror load, low overdrive for headroom cold
* Its threshold mismatch reaches the input through gm3/gm1, which rises about 7% from 27 C, 1.8 V to
* -40 C, 1.62 V, so the offset drift falls as 1/l at a given overdrive. l=12 holds every seed to the
* 60 uV share, where l=6 drifted up to 79 uV. The gate put the mirror pole near 1.8 MHz on D1 (tt, 20 uA tail).
XM3 D1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=12 m=2 mult=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
XM4 D2 D1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=12 m=2 mult=2 ad=10.44 as=10.44 pd=72.58 ps=72.58

* second stage at four times the mirror's W/L for four times its current, so that D2 sits at D1
* It is shorter than the mirror to keep its gate capacitance off the second pole; the systematic
* offset stays under 40 uV (ota_headroom bench, every corner).
XM6 OUT D2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=2 m=2 mult=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* miller capacitor, 3.6 pF: the loop's lag on the T2 ramp is 1/(F gm1/Cc)
XCC1 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC2 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* nulling resistor, about 10 kOhm, above 1/gm of XM6 so that the zero lies in the left half plane near the crossover
* A longer one flattens the gain above the zero and pushes the crossover out: l=36 left 58 degrees at ff_hot
* with the first mirror.
XRZ D2 CZ VSSA sky130_fd_pr__res_high_po w=1 l=30

.ends cdc_ota
