"""The production trim, run on transistor conversions and on the model."""

from . import converter, model, trim

# states at both ends of the range, so that Kx = 0 lies between them and no error is extrapolated
READ_STATES = (-0.5, 0.5)
# two T1 lengths a clock apart at each end move N2 by half a count at both states, which gives the
# fit sub-count resolution from noiseless codes
READ_GAINS = (0, 2, 188, 190)
# the preset during the readings keeps every code clear of saturation (about -218 to +180)
READ_OFFSET = 40
# Each reading is repeated on silicon to average the comparator's and integrator's noise. Transistor
# runs are noiseless, so the same repeats would give the same fit, and each is simulated once.
REPEATS = 8
TRIM_TEMP = 27
TRIM_VDD = 1.8
# The readings are the longest chain of conversions in CI (the trim bench at each corner, the transfer
# bench at tt), so they run up to two side by side while the machine has a core free, or as many as
# IMPCDC_JOBS allows if that is more.
READ_JOBS = 2


def trim_on_transistors(cg, prefix="read"):
    setups = [converter.Setup(converter.Sensor(kx, cg=cg), trim_gain=gain, trim_offset=READ_OFFSET) for kx in READ_STATES for gain in READ_GAINS]
    results = converter.simulate(setups, prefix, temp=TRIM_TEMP, vdd=TRIM_VDD, workers=max(READ_JOBS, converter.ngspice.side_by_side()))
    rows = ["kx,trim_gain,trim_offset,code,err"]
    for setup, (conversion,) in zip(setups, results):
        rows.append(f"{setup.sensor.kx},{setup.trim_gain},{setup.trim_offset},{conversion.code},{conversion.err}")
    text = "\n".join(rows) + "\n"
    path = converter.ngspice.work_folder() / "codes.csv"
    path.write_text(text)
    result = trim.trim(trim.read_codes(text, str(path)))
    (path.parent / "trim.txt").write_text(trim.report(result))
    return result


def convert(kx, cg, result, prefix, temp=None, vdd=None, sout_start=None, trip=0.0):
    setups = [converter.Setup(converter.Sensor(value, cg=cg), trim_gain=result.trim_gain, trim_offset=result.trim_offset,
                              sout_start=sout_start) for value in kx]
    # the conversions at each point are independent, so they all go side by side
    workers = max(len(setups), converter.ngspice.side_by_side())
    return [conversions[0] for conversions in converter.simulate(setups, prefix, temp, vdd, trip=trip, workers=workers)]


def model_readings(blocks, cg, rng, noise):
    """The same readings on the model's quantized, noisy codes, as the code file that the trim reads."""
    rows = ["kx,trim_gain,trim_offset,code,err"]
    for kx in READ_STATES:
        for gain in READ_GAINS * REPEATS:
            conversion = model.convert(blocks, model.Sensor(kx, cg=cg), gain, READ_OFFSET, rng, noise)
            rows.append(f"{kx},{gain},{READ_OFFSET},{conversion.code},{conversion.err}")
    return "\n".join(rows) + "\n"


def trim_on_model(blocks, cg, rng, noise):
    return trim.trim(trim.read_codes(model_readings(blocks, cg, rng, noise), "model readings"))


def mean_error(blocks, kx, cg, result, rng, noise, conversions=32):
    """Mean code less 256*Kx over noisy conversions, and whether any ended with ERR."""
    found = [model.convert(blocks, model.Sensor(kx, cg=cg), result.trim_gain, result.trim_offset, rng, noise) for _ in range(conversions)]
    return sum(conversion.code for conversion in found) / conversions - 256 * kx, any(conversion.err for conversion in found)
