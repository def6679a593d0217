.subckt cdc_tsw A B VCM EN VDDA VSSA

* control inverter
XMIN enb EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIP enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* series gates, near minimum size because the switch only senses and its injection lands on the feedback caps
* Both pmos wells go to VDDA. Tied to SVG and SCP, each well took the gate's swing and dumped a
* charge that grew 5 fC per volt of supply into the plate nodes as S2 opened, about 2.4 LSB from
* 1.62 V to 1.98 V after trim.
* The pmos are no wider than the nmos, because their channel charge on opening grows with
* temperature and moved the change from T1 to T2 by most of an LSB at w=3 (design notes).
XS1N A EN mid VSSA sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS1P A enb mid VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS2N mid EN B VSSA sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS2P mid enb B VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* middle node to vcm while open, so the inner gate sees no voltage
XH1N mid enb VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XH1P mid EN VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends
