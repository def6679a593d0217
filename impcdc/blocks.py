"""Block simulations that give the converter model its parameters at one supply and temperature."""

import math
import os
import subprocess
import sys
from dataclasses import dataclass

import numpy

from . import ngspice

VCM = 0.9
VREFP = 1.15
VREFN = 0.65

BIAS = """vdd vdda 0 {vdd}
vdig vdig 0 {vdd}
xbias vdda 0 iota ipre cdc_bias
"""

# references through the pins' 1 kOhm, as on the converter's bench, with the decoupling of cdc_afe
REFERENCES = """vcms vcms 0 0.9
rcm vcms vcm 1k
ccm vcm 0 2p
vrps vrps 0 1.15
rrp vrps vrefp 1k
crp vrefp 0 2p
vrns vrns 0 0.65
rrn vrns vrefn 1k
crn vrefn 0 2p
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10 mult=10
xcrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 mult=3
xcrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 mult=3
"""

# The core as a follower, as in reset, takes each reference in turn. The supply's current into the
# reference pins is then the static current of T1 and of T2, with the OTA's offset, S1, R, S4 and the
# pins' source impedance all in it.
CORE = BIAS + REFERENCES + """xmpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.param selp_on=0 seln_on=0 s4_on=0
vselp selp 0 {selp_on*vdd}
vseln seln 0 {seln_on*vdd}
vs2 s2on 0 {vdd}
vs3 s3on 0 {vdd}
vs4 s4svg 0 {s4_on*vdd}
xcore vdda 0 vcm vrefp vrefn svg scp sout iota selp seln s2on s3on s4svg cdc_intcore
cpadsvg svg 0 1p
cpadout sout 0 1p

.control
op
alterparam selp_on=1
reset
op
alterparam selp_on=0
alterparam seln_on=1
alterparam s4_on=1
reset
op
* each operating point stays in its own plot
let vos = op1.svg - op1.vcm
let i1 = -op2.vrps#branch
let i2 = op3.vrns#branch
print vos i1 i2
.endc
"""

# Loop gain of the integrator in T2 (S2 open, R steered to SVG) at two feedback capacitances, by
# voltage injection between SOUT and the C1 electrode, where SOUT's impedance is far below C1's.
# The choke and the resistor on SCP only set the operating point.
LOOP_CASE = """.subckt loopcase vdda sout c1t kx=0
xbias vdda 0 iota ipre cdc_bias
xmpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
""" + REFERENCES + """vselp selp 0 0
vseln seln 0 0
vs2 s2on 0 0
vs3 s3on 0 0
vs4 s4svg 0 {vdd}
xcore vdda 0 vcm vrefp vrefn svg scp sout iota selp seln s2on s3on s4svg cdc_intcore
c1 c1t scp {4p*(1+kx) + 0.2p}
c2 scp svg {4p*(1-kx) + 0.2p}
cpadout sout 0 1p
cpadsvg svg 0 1p
vprobe c1t sout dc 0 ac 1
ldc sout svg 1e15
rscp scp vcm 1e13
.ends loopcase
"""

# The common plate's own capacitance in T2, from the current that an AC drive on SCP draws with SVG
# and SOUT held, so that the loop gains above give the summing node's capacitance apart from it.
PLATE_CASE = """.subckt platecase vdda scp
xbias vdda 0 iota ipre cdc_bias
xmpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
""" + REFERENCES + """vselp selp 0 0
vseln seln 0 0
vs2 s2on 0 0
vs3 s3on 0 0
vs4 s4svg 0 {vdd}
xcore vdda 0 vcm vrefp vrefn svg scp sout iota selp seln s2on s3on s4svg cdc_intcore
vsvg svg 0 0.9
vsout sout 0 0.9
.ends platecase
"""

# The OTA's DC gain inside the core with its output at 0.8 V, the middle of the ramps, as in the
# headroom bench: a DC loop from SOUT to SVG through a choke and the AC drive through 1 F. S2 and S3
# are open and S1 holds R at VCM.
GAIN_CASE = """.subckt gaincase vdda sout svg
xbias vdda 0 iota ipre cdc_bias
xmpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
""" + REFERENCES + """vselp selp 0 0
vseln seln 0 0
vs2 s2on 0 0
vs3 s3on 0 0
vs4 s4svg 0 0
xcore vdda 0 vcm vrefp vrefn svg scp sout iota selp seln s2on s3on s4svg cdc_intcore
vshift shift sout 0.1
lbreak shift svg 1G
cbreak svg drive 1
vdrive drive 0 0 ac 1
cload sout 0 2p
.ends gaincase
"""

LOOP = "vdd vdda 0 {vdd}\n" + LOOP_CASE + PLATE_CASE + GAIN_CASE + """xmid vdda mid_sout mid_c1t loopcase kx=0
xend vdda end_sout end_c1t loopcase kx=0.5
xplate vdda plate_scp platecase
vplate plate_scp 0 dc 0.9 ac 1
xgain vdda gain_out gain_inn gaincase

.control
ac dec 10 1 1meg
let t_mid = mag(-v(mid_sout)/v(mid_c1t))
let t_end = mag(-v(end_sout)/v(end_c1t))
let gain = mag(v(gain_out)/v(gain_inn))
let plate = -imag(i(vplate))/(2*pi*frequency)
meas ac a0 find gain at=1
meas ac loop_mid_100k find t_mid at=100k
meas ac loop_end_100k find t_end at=100k
meas ac c_scp find plate at=100k
.endc
"""

# The core with SVG, SCP and SOUT held, its controls from the drivers of cdc_afe. In T1 (S2 closed,
# R into SCP) S1 takes VREFP for 0.3 us: the charge into SCP over the settled current, less the 0.3 us,
# is how much longer T1's charge lasts than T1. In T2 (S2 open, R into SVG) S1 takes VREFN: R's delay
# is the area between the settled current and its rise, divided by the settled current, from the
# middle of the select's edge. This deck and the transition deck run at 0.2 ns steps and a reltol of
# 1e-4, because the switches' charge came out up to twice too large at ngspice's defaults.
RESISTOR_CASE = """.subckt rcase vdda sel s2 s4 svg scp
xbias vdda 0 iota ipre cdc_bias
xmpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
""" + REFERENCES + """xdsel sel 0 0 vdda vdda selected sky130_fd_sc_hd__buf_2
xd2 s2 0 0 vdda vdda s2on sky130_fd_sc_hd__buf_2
xd4 s4 0 0 vdda vdda s4svg sky130_fd_sc_hd__buf_2
vs3 s3on 0 0
xcore vdda 0 vcm vrefp vrefn svg scp sout iota {selectors} s2on s3on s4svg cdc_intcore
vsout sout 0 0.9
.ends rcase
"""

RESISTOR = "vdd vdda 0 {vdd}\n" + RESISTOR_CASE.replace("{selectors}", "selected 0").replace("rcase", "pcase") \
    + RESISTOR_CASE.replace("{selectors}", "0 selected").replace("rcase", "ncase") + """vs2on s2hi 0 {vdd}
vs4scp s4lo 0 0
vs4svg s4hi 0 {vdd}
vs2off s2lo 0 0
vselp selp 0 pwl(0 0 100n 0 100.5n {vdd} 400n {vdd} 400.5n 0)
vseln seln 0 pwl(0 0 100n 0 100.5n {vdd})
vsvgp svgp 0 0.9
vscpp scpp 0 0.9
vsvgn svgn 0 0.9
vscpn scpn 0 0.9
xt1 vdda selp s2hi s4lo svgp scpp pcase
xt2 vdda seln s2lo s4hi svgn scpn ncase
.options reltol=1e-4

.control
tran 0.1n 0.8u 0 0.2n
meas tran t1_settled find i(vscpp) at=390n
meas tran t1_charge integ i(vscpp) from=100n to=0.8u
let t1_extra = t1_charge/t1_settled - 300n
meas tran t2_settled find i(vsvgn) at=0.8u
meas tran t2_charge integ i(vsvgn) from=100.25n to=0.8u
let r_delay = (0.8u - 100.25n) - t2_charge/t2_settled
print t1_extra r_delay
.endc
"""

# The core with SVG, SCP and SOUT held and S1 at VCM. With S2 closed and SOUT 0.2 V below the
# virtual ground, as in T1, the current into SVG and SCP is T1's leakage. Once S2 has opened and S4
# has steered R to SVG, SCP moves 0.1 V below the virtual ground, as in T2, for T2's leakage. A held
# node's current is counted into its source's positive node, which is the current that the core puts
# into it. The step on SCP takes some hundreds of ns to settle through the T-switch's middle node, so
# T2's leakage is averaged from 1 us on.
SWITCHES = BIAS + REFERENCES + """xmpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsvg svg 0 0.9
vscp scp 0 pwl(0 0.9 200n 0.9 201n 0.8)
vsout sout 0 0.7
vselp selp 0 0
vseln seln 0 0
vs2 s2on 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
vs4 s4svg 0 pwl(0 0 131.25n 0 131.75n {vdd})
vs3 s3on 0 0
xcore vdda 0 vcm vrefp vrefn svg scp sout iota selp seln s2on s3on s4svg cdc_intcore

.control
tran 0.1n 1.2u 0 0.5n
meas tran t1_svg find i(vsvg) at=90n
meas tran t1_scp find i(vscp) at=90n
let leak_t1 = t1_svg + t1_scp
meas tran leak_svg avg i(vsvg) from=1u to=1.15u
meas tran leak_scp avg i(vscp) from=1u to=1.15u
print leak_svg leak_scp leak_t1
.endc
"""

# The core with the sensor as in SETTLE at Kx = 0, then S2 opening and S4 steering R to SVG as the
# logic does, one clock apart through the drivers of cdc_afe, and no T2. Once the summing node and R
# have settled, the OTA holds SVG, so the common plate's step gives the charge left on SVG (with R's
# summing end), and SOUT's step then gives the charge left on SCP.
TRANSITION = BIAS + """xmpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
""" + REFERENCES + """vselp selp 0 0
vseln seln 0 0
vs2 s2 0 pwl(0 {vdd} 300n {vdd} 300.5n 0)
vs3 s3 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
vs4 s4 0 pwl(0 0 331.25n 0 331.75n {vdd})
xd2 s2 0 0 vdda vdda s2on sky130_fd_sc_hd__buf_2
xd3 s3 0 0 vdda vdda s3on sky130_fd_sc_hd__buf_2
xd4 s4 0 0 vdda vdda s4svg sky130_fd_sc_hd__buf_2
xcore vdda 0 vcm vrefp vrefn svg scp sout iota selp seln s2on s3on s4svg cdc_intcore
c1 sout scp 4.2p
c2 scp svg 4.2p
cpadout sout 0 1p
cpadsvg svg 0 1p
.options reltol=1e-4

.control
tran 0.1n 1.1u 0 0.2n
let e_sout = v(sout) - v(vcm)
let e_scp = v(scp) - v(vcm)
meas tran sout_before find e_sout at=290n
meas tran sout_after find e_sout at=1.1u
meas tran scp_before find e_scp at=290n
meas tran scp_after find e_scp at=1.1u
let step_sout = sout_after - sout_before
let step_scp = scp_after - scp_before
print step_sout step_scp
.endc
"""


# The comparator at its threshold: the preamp's offset and its lag (with the input filter) from the
# operating point and the low-frequency phase, then the 64 MHz pulse's timing from a short run at
# 0.1 ns steps (20 ps steps moved the timings by 17 ps at most and took three times as long).
# Only the preamp's lag counts, since the logic takes evaluation k whenever the latch has decided it.
COMPARATOR = BIAS + """xmota iota iota 0 0 sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
vclk clksrc 0 pulse(0 {vdd} 2n 0.5n 0.5n 15.125n 31.25n)
rclk clksrc clkin 50
xclkbuf clkin 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
ven ensrc 0 {vdd}
ren ensrc en 1k
vcm vcm 0 0.9
rinn vcm inn 1k
vin inpsrc vcm dc 0 ac 1
rinp inpsrc inp 1k
xdut vdda 0 inp inn ipre clk en cmp pulse cdc_comp
xcmpload cmp 0 0 vdig vdig cmpout sky130_fd_sc_hd__buf_1

.control
op
let preamp_out = v(xdut.prep) - v(xdut.pren)
ac dec 1 10k 100k
let response = v(xdut.prep) - v(xdut.pren)
let low_gain = real(response[0])
let comparator_offset = -op1.preamp_out/low_gain
let comparator_lag = -cph(response[1])/(2*pi*100k)
print comparator_offset comparator_lag low_gain
* 5 mV apart, so that the latch never meets a balanced input
alter vin dc=5m
tran 0.1n 100n 0 0.1n
let half = v(vdda)[0]/2
meas tran t_edge when v(clk)=half rise=1 td=40n
meas tran t_pulse when v(pulse)=half rise=1 td=t_edge
meas tran t_pulse_end when v(pulse)=half fall=1 td=t_pulse
let eval_after_edge = t_pulse - t_edge
let pulse_width = t_pulse_end - t_pulse
print eval_after_edge pulse_width
.endc
"""

DECKS = {"core": CORE, "loop": LOOP, "resistor": RESISTOR, "switches": SWITCHES, "transition": TRANSITION, "comparator": COMPARATOR}
PARENTS = ("spice/cdc_intcore.spice", "spice/cdc_comp.spice", "spice/cdc_afe.spice")

CLOCK_PERIOD = 31.25e-9
# logic pins change this long after a rising clock edge, as the co-simulated logic's bridges do
PIN_DELAY = 0.3e-9
FIRST_EDGE = 50.25e-9
AUTOZERO_C1 = 4.2e-12
AUTOZERO_BELOW = 1.0e-3
# a time-out only: the deck stops at the first evaluation that reads high after FINE rises. At 85 C
# and 1.98 V (ff) the staircase needed more than 0.5 us to reach the extracted comparator's trip.
AUTOZERO_RUN = 2.0e-6

# The front end as in the fine autozero, with the logic's pins driven from the bench. After the
# reset, S1 takes a reference just long enough to leave SOUT 1 mV below the comparator's threshold,
# R settles for four clocks, and FINE rises: each 64 MHz pulse then evaluates the comparator and
# puts VREFN on R for its width. DBLEN rises with the end of the reset, as in the logic's WAKE,
# because the first evaluations after it can read high at any input. FINE stays high, and the
# waveform gives the staircase's step and how long after SOUT crosses the threshold the first
# evaluation reads high; the run stops once CMP has risen to 90% of VDDD after FINE. The latch
# resolves within its pulse only at 0.1 ns steps.
AUTOZERO = """vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
""" + REFERENCES + """vclk clks 0 pulse(0 {{vdd}} 50n 0.5n 0.5n 15.125n 31.25n)
rclk clks clk 50
cpclk clk 0 1p
vrefp refp 0 {refp}
vrefn refn 0 {refn}
vfine fine 0 pwl(0 0 {fine:.6g} 0 {fine_edge:.6g} {{vdd}})
vdblen dblen 0 pwl(0 0 {start:.6g} 0 {start_edge:.6g} {{vdd}})
vs2 s2on 0 {{vdd}}
vs3 s3on 0 pwl(0 {{vdd}} {start:.6g} {{vdd}} {start_edge:.6g} 0)
vs4 s4svg 0 0
c1 scp sout {c1:.6g}
c2 svg scp {c1:.6g}
cpsvg svg 0 1p
cpsout sout 0 1p
xafe vdda 0 vddd 0 vcm vrefp vrefn svg scp sout clk refp refn fine s2on s3on s4svg dblen cmp cdc_afe
xcmpload cmp 0 0 vddd vddd cmpin sky130_fd_sc_hd__buf_1
* CMP as a share of VDDD from FINE's edge on, for the stop
bdecided decided 0 v = time > {fine_edge:.6g} ? v(cmp) / v(vddd) : 0
.ic v(s2on)={{vdd}} v(s3on)={{vdd}}

.control
set wr_singlescale
set wr_vecnames
stop when v(decided) > 0.9
tran 0.1n {stop:.6g} 0 0.1n
wrdata autozero.dat v(sout) v(vcm) v(cmp) v(xafe.pulse)
.endc
"""


def _pwl_pulse(start, width):
    return f"pwl(0 0 {start:.6g} 0 {start + 0.5e-9:.6g} {{vdd}} {start + width:.6g} {{vdd}} {start + width + 0.5e-9:.6g} 0)"


def autozero_deck(vos, threshold, i1, i2):
    """The deck text for one condition, from the OTA's offset, the comparator's threshold and the currents."""
    start = FIRST_EDGE + 3 * CLOCK_PERIOD + PIN_DELAY
    target = threshold - AUTOZERO_BELOW
    change = target - vos
    # a pulse shorter than S1's make delay would give no charge, so a small change goes further down
    if abs(change) < 0.25e-3:
        change -= 0.5e-3
    width = abs(change) * AUTOZERO_C1 / (i1 if change < 0 else i2)
    pulse = _pwl_pulse(start + CLOCK_PERIOD, width)
    settled = start + CLOCK_PERIOD + width + 4 * CLOCK_PERIOD
    fine = FIRST_EDGE + math.ceil((settled - FIRST_EDGE) / CLOCK_PERIOD) * CLOCK_PERIOD + PIN_DELAY
    return AUTOZERO.format(refp=pulse if change < 0 else "0", refn=pulse if change > 0 else "0", fine=fine, fine_edge=fine + 0.5e-9,
                           start=start, start_edge=start + 0.5e-9, c1=AUTOZERO_C1, stop=fine + AUTOZERO_RUN), fine


def autozero_reading(path, fine, threshold, i2):
    """Comparator latency on the fine staircase and the charge time of one pulse, from the deck's waveform.

    The first evaluation that reads high follows the staircase's crossing of the threshold by between
    the latency and the latency plus a half clock, so half a half clock is taken off.
    """
    try:
        table = numpy.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise ngspice.SimulationError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 5 or len(table) < 100:
        raise ngspice.SimulationError(f"{path}: the waveform file is short or garbled")
    time, level, cmp, pulse = table[:, 0], table[:, 1] - table[:, 2], table[:, 3], table[:, 4]
    half = cmp.max() / 2
    rising = numpy.nonzero((pulse[:-1] <= half) & (pulse[1:] > half))[0]
    pulses = [time[index] for index in rising if time[index] > fine]
    decisions = [numpy.interp(when + 5e-9, time, cmp) > half for when in pulses]
    if True not in decisions:
        raise ngspice.SimulationError(f"{path}: the comparator never read high in the fine autozero")
    first = pulses[decisions.index(True)]
    window = (time > fine + 150e-9) & (time < first)
    if decisions.index(True) < 10 or window.sum() < 10:
        raise ngspice.SimulationError(f"{path}: the comparator read high after {decisions.index(True)} pulses, too few for the staircase")
    slope, intercept = numpy.polyfit(time[window], level[window], 1)
    if slope <= 0:
        raise ngspice.SimulationError(f"{path}: the fine autozero's staircase does not rise")
    crossing = (threshold - intercept) / slope
    step = slope * CLOCK_PERIOD / 2
    return first - crossing - CLOCK_PERIOD / 4, step * AUTOZERO_C1 / i2



@dataclass(frozen=True)
class Blocks:
    temp: float
    vdd: float
    vos: float            # OTA input offset, SVG - VCM in reset (V)
    i1: float             # static T1 current from VREFP (A)
    i2: float             # static T2 current into VREFN (A)
    a0: float             # OTA DC gain
    unity: float          # OTA unity-gain angular frequency (rad/s)
    c_svg: float          # summing-node capacitance to ground in T2, the OTA's input included (F)
    c_scp: float          # common plate's own capacitance to ground in T2 (F)
    r_delay: float        # delay of R's current behind the select at the start of T2 (s)
    t1_extra: float       # how much longer T1's charge lasts than T1 (s)
    leak_t1: float        # leakage into the summing node in T1 (A)
    leak_svg: float       # leakage into SVG in T2 (A)
    leak_scp: float       # leakage into SCP in T2 (A)
    inject_svg: float     # charge left on SVG and R's summing end as S2 opens and S4 steers (C)
    inject_scp: float     # charge left on SCP as S2 opens and S4 steers (C)
    comparator_offset: float   # preamp's offset at the threshold, SOUT - VCM (V)
    comparator_lag: float      # preamp and input filter lag (s)
    eval_after_edge: float     # latch evaluation after each clock edge (s)
    fine_shift: float          # the comparator's threshold on the fine staircase less its static one, beyond its lag (V)
    fine_on_time: float        # charge of one fine autozero pulse over the T2 current (s)


def feedback_pair(kx, cp=0.2e-12, c0=4e-12):
    c1 = c0 * (1 + kx) + cp
    c2 = c0 * (1 - kx) + cp
    return c1, c2


def inverse_feedback(c1, c2, c_plate, c_svg):
    """1/F of the T2 loop: SOUT through C1 to SCP, loaded by c_plate, then C2 to SVG, loaded by c_svg."""
    return (1 + c_plate / c1) * (1 + c_svg / c2) + c_svg / c1


def _needed(found, names, deck):
    missing = [name for name in names if name not in found]
    if missing:
        raise ngspice.SimulationError(f"the {deck} block run printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise ngspice.SimulationError(f"the {deck} block run printed no number for {', '.join(bad)}")
    return [found[name] for name in names]


def summing_node(loop_mid, loop_end, c_scp, omega):
    """wu and SVG's capacitance from the T2 loop gains |T| = F wu/w at Kx = 0 and +0.5 (Cg = 0)."""
    mid, end = feedback_pair(0.0), feedback_pair(0.5)

    def ratio(c_svg):
        return inverse_feedback(*end, c_scp, c_svg) / inverse_feedback(*mid, c_scp, c_svg)

    # the ratio of the gains rises with SVG's capacitance from its value with none
    wanted = loop_mid / loop_end
    low, high = 0.0, 100e-12
    if not ratio(low) <= wanted < ratio(high):
        raise ngspice.SimulationError(f"the loop gains {loop_mid:.4g} and {loop_end:.4g} at 100 kHz give no unity-gain frequency")
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if ratio(middle) < wanted else (low, middle)
    c_svg = (low + high) / 2
    return loop_mid * omega * inverse_feedback(*mid, c_scp, c_svg), c_svg


def parameters(logs, temp, vdd, autozero):
    """Blocks from the logs of the six decks and the autozero deck's reading at one condition."""
    vos, i1, i2 = _needed(ngspice.values(logs["core"]), ["vos", "i1", "i2"], "core")
    a0, loop_mid, loop_end, c_scp = _needed(ngspice.values(logs["loop"]), ["a0", "loop_mid_100k", "loop_end_100k", "c_scp"], "loop")
    t1_extra, r_delay = _needed(ngspice.values(logs["resistor"]), ["t1_extra", "r_delay"], "resistor")
    leak_svg, leak_scp, leak_t1 = _needed(ngspice.values(logs["switches"]), ["leak_svg", "leak_scp", "leak_t1"], "switches")
    step_sout, step_scp = _needed(ngspice.values(logs["transition"]), ["step_sout", "step_scp"], "transition")
    offset, lag, eval_after_edge = _needed(ngspice.values(logs["comparator"]), ["comparator_offset", "comparator_lag", "eval_after_edge"], "comparator")
    # the staircase's latency beyond the preamp's lag is a shift of the threshold at the staircase's slope
    fine_latency, fine_on_time = autozero
    fine_shift = (fine_latency - lag) * fine_on_time * i2 / AUTOZERO_C1 / (CLOCK_PERIOD / 2)
    unity, c_svg = summing_node(loop_mid, loop_end, c_scp, 2 * math.pi * 100e3)

    # the charge balance of SVG, held by the OTA, and of SCP between C1 and C2 of 4.2 pF at Kx = 0
    c1, c2 = feedback_pair(0.0)
    inject_svg = -c2 * step_scp
    inject_scp = (c1 + c2 + c_scp) * step_scp - c1 * step_sout
    return Blocks(temp, vdd, vos, i1, i2, a0, unity, c_svg, c_scp, r_delay, t1_extra, leak_t1, leak_svg, leak_scp,
                  inject_svg, inject_scp, offset, lag, eval_after_edge, fine_shift, fine_on_time)


def jobs(temp, vdd, prefix):
    return [(f"{prefix}_{name}", ngspice.deck(f"impcdc model block {name}", body, PARENTS, temp, vdd)) for name, body in DECKS.items()]


DYNAMIC = ("resistor", "transition")


def simulate(conditions, prefix="blocks", autozero=True, shared_dynamics=False, workers=None):
    """Blocks at each (temp, vdd): the decks of every condition, then the autozero deck of each,
    which starts from the OTA's offset and the comparator's threshold that the first decks give.

    With shared_dynamics, the resistor and transition decks run at the first condition alone and
    serve every condition. Without the autozero deck, the comparator's threshold on the fine
    staircase is its static one and a fine pulse charges for the doubler's pulse width. workers
    runs that many decks side by side, IMPCDC_JOBS's number if that is more.
    """
    workers = max(workers or 1, ngspice.side_by_side())
    work = []
    for index, (temp, vdd) in enumerate(conditions):
        skip = DYNAMIC if shared_dynamics and index else ()
        work += [job for job in jobs(temp, vdd, f"{prefix}{index}") if job[0].rsplit("_", 1)[1] not in skip]
    logs = ngspice.run_all(work, workers)
    mine = [{name.rsplit("_", 1)[1]: log for (name, _), log in zip(work, logs) if name.startswith(f"{prefix}{index}_")}
            for index in range(len(conditions))]
    if shared_dynamics:
        for logs_of in mine[1:]:
            logs_of.update({name: mine[0][name] for name in DYNAMIC})

    readings = []
    if autozero:
        starts, decks = [], []
        for index, (temp, vdd) in enumerate(conditions):
            vos, i1, i2 = _needed(ngspice.values(mine[index]["core"]), ["vos", "i1", "i2"], "core")
            (threshold,) = _needed(ngspice.values(mine[index]["comparator"]), ["comparator_offset"], "comparator")
            text, fine = autozero_deck(vos, threshold, i1, i2)
            starts.append((fine, threshold, i2))
            decks.append((f"{prefix}{index}_autozero", ngspice.deck("impcdc model block autozero", text, PARENTS, temp, vdd)))
        ngspice.run_all(decks, workers)
        for (name, _), start in zip(decks, starts):
            readings.append(autozero_reading(ngspice.work_folder() / name / "autozero.dat", *start))
    else:
        for index in range(len(conditions)):
            lag, pulse_width = _needed(ngspice.values(mine[index]["comparator"]), ["comparator_lag", "pulse_width"], "comparator")
            readings.append((lag, pulse_width))

    found = []
    for index, (temp, vdd) in enumerate(conditions):
        temp = float(os.environ["SIGNOFF_TEMP"]) if temp is None else temp
        vdd = float(os.environ["SIGNOFF_VDD"]) if vdd is None else vdd
        found.append(parameters(mine[index], temp, vdd, readings[index]))
    return found


def noise(temp, vdd, name="noise"):
    """The noise bench's estimate at one condition, in the form the model draws from."""
    # the model imports this module's reference levels
    from .model import Noise

    folder = ngspice.work_folder() / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(ngspice.header(temp, vdd))
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ngspice.ROOT / "benches" / "noise.py")], cwd=ngspice.ROOT, env=environment,
                          capture_output=True, text=True, timeout=1800)
    (folder / "noise.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ngspice.SimulationError(f"the noise bench failed at {temp} C, {vdd} V: {done.stderr.strip()[-500:]}")
    resistor, integrator, preamp, lsb_uv = _needed(ngspice.values(done.stdout), ["resistor_lsb", "integrator_lsb", "preamp_lsb", "lsb_uv"], "noise")
    return Noise(integrator_lsb=math.hypot(resistor, integrator), comparator_lsb=preamp, lsb_volts=lsb_uv * 1e-6)
