import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from impcdc import blocks, model, production

POINTS = (-0.5, 0.0, 0.5)
CG = 1e-12
DRAWS = 16
SEED = 20261224

# the comparator's threshold on a slow ramp, where both the autozero and T2 end
(parameters,) = blocks.simulate([(None, None)])
print(f"# {parameters}")
trip = parameters.comparator_offset + parameters.fine_shift
print(f"trip_mv = {trip * 1e3:.4f}")

result = production.trim_on_transistors(cg=CG)
print(f"trim_gain = {result.trim_gain}")
print(f"trim_offset = {result.trim_offset}")

flagged, fractions, trip_fractions = [], [], []
for kx, conversion in zip(POINTS, production.convert(POINTS, CG, result, "point", trip=trip)):
    name = f"{'m' if kx < 0 else 'p'}{abs(kx) * 100:03.0f}"
    print(f"code_{name} = {conversion.code}")
    print(f"fractional_code_{name} = {conversion.fraction:.3f}")
    print(f"error_lsb = {conversion.code - 256 * kx:g}")
    flagged += [kx] * conversion.err
    print(f"trip_fraction_{name} = {conversion.trip_fraction:.3f}")
    fractions.append(conversion.fraction)
    trip_fractions.append(conversion.trip_fraction)
if flagged:
    sys.exit(f"conversions at Kx = {flagged} ended with ERR")

# Second difference of the fractional codes: Kx = -0.5 against the line through 0 and +0.5. The codes
# count to the comparator's threshold, not to VCM, and a level apart from VCM bends the fractions at
# VCM through T2's slope, which changes with Kx; the bend at VCM is printed beside.
bend = trip_fractions[0] + trip_fractions[2] - 2 * trip_fractions[1]
bend_vcm = fractions[0] + fractions[2] - 2 * fractions[1]
if bend != bend or bend_vcm != bend_vcm:
    sys.exit("a conversion gave no crossing time, so the bend can't be told")
print(f"bend_lsb = {bend:.3f}")
print(f"bend_vcm_lsb = {bend_vcm:.3f}")

# the model at the same trim codes and at VCM, without noise and averaged over the fine autozero's phase
rng = random.Random(SEED)
for kx, fraction in zip(POINTS, fractions):
    sensor = model.Sensor(kx, cg=CG)
    predicted = sum(model.convert(parameters, sensor, result.trim_gain, result.trim_offset, rng).fraction for _ in range(DRAWS)) / DRAWS
    name = f"{'m' if kx < 0 else 'p'}{abs(kx) * 100:03.0f}"
    print(f"model_fraction_{name} = {predicted:.3f}")
    print(f"model_delta_lsb = {predicted - fraction:.3f}")
