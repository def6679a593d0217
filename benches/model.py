import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from impcdc import blocks, ngspice, production

TRIM = (production.TRIM_TEMP, production.TRIM_VDD)
EXTREMES = [(-40, 1.62), (-40, 1.98), (85, 1.62), (85, 1.98)]
POINTS = (-0.5, 0.0, 0.5)
LOADS = (0.0, 1e-12)
LINEARITY = [step / 64 for step in range(-32, 33)]
SEED = 20261224

noise = blocks.noise(*TRIM)
# The block runs go up to three side by side while the machine has a core free: a planted fault's
# run of this bench at each corner comes after every other check, when cores are spare.
found = blocks.simulate([TRIM, *EXTREMES], workers=3)
for parameters in found:
    print(f"# {parameters}")
print(f"noise_integrator_lsb = {noise.integrator_lsb:.4f}")
print(f"noise_comparator_lsb = {noise.comparator_lsb:.4f}")

flagged = []
for cg in LOADS:
    rng = random.Random(SEED)
    result = production.trim_on_model(found[0], cg, rng, noise)
    load = f"cg{cg * 1e12:.0f}"
    print(f"trim_gain_{load} = {result.trim_gain}")
    print(f"trim_offset_{load} = {result.trim_offset}")
    for parameters in found:
        for kx in POINTS:
            error, err = production.mean_error(parameters, kx, cg, result, rng, noise)
            print(f"# {load} {parameters.temp:g} C {parameters.vdd:g} V Kx {kx:+g}: {error:+.3f} LSB")
            print(f"error_lsb = {error:.3f}")
            if err:
                flagged.append((load, parameters.temp, parameters.vdd, kx))

    # endpoint INL of the mean codes at the trim's own condition
    means = [production.mean_error(found[0], kx, cg, result, rng, noise)[0] + 256 * kx for kx in LINEARITY]
    line = [means[0] + (means[-1] - means[0]) * (kx - LINEARITY[0]) / (LINEARITY[-1] - LINEARITY[0]) for kx in LINEARITY]
    inl = max((mean - straight for mean, straight in zip(means, line)), key=abs)
    rows = ["kx,mean_code,endpoint_line"] + [f"{kx:.6f},{mean:.4f},{straight:.4f}" for kx, mean, straight in zip(LINEARITY, means, line)]
    (ngspice.work_folder() / f"transfer_{load}.csv").write_text("\n".join(rows) + "\n")
    print(f"inl_{load} = {inl:.3f}")
    print(f"inl_lsb = {abs(inl):.3f}")

if flagged:
    sys.exit(f"model conversions ended with ERR at {flagged}")
