"""Block simulations that give the converter model its parameters at one supply and temperature."""

import math
import os
import subprocess
import sys
from dataclasses import dataclass

from . import ngspice

VCM = 0.9
VREFP = 1.15
VREFN = 0.65

BIAS = """vdd vdda 0 {vdd}
vdig vdig 0 {vdd}
xbias vdda 0 iota ipre cdc_bias
"""

# references through the pins' 1 kOhm, as on the converter's bench
REFERENCES = """vcms vcms 0 0.9
rcm vcms vcm 1k
ccm vcm 0 2p
vrps vrps 0 1.15
rrp vrps vrefp 1k
crp vrefp 0 2p
vrns vrns 0 0.65
rrn vrns vrefn 1k
crn vrefn 0 2p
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

# The OTA's own DC gain with its output at 0.8 V, the middle of the ramps, as in the headroom bench:
# a DC loop through a choke and the AC drive through 1 F.
GAIN_COPY = """.subckt gaincopy vdda out inn vout=0.8
xbias vdda 0 iota ipre cdc_bias
xmpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcm vcm 0 0.9
xota vdda 0 vcm inn out iota cdc_ota
vshift shift out {0.9 - vout}
lbreak shift inn 1G
cbreak inn drive 1
vdrive drive 0 0 ac 1
cload out 0 2p
.ends gaincopy
"""

LOOP = "vdd vdda 0 {vdd}\n" + LOOP_CASE + GAIN_COPY + """xmid vdda mid_sout mid_c1t loopcase kx=0
xend vdda end_sout end_c1t loopcase kx=0.5
xgain vdda gain_out gain_inn gaincopy

.control
ac dec 10 1 1meg
let t_mid = mag(-v(mid_sout)/v(mid_c1t))
let t_end = mag(-v(end_sout)/v(end_c1t))
let gain = mag(v(gain_out)/v(gain_inn))
meas ac a0 find gain at=1
meas ac loop_mid_100k find t_mid at=100k
meas ac loop_end_100k find t_end at=100k
.endc
"""

# R alone, stepped from VCM to VREFP at its far end with its summing end held at VCM: its delay is
# the area between the settled current and its rise, divided by the settled current.
RESISTOR = """vfar rfar 0 pwl(0 0.9 10n 0.9 10.5n 1.15)
vsum rsum 0 0.9
xr rfar rsum 0 cdc_rint

.control
tran 1n 2u 0 1n
meas tran r_settled find i(vsum) at=2u
meas tran r_charge integ i(vsum) from=10n to=2u
let r_ohm = 0.25/abs(r_settled)
let r_delay = (2u - 10n) - r_charge/r_settled
print r_ohm r_delay
.endc
"""

# With S2 closed and SOUT 0.2 V below the virtual ground, as in T1, the current into SVG and SCP is
# T1's leakage. Once S2 has opened and S4 has steered R to SVG, SCP moves 0.1 V below the virtual
# ground, as in T2, for T2's leakage. A held node's current is counted into its source's positive
# node, which is the current that the switches put into it. The step on SCP takes some hundreds of
# ns to settle through the T-switch's middle node, so T2's leakage is averaged from 1 us on.
SWITCHES = """vdd vdda 0 {vdd}
vsvg svg 0 0.9
vscp scp 0 pwl(0 0.9 200n 0.9 201n 0.8)
vsout sout 0 0.7
vmid mid 0 0.9
vfar rfar 0 0.9
vs2 s2on 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
vs4 s4svg 0 pwl(0 0 131.25n 0 131.75n {vdd})
vs3 s3on 0 0
xs2 svg scp mid s2on vdda 0 cdc_tsw
xs3 sout scp s3on vdda 0 cdc_rstsw
xs4 rsum scp svg s4svg vdda 0 cdc_steersw
xr rfar rsum 0 cdc_rint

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

# The core with the sensor as in SETTLE, then S2 opening and S4 steering R to SVG as the logic does,
# one clock apart, and no T2. The step of SOUT once the summing node and R have settled holds the
# charge that the two switches leave on SVG (with R's summing end) and on SCP, which two feedback
# capacitances tell apart.
TRANSITION_CASE = """.subckt stepcase vdda sout vcm kx=0
xbias vdda 0 iota ipre cdc_bias
xmpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
""" + REFERENCES + """vselp selp 0 0
vseln seln 0 0
vs2 s2on 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0)
vs3 s3on 0 pwl(0 {vdd} 0.3u {vdd} 0.3005u 0)
vs4 s4svg 0 pwl(0 0 1.03125u 0 1.03175u {vdd})
xcore vdda 0 vcm vrefp vrefn svg scp sout iota selp seln s2on s3on s4svg cdc_intcore
c1 sout scp {4p*(1+kx) + 0.2p}
c2 scp svg {4p*(1-kx) + 0.2p}
cpadout sout 0 1p
cpadsvg svg 0 1p
.ends stepcase
"""

TRANSITION = "vdd vdda 0 {vdd}\n" + TRANSITION_CASE + """xmid vdda mid_sout mid_vcm stepcase kx=0
xend vdda end_sout end_vcm stepcase kx=0.5

.control
tran 1n 1.8u 0 1n
let e_mid = v(mid_sout) - v(mid_vcm)
let e_end = v(end_sout) - v(end_vcm)
meas tran mid_before find e_mid at=0.99u
meas tran mid_after find e_mid at=1.8u
meas tran end_before find e_end at=0.99u
meas tran end_after find e_end at=1.8u
let step_mid = mid_after - mid_before
let step_end = end_after - end_before
print step_mid step_end
.endc
"""


# The comparator at its threshold: the preamp's offset and its lag (with the input filter) from the
# operating point and the low-frequency phase, then the 64 MHz pulse's timing from a short run.
# Only the preamp's lag counts, since the logic takes evaluation k whenever the latch has decided it.
COMPARATOR = BIAS + """xmota iota iota 0 0 sky130_fd_pr__nfet_01v8 w=10 l=8 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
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
tran 20p 100n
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
PARENTS = ("spice/cdc_intcore.spice", "spice/cdc_comp.spice")
CELLS = ["cdc_bias", "cdc_intcore", "cdc_ota", "cdc_rint", "cdc_tsw", "cdc_rstsw", "cdc_steersw", "cdc_comp",
         "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"]


@dataclass(frozen=True)
class Blocks:
    temp: float
    vdd: float
    vos: float            # OTA input offset, SVG - VCM in reset (V)
    i1: float             # static T1 current from VREFP (A)
    i2: float             # static T2 current into VREFN (A)
    a0: float             # OTA DC gain
    unity: float          # OTA unity-gain angular frequency (rad/s)
    c_sum: float          # summing-node capacitance to ground (F)
    r_delay: float        # R's current delay (s)
    leak_t1: float        # leakage into the summing node in T1 (A)
    leak_svg: float       # leakage into SVG in T2 (A)
    leak_scp: float       # leakage into SCP in T2 (A)
    inject_svg: float     # charge left on SVG and R's summing end as S2 opens and S4 steers (C)
    inject_scp: float     # charge left on SCP as S2 opens and S4 steers (C)
    comparator_offset: float   # preamp's offset at the threshold, SOUT - VCM (V)
    comparator_lag: float      # preamp and input filter lag (s)
    eval_after_edge: float     # latch evaluation after each clock edge (s)
    pulse_width: float         # 64 MHz pulse width, the fine autozero's on-time (s)


def feedback_pair(kx, cp=0.2e-12, c0=4e-12):
    c1 = c0 * (1 + kx) + cp
    c2 = c0 * (1 - kx) + cp
    return c1 * c2 / (c1 + c2)


def _series_and_c1(kx, cp=0.2e-12, c0=4e-12):
    return feedback_pair(kx, cp, c0), c0 * (1 + kx) + cp


def _needed(found, names, deck):
    missing = [name for name in names if name not in found]
    if missing:
        raise ngspice.SimulationError(f"the {deck} block run printed no {', '.join(missing)}")
    return [found[name] for name in names]


def parameters(logs, temp, vdd):
    """Blocks from the logs of the five decks at one condition."""
    vos, i1, i2 = _needed(ngspice.values(logs["core"]), ["vos", "i1", "i2"], "core")
    a0, loop_mid, loop_end = _needed(ngspice.values(logs["loop"]), ["a0", "loop_mid_100k", "loop_end_100k"], "loop")
    (r_delay,) = _needed(ngspice.values(logs["resistor"]), ["r_delay"], "resistor")
    leak_svg, leak_scp, leak_t1 = _needed(ngspice.values(logs["switches"]), ["leak_svg", "leak_scp", "leak_t1"], "switches")
    step_mid, step_end = _needed(ngspice.values(logs["transition"]), ["step_mid", "step_end"], "transition")
    offset, lag, eval_after_edge, pulse_width = _needed(ngspice.values(logs["comparator"]),
                                                        ["comparator_offset", "comparator_lag", "eval_after_edge", "pulse_width"], "comparator")

    # integrator loop gain f*wu/w at 100 kHz: 1/(T*w) = (1 + Cs/Cf)/wu, a line in 1/Cf
    omega = 2 * math.pi * 100e3
    mid, end = feedback_pair(0.0), feedback_pair(0.5)
    slope = (1 / (loop_end * omega) - 1 / (loop_mid * omega)) / (1 / end - 1 / mid)
    intercept = 1 / (loop_mid * omega) - slope / mid
    if intercept <= 0 or slope <= 0:
        raise ngspice.SimulationError(f"the loop gains {loop_mid:.4g} and {loop_end:.4g} at 100 kHz give no unity-gain frequency")
    unity = 1 / intercept
    c_sum = slope * unity

    # SOUT steps by -Qsvg/Cf - Qscp/C1 at each of the two sensor states
    (series_mid, c1_mid), (series_end, c1_end) = (_series_and_c1(0.0), _series_and_c1(0.5))
    determinant = 1 / (series_mid * c1_end) - 1 / (series_end * c1_mid)
    inject_svg = -(step_mid / c1_end - step_end / c1_mid) / determinant
    inject_scp = -(step_end / series_mid - step_mid / series_end) / determinant
    return Blocks(temp, vdd, vos, i1, i2, a0, unity, c_sum, r_delay, leak_t1, leak_svg, leak_scp, inject_svg, inject_scp,
                  offset, lag, eval_after_edge, pulse_width)


def jobs(temp, vdd, prefix):
    return [(f"{prefix}_{name}", ngspice.deck(f"impcdc model block {name}", body, PARENTS, temp, vdd)) for name, body in DECKS.items()]


def simulate(conditions, prefix="blocks"):
    """Blocks at each (temp, vdd), all decks of all conditions side by side."""
    work = []
    for index, (temp, vdd) in enumerate(conditions):
        work += jobs(temp, vdd, f"{prefix}{index}")
    logs = ngspice.run_all(work)
    found = []
    for index, (temp, vdd) in enumerate(conditions):
        temp = float(os.environ["SIGNOFF_TEMP"]) if temp is None else temp
        vdd = float(os.environ["SIGNOFF_VDD"]) if vdd is None else vdd
        mine = {name.rsplit("_", 1)[1]: log for (name, _), log in zip(work, logs) if name.startswith(f"{prefix}{index}_")}
        found.append(parameters(mine, temp, vdd))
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
