.subckt cdc_steersw R SCP SVG TOSVG VDDA VSSA

* control inverter
XMIN tscp TOSVG VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIP tscp TOSVG VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* lvt gates in series with 2.5 Mohm, alike so that t1 and t2 see the same path
XSCN R tscp SCP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSCP R TOSVG SCP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSVN R TOSVG SVG VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVP R tscp SVG VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Dummy with both ends on SVG. Its channel forms as TOSVG rises and draws a charge from SVG that
* grows with the supply, against the charge that S2's opening leaves there, which changes the other way
* with it. Twice this area overshot about as far as no dummy fell short (design notes).
XDUM SVG TOSVG SVG VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.42 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
