import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from impcdc import blocks, converter, model

POINT = 0.25
# the transfer bench's three states and typical trim codes, where the bend lies
STATES = (-0.5, 0.0, 0.5)
STATE_CG = 1e-12
STATE_TRIM = (156, 29)
DRAWS = 16
SEED = 20261224

setups = [converter.Setup(converter.Sensor(POINT))]
setups += [converter.Setup(converter.Sensor(kx, cg=STATE_CG), trim_gain=STATE_TRIM[0], trim_offset=STATE_TRIM[1]) for kx in STATES]
(parameters,) = blocks.simulate([(None, None)])
print(f"# {parameters}")
transistors = [found[0] for found in converter.simulate(setups, "conversion")]

# the model without noise, averaged over the fine autozero's phase, which one transistor run fixes
rng = random.Random(SEED)
for index, (setup, conversion) in enumerate(zip(setups, transistors)):
    sensor = model.Sensor(setup.sensor.kx, cg=setup.sensor.cg, cp=setup.sensor.cp, c0=setup.sensor.c0)
    fractions = [model.convert(parameters, sensor, setup.trim_gain, setup.trim_offset, rng).fraction for _ in range(DRAWS)]
    fraction = sum(fractions) / DRAWS
    if conversion.err or conversion.fraction != conversion.fraction:
        sys.exit(f"the transistor conversion at Kx = {setup.sensor.kx:+g} ended with ERR or without a crossing")
    name = "" if index == 0 else f"_{'m' if setup.sensor.kx < 0 else 'p'}{abs(setup.sensor.kx) * 100:03.0f}"
    print(f"transistor_fraction{name} = {conversion.fraction:.3f}")
    print(f"model_fraction{name} = {fraction:.3f}")
    print(f"delta{name}_lsb = {fraction - conversion.fraction:.3f}")
