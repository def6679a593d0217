import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from impcdc import blocks, converter, model

POINT = 0.25
DRAWS = 16
SEED = 20261224

setup = converter.Setup(converter.Sensor(POINT))
(parameters,) = blocks.simulate([(None, None)])
print(f"# {parameters}")
((conversion,),) = converter.simulate([setup], "conversion")
if conversion.err or conversion.fraction != conversion.fraction:
    sys.exit(f"the transistor conversion at Kx = {POINT:+g} ended with ERR or without a crossing")

# the model without noise, averaged over the fine autozero's phase, which one transistor run fixes
rng = random.Random(SEED)
sensor = model.Sensor(POINT, cg=setup.sensor.cg, cp=setup.sensor.cp, c0=setup.sensor.c0)
fraction = sum(model.convert(parameters, sensor, setup.trim_gain, setup.trim_offset, rng).fraction for _ in range(DRAWS)) / DRAWS
print(f"transistor_fraction = {conversion.fraction:.3f}")
print(f"model_fraction = {fraction:.3f}")
print(f"delta_lsb = {fraction - conversion.fraction:.3f}")
