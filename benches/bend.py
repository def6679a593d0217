import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from impcdc import converter

POINTS = (-0.5, 0.0, 0.5)
CG = 1e-12
TRIM_GAIN = 156
TRIM_OFFSET = 27
PREAMP = ["xafe.xcomp.prep", "xafe.xcomp.pren"]
HALF = converter.CLOCK_PERIOD / 2


def label(kx):
    return f"{'m' if kx < 0 else 'p'}{abs(kx) * 100:03.0f}"


def bend(values):
    return values[0] + values[2] - 2 * values[1]


def crossing(time, wave, start):
    window = time > start
    found = converter.rising(time[window], wave[window], 0.0)
    if not found:
        raise converter.ngspice.SimulationError("a wave never crossed its threshold in T2")
    return found[0]


def split(conversion, time, waves, preamp):
    """T2 in half clocks: the ramp fitted to its last microsecond, the lag at its start, the preamp's delay."""
    start = [edge for edge in converter.rising(time, waves["refn"], waves["refn"].max() / 2) if conversion.start < edge < conversion.done][-1]
    error = waves["sout"] - waves["vcm"]
    cross = crossing(time, error, start)
    window = (time > cross - 1e-6) & (time < cross - 50e-9)
    slope, _ = numpy.polyfit(time[window], error[window], 1)
    level = converter.level_at(time, error, start)
    ramp = -level / slope / HALF
    lag = (cross - start) / HALF - ramp
    trip = (crossing(time, preamp, start) - cross) / HALF
    return ramp, lag, trip, slope


setups = [converter.Setup(converter.Sensor(kx, cg=CG), trim_gain=TRIM_GAIN, trim_offset=TRIM_OFFSET, probes=PREAMP)
          for kx in POINTS]
results = converter.simulate(setups, "bend", waves_too=True)

fractions, ramps, lags, trips, errors = [], [], [], [], []
for index, (kx, ((conversion,), time, waves)) in enumerate(zip(POINTS, results)):
    folder = converter.ngspice.work_folder() / f"bend{index}"
    table = numpy.loadtxt(folder / f"bend{index}.probes.dat", skiprows=1)
    if table.ndim != 2 or table.shape[1] != len(PREAMP) + 1 or len(table) != len(time):
        raise converter.ngspice.SimulationError(f"{folder}: the preamp waveform file is short or garbled")
    preamp = numpy.interp(time, table[:, 0], table[:, 1] - table[:, 2])
    ramp, lag, trip, slope = split(conversion, time, waves, preamp)
    name = label(kx)
    print(f"code_{name} = {conversion.code}")
    print(f"frac_{name} = {conversion.fraction:.3f}")
    print(f"ramp_{name} = {ramp:.3f}")
    print(f"lag_{name} = {lag:.3f}")
    print(f"trip_{name} = {trip:.3f}")
    print(f"slope_{name} = {slope * 1e-3:.3f}")
    fractions.append(conversion.fraction)
    ramps.append(ramp)
    lags.append(lag)
    trips.append(trip)
    errors += [kx] * conversion.err

# a longer T2 lowers the code, so each part's bend enters the code's bend with its sign turned
print(f"ramp_bend = {-bend(ramps):.3f}")
print(f"lag_bend = {-bend(lags):.3f}")
print(f"trip_bend = {-bend(trips):.3f}")
print(f"trip_code_bend = {bend(fractions) - bend(trips):.3f}")
print(f"bend_lsb = {bend(fractions):.3f}")
if errors:
    sys.exit(f"conversions at Kx = {errors} ended with ERR")
