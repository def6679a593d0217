"""Converter model: the charge balance of T1 and T2 on the blocks' simulated parameters."""

import math
from dataclasses import dataclass

from . import logic
from .blocks import VCM, VREFN, VREFP, inverse_feedback

CLOCK_PERIOD = 31.25e-9
HALF_CLOCK = CLOCK_PERIOD / 2
# SETTLE, OPEN_S2 and STEER lie between the end of T1 and the start of T2
GAP_CLOCKS = 10


@dataclass(frozen=True)
class Sensor:
    kx: float
    cg: float = 0.0
    cp: float = 0.2e-12
    c0: float = 4e-12

    @property
    def c1(self):
        return self.c0 * (1 + self.kx) + self.cp

    @property
    def c2(self):
        return self.c0 * (1 - self.kx) + self.cp

    def series(self, c_plate=0.0):
        """Feedback capacitance from SOUT to SVG in T2, C1 and C2 in series with Cg and the plate's own c_plate at their middle."""
        return self.c1 * self.c2 / (self.c1 + self.c2 + self.cg + c_plate)


@dataclass(frozen=True)
class Noise:
    """Input-referred noise from .noise, in LSB rms, and the volts of one LSB at the comparator."""
    integrator_lsb: float = 0.0
    comparator_lsb: float = 0.0
    lsb_volts: float = 0.744e-3


@dataclass(frozen=True)
class Conversion:
    code: int
    err: int
    n2: int
    fraction: float


def ideal_code(sensor):
    return 256 * (sensor.c1 - sensor.c2) / (sensor.c1 + sensor.c2)


def currents(blocks, sensor, swing):
    """T1 and T2 currents through R: the static currents of the core, less the summing node's error.

    The OTA holds the summing node off VCM by the output's slope over its unity-gain frequency and by
    the output's mean excursion (swing/2) over its DC gain. The slope term acts as a resistance
    1/(Cf*wu) in series with R, with Cf the feedback capacitance of each ramp.
    """
    r1 = (VREFP - VCM - blocks.vos) / blocks.i1
    r2 = (VCM + blocks.vos - VREFN) / blocks.i2
    gain_error = swing / (2 * blocks.a0)
    i1 = (blocks.i1 * r1 - gain_error) / (r1 + 1 / (sensor.c1 * blocks.unity))
    i2 = (blocks.i2 * r2 + gain_error) / (r2 + 1 / (sensor.series(blocks.c_scp) * blocks.unity))
    return i1, i2


def integrator_lag(blocks, sensor):
    """Delay of T2's ramp behind its current, 1/(F wu), with Cg and the plate's and SVG's own capacitance in F."""
    return inverse_feedback(sensor.c1, sensor.c2, sensor.cg + blocks.c_scp, blocks.c_svg) / blocks.unity


def autozero_level(blocks, sensor, i_fine, rng, noise):
    """SOUT - VCM at the end of the fine autozero.

    Each 64 MHz pulse puts VREFN on R for its charge time, and R's delay smooths the steps into a
    ramp. SOUT follows the charge through the integrator's lag with C1 as feedback (S2 is closed, so
    Cg hangs on the summing node), and the comparator sees SOUT through its own lag against its
    threshold on a slow ramp. The first evaluation that reads high ends the phase, and FINE drops two
    half clocks later, so two more pulses land.
    """
    step = i_fine * blocks.fine_on_time / sensor.c1
    threshold = blocks.comparator_offset + blocks.fine_shift
    integrator = (1 + (blocks.c_svg + blocks.c_scp + sensor.cg) / sensor.c1) / blocks.unity
    latency = blocks.r_delay + integrator + blocks.comparator_lag
    lead = math.ceil(latency / HALF_CLOCK) + 4
    start = threshold - step * (lead + rng.random())
    for k in range(lead + 64):
        seen = start + step * max(0.0, k * HALF_CLOCK + blocks.eval_after_edge - latency) / HALF_CLOCK
        if seen + rng.gauss(0.0, noise.comparator_lsb * noise.lsb_volts) >= threshold:
            return start + step * (k + 2)
    raise ValueError("the fine autozero never reached the comparator's threshold")


def coarse_clocks(blocks, sensor, i_coarse):
    """Clocks that the coarse autozero needs from the reset level (SOUT = VCM + Vos) to the threshold."""
    per_clock = i_coarse * CLOCK_PERIOD / sensor.c1
    return abs(blocks.vos - blocks.comparator_offset) / per_clock + (blocks.r_delay + blocks.comparator_lag) / CLOCK_PERIOD


def convert(blocks, sensor, trim_gain, trim_offset, rng, noise=Noise()):
    """One conversion: CODE and ERR as the logic gives them, N2, and the fractional code from the crossing time."""
    t1 = logic.t1_half_clocks(trim_gain) * HALF_CLOCK
    swing = blocks.i1 * t1 / sensor.c1
    i1, i2 = currents(blocks, sensor, swing)

    if coarse_clocks(blocks, sensor, min(i1, i2)) > logic.AUTOZERO_LIMIT:
        code, err = logic.result(logic.N2_MAX, trim_offset, aborted=True)
        return Conversion(code, err, logic.N2_MAX, math.nan)
    start = autozero_level(blocks, sensor, blocks.i2, rng, noise)

    # T1 into C1, then S2 opens and S4 steers R to SVG
    drop = (i1 * (t1 + blocks.t1_extra) + blocks.leak_t1 * (t1 + GAP_CLOCKS * CLOCK_PERIOD)) / sensor.c1
    series = sensor.series(blocks.c_scp)
    injected = -blocks.inject_svg / series - blocks.inject_scp / sensor.c1
    level = start - drop + injected
    level += rng.gauss(0.0, noise.integrator_lsb * noise.lsb_volts)

    # T2: C1 and C2 in series discharge from VREFN, behind R's delay and the integrator's lag
    slope = (i2 - blocks.leak_svg) / series - blocks.leak_scp / sensor.c1
    delay = blocks.r_delay + integrator_lag(blocks, sensor)
    preset = logic.preset(trim_offset)
    if slope <= 0:
        code, err = logic.result(logic.N2_MAX, trim_offset, aborted=True)
        return Conversion(code, err, logic.N2_MAX, math.nan)
    crossing = delay - level / slope
    fraction = preset - crossing / HALF_CLOCK

    # evaluation k starts eval_after_edge after the k-th half-clock edge of T2 and sees SOUT through
    # the comparator's lag, against the same threshold as in the fine autozero; N2 is the first that
    # reads high
    threshold = blocks.comparator_offset + blocks.fine_shift
    seen_at = delay + blocks.comparator_lag + (threshold - level) / slope
    first = max(0, math.ceil((seen_at - blocks.eval_after_edge) / HALF_CLOCK) - 4)
    n2 = logic.N2_MAX
    for k in range(first, 2 * logic.T2_LIMIT + 1):
        t = k * HALF_CLOCK + blocks.eval_after_edge - blocks.comparator_lag
        seen = level + slope * max(0.0, t - delay)
        if seen + rng.gauss(0.0, noise.comparator_lsb * noise.lsb_volts) >= threshold:
            n2 = logic.n2_count(k)
            break
    code, err = logic.result(n2, trim_offset, aborted=n2 == logic.N2_MAX)
    return Conversion(code, err, n2, fraction)
