"""Transistor conversions of the whole converter: the deck, and the codes read back from its waveforms."""

import os
from dataclasses import dataclass, field

import numpy

from . import ngspice

CLOCK_PERIOD = 31.25e-9
PARENTS = ("spice/cdc_intcore.spice", "spice/cdc_comp.spice", "spice/cdc_afe.spice", "spice/cdc_logic.spice")
KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__a21o_2", "sky130_fd_sc_hd__inv_1")
PROBES = ["refp", "refn", "s4svg", "start", "sout", "vcm", "svg", "scp"]
CURRENTS = ["vdda", "vddd"]
# a start from either rail gets the power-on reset that the bias and the OTA need to settle
POWER_ON_RESET = 5e-6


@dataclass
class Sensor:
    kx: float
    cg: float = 0.0
    cp: float = 0.2e-12
    c0: float = 4e-12


@dataclass
class Setup:
    sensor: Sensor
    trim_gain: int = 64
    trim_offset: int = 0
    conversions: int = 1
    sout_start: float = None
    reset_time: float = None
    extra: list = field(default_factory=list)
    probes: list = field(default_factory=list)

    def __post_init__(self):
        if self.reset_time is None:
            self.reset_time = 300e-9 if self.sout_start is None else POWER_ON_RESET

    @property
    def start_time(self):
        return self.reset_time + 100e-9

    @property
    def conversion_time(self):
        """An upper bound: autozero, both slopes with 25% to spare, and the phase changes."""
        t1 = (448 + self.trim_gain) / 2 * CLOCK_PERIOD
        return 2.5e-6 + t1 * (1 + 1.25 * (1 - self.sensor.kx))


@dataclass
class Conversion:
    code: int
    err: int
    start: float
    done: float
    fraction: float
    plate_error: float
    coarse_up: int
    trip_fraction: float = float("nan")

    @property
    def time(self):
        return self.done - self.start


def body(setup, name):
    sensor = setup.sensor
    stop = setup.start_time + setup.conversions * setup.conversion_time
    lines = [
        "* supplies and references, each through its source impedance",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "vcms vcms 0 0.9",
        "rcm vcms vcm 1k",
        "vrps vrps 0 1.15",
        "rrp vrps vrefp 1k",
        "vrns vrns 0 0.65",
        "rrn vrns vrefn 1k",
        "cpcm vcm 0 2p",
        "cprp vrefp 0 2p",
        "cprn vrefn 0 2p",
        "",
        "* clock through 50 ohm with 0.5 ns edges",
        f"vclk clks 0 pulse(0 {{vdd}} 50n 0.5n 0.5n {CLOCK_PERIOD / 2 - 0.5e-9:.6g} {CLOCK_PERIOD:.6g})",
        "rclk clks clk 50",
        "cpclk clk 0 1p",
        "",
        "* reset, start and trim pins",
        f"vrst rsts 0 pwl(0 0 {setup.reset_time:.6g} 0 {setup.reset_time + 0.5e-9:.6g} {{vdd}})",
        "rrst rsts rst_n 50",
        f"vstart starts 0 pwl(0 0 {setup.start_time:.6g} 0 {setup.start_time + 0.5e-9:.6g} {{vdd}})",
        "rstart starts start 50",
    ]
    # the trim pins are static, so the logic takes them as plusargs
    lines.append(f'.model logic_ctrl d_cosim simulation="ivlng" sim_args=["{ngspice.ROOT}/build/rtl/cdc_ctrl_cosim.vvp" '
                 f'"+stimulus" "+trim_gain_{setup.trim_gain}" "+trim_offset_{setup.trim_offset & 0x7F}"] delay=100p')
    lines += [
        "",
        "* sensor, strays and pads",
        f"c1 scp sout {sensor.c0 * (1 + sensor.kx) + sensor.cp:.6g}",
        f"c2 svg scp {sensor.c0 * (1 - sensor.kx) + sensor.cp:.6g}",
        f"cg scp 0 {max(sensor.cg, 1e-18):.6g}",
        "cpsvg svg 0 1p",
        "cpsout sout 0 1p",
        "",
        "xafe vdda 0 vddd 0 vcm vrefp vrefn svg scp sout clk refp refn fine s2on s3on s4svg dblen cmp cdc_afe",
        "xlogic vddd 0 clk rst_n start cmp refp refn fine s2on s3on s4svg dblen logged cdc_logic",
        *setup.extra,
    ]
    # the bridges give 0 V at the operating point, so the reset state's closed s2 and s3 are set here
    initial = ["v(s2on)={vdd}", "v(s3on)={vdd}"]
    if setup.sout_start is not None:
        initial.append(f"v(sout)={setup.sout_start}")
    lines.append(".ic " + " ".join(initial))
    # ngspice caps its internal step at the print step unless told otherwise; 4 ns ran fastest here.
    # Device bypass is left off: it ran 30% faster but made the ramps' slopes wander by 10%.
    # A single conversion stops once its result is recorded; the stop time is only a time-out.
    # KLU cut a 302 s reading at tt to 264 s with the same code and a fractional code 0.0006 count apart.
    # A reltol of 3e-3 takes a third of the time points; the breakpoints of the clock and of the
    # logic's events still set the steps at every edge (design notes, simulation time of a conversion).
    lines += [
        ".options klu reltol=3e-3",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *(["stop when v(logged) > 0.8"] if setup.conversions == 1 else []),
        f"tran 1n {stop:.6g} 0 4n",
        f"wrdata {name}.dat " + " ".join([*(f"v({probe})" for probe in PROBES), *(f"i({source})" for source in CURRENTS)]),
        *([f"wrdata {name}.probes.dat " + " ".join(f"v({probe})" for probe in setup.probes)] if setup.probes else []),
        ".endc",
    ]
    return "\n".join(lines)


def deck(setup, name, temp=None, vdd=None):
    return ngspice.deck(f"impcdc conversion {name}", body(setup, name), PARENTS, temp, vdd)


def read(path, vdd):
    table = numpy.loadtxt(path, skiprows=1)
    names = PROBES + [f"i_{source}" for source in CURRENTS]
    if table.ndim != 2 or table.shape[1] != len(names) + 1 or len(table) < 10:
        raise ngspice.SimulationError(f"{path}: the waveform file is short or garbled")
    time = table[:, 0]
    waves = {probe: table[:, index + 1] for index, probe in enumerate(names)}
    return time, waves


def rising(time, wave, level):
    above = wave > level
    edges = numpy.nonzero(~above[:-1] & above[1:])[0]
    return [time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i]) for i in edges]


def level_at(time, wave, when):
    return float(numpy.interp(when, time, wave))


def read_codes(path):
    """(time, code, err) of every result that the logic reported."""
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            found.append((float(words[0]) * 1e-9, int(words[1]), int(words[2])))
        except (IndexError, ValueError):
            raise ngspice.SimulationError(f"{path}: line {number} is not 'time code err': {line!r}") from None
    return found


def conversions(time, waves, vdd, trim_offset, codes, trip=0.0):
    """Each conversion that the logic reported. The fractional code counts to SOUT's crossing of VCM,
    and the trip fraction to its crossing of VCM + trip, the comparator's own threshold."""
    half = vdd / 2
    starts = rising(time, waves["start"], half)
    if not starts:
        raise ngspice.SimulationError("START never rose in the waveforms")
    found, previous = [], starts[0]
    for done, code, err in codes:
        t2 = [edge for edge in rising(time, waves["refn"], half) if previous < edge < done]
        t1_ends = [edge for edge in rising(time, -waves["refp"], -half) if previous < edge < (t2[-1] if t2 else done)]
        plate_error = float("nan")
        if t1_ends:
            plate_error = level_at(time, waves["scp"] - waves["svg"], t1_ends[-1])
        fraction = trip_fraction = float("nan")
        if t2:
            window = (time > t2[-1]) & (time < done)
            error = waves["sout"][window] - waves["vcm"][window]
            crossings = rising(time[window], error, 0.0)
            if crossings:
                fraction = 256 + trim_offset - 2 * (crossings[0] - t2[-1]) / CLOCK_PERIOD
            crossings = rising(time[window], error, trip)
            if crossings:
                trip_fraction = 256 + trim_offset - 2 * (crossings[0] - t2[-1]) / CLOCK_PERIOD
        # the coarse autozero ramps up with VREFN when the reset level is below the threshold, and
        # down with VREFP otherwise; VREFP is also the back-off, so the first reference decides
        first_p = [edge for edge in rising(time, waves["refp"], half) if previous < edge < done]
        first_n = [edge for edge in rising(time, waves["refn"], half) if previous < edge < done]
        coarse_up = int(bool(first_n) and (not first_p or first_n[0] < first_p[0]))
        found.append(Conversion(code, err, previous, done, fraction, plate_error, coarse_up, trip_fraction))
        previous = done
    return found


def average(time, wave, start, stop):
    window = (time >= start) & (time <= stop)
    return float(numpy.trapezoid(wave[window], time[window]) / (time[window][-1] - time[window][0]))


def simulate(setups, prefix, temp=None, vdd=None, waves_too=False, trip=0.0, workers=None):
    """Run each setup as its own ngspice job; returns a list of conversions per setup."""
    jobs = [(f"{prefix}{index}", deck(setup, f"{prefix}{index}", temp, vdd)) for index, setup in enumerate(setups)]
    ngspice.run_all(jobs, workers)
    level = vdd if vdd is not None else float(os.environ["SIGNOFF_VDD"])
    results = []
    for (name, _), setup in zip(jobs, setups):
        folder = ngspice.work_folder() / name
        time, waves = read(folder / f"{name}.dat", level)
        found = conversions(time, waves, level, setup.trim_offset, read_codes(folder / "cdc_ctrl_codes.txt"), trip)
        if len(found) < setup.conversions:
            raise ngspice.SimulationError(f"{name}: {len(found)} of {setup.conversions} conversions ended with DONE")
        results.append((found[:setup.conversions], time, waves) if waves_too else found[:setup.conversions])
    return results
