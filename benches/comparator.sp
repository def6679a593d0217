comparator trip point, latency and current on a slow ramp

.include ../spice/cdc_comp.spice

* supplies, the comparator alone on vdda
VDDA vdda 0 {vdd}
VDIG vdig 0 {vdd}

* the converter's own bias, so that the comparator runs on the current it gets at each corner
VBIAS vbias 0 {vdd}
Xbias vbias 0 iota ibias cdc_bias
* the OTA's reference diode as the load of the bias's other output
XMota iota iota 0 0 sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* 32 MHz clock through 50 Ohm into a kit buffer
VCLK clksrc 0 pulse(0 {vdd} 2n 0.5n 0.5n 15.125n 31.25n)
RCLK clksrc clkin 50
XCLKBUF clkin 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

VEN ensrc 0 {vdd}
REN ensrc en 1k

* threshold and a ramp of 50 mV/us up through it and back, each through 1 kOhm
VCM vcm 0 0.9
RINN vcm inn 1k
VINDC inbase 0 0.9
VRAMP inpsrc inbase dc 0 pwl(0 -15m 50n -15m 650n 15m 700n 15m 1300n -15m)
RINP inpsrc inp 1k

XDUT vdda 0 inp inn ibias clk en cmp pulse cdc_comp

* next stage
XCMPLOAD cmp 0 0 vdig vdig cmpout sky130_fd_sc_hd__buf_1

.control
* preamp gain from a +-1 mV step
dc VINDC 0.899 0.901 1m
let preout = v(xdut.prep) - v(xdut.pren)
let preamp_gain = (preout[2] - preout[0]) / 2m
print preamp_gain

tran 20p 1350n
let half = v(vdda)[0] / 2
let diff = v(inp) - v(inn)

* first evaluation that returns 1, and the clock edge that started it
meas tran t_cmp_rise when v(cmp)=half rise=1 td=40n
let window = t_cmp_rise - 14n
meas tran t_eval_rise when v(pulse)=half rise=1 td=window
let window = t_eval_rise - 10n
meas tran t_edge_rise when v(clk)=half cross=1 td=window
meas tran trip_rise find diff at=t_eval_rise
let trip_mv = trip_rise * 1000
let delay_ns = (t_cmp_rise - t_edge_rise) * 1e9
print trip_mv delay_ns

* The ramp is slow next to a clock but not next to the preamp: at 50 mV/us its 2.2 MHz pole (72 ns)
* and the 10 ns input filter alone hold about 4 mV between each trip point and zero, so trip_mv and
* hysteresis_mv are mostly the ramp's delay, not a static offset. The converter meets that delay on a
* rising SOUT in both the fine autozero and T2.
* first evaluation that returns 0 on the way down
meas tran t_cmp_fall when v(cmp)=half fall=1 td=660n
let window = t_cmp_fall - 14n
meas tran t_eval_fall when v(pulse)=half rise=1 td=window
meas tran trip_fall find diff at=t_eval_fall
let trip_fall_mv = trip_fall * 1000
let hysteresis_mv = trip_mv - trip_fall_mv
print trip_fall_mv hysteresis_mv

* pulse timing after a rising and a falling clock edge
meas tran t_clk_up when v(clk)=half rise=1 td=100n
meas tran t_pulse_up when v(pulse)=half rise=1 td=t_clk_up
meas tran t_pulse_up_end when v(pulse)=half fall=1 td=t_pulse_up
meas tran t_clk_down when v(clk)=half fall=1 td=100n
meas tran t_pulse_down when v(pulse)=half rise=1 td=t_clk_down
meas tran t_pulse_down_end when v(pulse)=half fall=1 td=t_pulse_down
let pulse_start_rise_ns = (t_pulse_up - t_clk_up) * 1e9
let pulse_width_rise_ns = (t_pulse_up_end - t_pulse_up) * 1e9
let pulse_start_fall_ns = (t_pulse_down - t_clk_down) * 1e9
let pulse_width_fall_ns = (t_pulse_down_end - t_pulse_down) * 1e9
print pulse_start_rise_ns pulse_width_rise_ns pulse_start_fall_ns pulse_width_fall_ns

* supply current over 16 clock cycles
meas tran iavg avg i(VDDA) from=100n to=600n
let icomp_ua = -iavg * 1e6
print icomp_ua
.endc
.end
