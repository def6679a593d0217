import os
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from impcdc import blocks, model, production

TRIM = (production.TRIM_TEMP, production.TRIM_VDD)
EXTREMES = [(-40, 1.62), (-40, 1.98), (85, 1.62), (85, 1.98)]
LOADS = (0.0, 1e-12)
# the trim pins' reset values
UNTRIMMED = (64, 0)
CHECK_KX = -0.5
AVERAGED = 64

# Every condition runs the same decks, so each block keeps this sample's mismatch at all of them.
# The switching decks run at 27 C and 1.8 V alone, to keep 20 samples within CI's time, and the
# autozero deck not at all: in a mismatch sample each deck is another die, so its start cannot be
# set from the comparator deck's threshold. The model bench holds both at every condition.
seed = int(os.environ.get("SIGNOFF_SEED") or 0)
noise = blocks.noise(*TRIM)
found = blocks.simulate([TRIM, *EXTREMES], autozero=False, shared_dynamics=True)
for parameters in found:
    print(f"# {parameters}")

for cg in LOADS:
    load = f"cg{cg * 1e12:.0f}"
    rng = random.Random(1000 * seed + round(cg * 1e12))
    raw = sum(model.convert(found[0], model.Sensor(0.0, cg=cg), *UNTRIMMED, rng, noise).code for _ in range(AVERAGED)) / AVERAGED
    print(f"raw_offset_{load} = {raw:.3f}")
    print(f"raw_offset_lsb = {raw:.3f}")

    result = production.trim_on_model(found[0], cg, rng, noise)
    print(f"trim_gain_{load} = {result.trim_gain}")
    print(f"trim_offset_{load} = {result.trim_offset}")
    offset, err = production.mean_error(found[0], 0.0, cg, result, rng, noise, AVERAGED)
    if err:
        sys.exit(f"a trimmed model conversion at Kx = 0, {load} ended with ERR")
    print(f"offset_{load} = {offset:.3f}")
    print(f"offset_lsb = {offset:.3f}")

    for parameters in found[1:]:
        error, err = production.mean_error(parameters, CHECK_KX, cg, result, rng, noise)
        if err:
            sys.exit(f"a trimmed model conversion at Kx = {CHECK_KX}, {parameters.temp:g} C, {parameters.vdd:g} V ended with ERR")
        print(f"# {load} {parameters.temp:g} C {parameters.vdd:g} V Kx {CHECK_KX:+g}: {error:+.3f} LSB")
        print(f"error_lsb = {error:.3f}")
