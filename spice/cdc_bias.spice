.subckt cdc_bias VDDA VSSA IOTA IPRE

* beta multiplier, XM2 four times XM1, gm of XM1 near 1/R1
* lvt both ways keeps vgs plus vsg under 1.62 V cold
XM1 NG NG VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 PG NG NS VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 14 kOhm for 5 uA
XR1 NS VSSA VSSA sky130_fd_pr__res_high_po w=1 l=44
* long pmos for supply rejection
XM3 NG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 5 uA outputs into the OTA and preamp diodes
XM5 IOTA PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6 IPRE PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* KICK is held high by a weak pull-up until NG carries current, and while it is high
* XMS3 bridges PG to NG, so the zero-current state cannot hold.
* long regular pmos, under a microampere at ff_hot
XMS1 KICK VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sinks the pull-up several times over at the operating point
XMS2 KICK NG VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* regular vth, off with KICK near ground
XMS3 PG KICK NG VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cdc_bias
