.subckt cdc_preamp VDDA VSSA INP INN OUTP OUTN IBIAS

* reference diode, 1 uA a unit
* mult scales the mismatch draw to the m units together
* narrow and long for low gm, which cuts the noise of every sink
XMB IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower sinks, 6 uA each
XMSP SHP IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN SHN IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level-shifting followers
* wide for weak inversion and low noise
XMFP VDDA INP SHP VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFN VDDA INN SHN VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tail reference leg, 2 uA
* long l so that the tail copies the leg across its larger vds
XMRN PBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 14 uA
XMT TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=7 mult=7 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, well tied to the common source
* wide for weak inversion
XMPP OUTN SHP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPN OUTP SHN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* most of the pair current is sunk beside the loads
* this keeps the output common mode low enough for the pair at ff_hot while the loads stay large for gain
XMLP OUTP IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN OUTN IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads, about 270 kOhm
XRP OUTP VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=270
XRN OUTN VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=270

* bandwidth limit, about 2.2 MHz with the loads; it cuts the noise of the preamp and of the ota at ff_hot
XCB OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends cdc_preamp
