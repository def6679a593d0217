OTA and comparator offsets of one die, and the clocks that the coarse autozero needs for them

.include ../spice/cdc_comp.spice

* supplies
VDDA vdda 0 {vdd}
VDIG vdig 0 {vdd}

* the converter's own bias feeds both blocks
Xbias vdda 0 iota ipre cdc_bias

* VCM through the pin's 1 kOhm, decoupled as on chip
VCM vcms 0 0.9
RCM vcms vcm 1k
CCM vcm 0 18p

* OTA as a follower, as in reset
* Its input is moved off VCM only to search for the comparator's trip point.
VSHIFT shift vcms 0
RSHIFT shift otain 1k
Xota vdda 0 otain svg sout iota cdc_ota
RSW sout svg 2k
CPADSVG svg 0 1p
CPADOUT sout 0 1p

* 32 MHz clock through 50 Ohm into a kit buffer
VCLK clksrc 0 pulse(0 {vdd} 2n 0.5n 0.5n 15.125n 31.25n)
RCLK clksrc clkin 50
XCLKBUF clkin 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

VEN ensrc 0 {vdd}
REN ensrc en 1k

* comparator on SOUT against VCM, loaded by the logic's input buffer
XDUT vdda 0 sout vcm ipre clk en cmp pulse cdc_comp
XCMPLOAD cmp 0 0 vdig vdig cmpout sky130_fd_sc_hd__buf_1

.control
* Results and the search's state are kept in the const plot, which every later analysis can read.
setplot const
let half = 0.9

* OTA offset, SOUT against VCM in reset
op
let reading = 1e6*(v(sout) - v(vcm))
set last = $curplot
setplot const
let vos_ota_uv = {$last}.reading

* comparator trip point by bisection on a static input
* Each step holds SOUT still and reads the fourth decision, so the trip holds neither the preamp's lag
* nor hysteresis. The ends of the range must decide apart, or comp_offset_uv is never set.
let low = -30m
let high = 30m
alter vshift dc = $&low
tran 0.1n 64n
let reading = v(cmp)[length(v(cmp)) - 1]
set last = $curplot
setplot const
let decision_low = {$last}.reading
alter vshift dc = $&high
tran 0.1n 64n
let reading = v(cmp)[length(v(cmp)) - 1]
set last = $curplot
setplot const
let decision_high = {$last}.reading
if decision_low < half
  if decision_high > half
    let steps = 0
    while steps < 12
      let middle = (low + high)/2
      alter vshift dc = $&middle
      tran 0.1n 64n
      let reading = v(cmp)[length(v(cmp)) - 1]
      set last = $curplot
      setplot const
      let decision = {$last}.reading
      if decision > half
        let high = middle
      else
        let low = middle
      end
      let steps = steps + 1
    end
    let middle = (low + high)/2
    alter vshift dc = $&middle
    op
    let reading = 1e6*(v(sout) - v(vcm))
    set last = $curplot
    setplot const
    let comp_offset_uv = {$last}.reading
  end
end

* The coarse phase ramps SOUT from the OTA's reset level to the comparator's trip point. Its slowest
* ramp has 250 mV less the OTA offset across R at its largest (2.8526 MOhm, res high at 85 C) with
* the pin's 1 kOhm and S1's 1 kOhm, into C1 at Kx = +0.5 with its stray (6.2 pF), for 31.25 ns.
let combined_uv = vos_ota_uv - comp_offset_uv
let ramp_uv_per_clock = 1e6*(0.25 - 1e-6*abs(vos_ota_uv))/(2.8526e6 + 2e3)*31.25e-9/6.2e-12
let coarse_clocks = abs(combined_uv)/ramp_uv_per_clock
print vos_ota_uv comp_offset_uv combined_uv ramp_uv_per_clock coarse_clocks
.endc
.end
