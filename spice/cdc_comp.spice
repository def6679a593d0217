.subckt cdc_comp VDDA VSSA INP INN IBIAS CLK EN CMP PULSE

* kickback isolation, alike on both inputs
* the latch's kick reaches SOUT through the follower gates at every pulse; about 20 kohm and 0.5 pF
* (10 ns) keep it local: 0.12 mV p-p on SOUT at the end of the fine autozero, against 1.27 mV without
* them (one conversion at tt, Kx = 0, Cg = 1 pF, each way)
XRIP INP INPF VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XRIN INN INNF VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XCIP INPF VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCIN INNF VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16

XPRE VDDA VSSA INPF INNF PREP PREN IBIAS cdc_preamp
XLAT VDDA VSSA PREP PREN PULSE CMP CMPB cdc_latch
XDBL VDDA VSSA CLK EN PULSE cdc_clkdbl

.ends cdc_comp
