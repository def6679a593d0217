import dataclasses
import random

import pytest

from impcdc import blocks, logic, model, ngspice, production

# T1 of 256 clocks and a preset of 256, where CODE = 256 - N2
NOMINAL_GAIN = 64
CURRENT = 0.25 / 2.5e6

IDEAL = blocks.Blocks(temp=27, vdd=1.8, vos=0.0, i1=CURRENT, i2=CURRENT, a0=1e12, unity=1e18, c_svg=0.0, c_scp=0.0, r_delay=0.0,
                      t1_extra=0.0, leak_t1=0.0, leak_svg=0.0, leak_scp=0.0, inject_svg=0.0, inject_scp=0.0, comparator_offset=0.0,
                      comparator_lag=0.0, eval_after_edge=0.0, fine_shift=0.0, fine_on_time=1e-15)


def fraction(parameters, sensor, trim_gain=NOMINAL_GAIN, trim_offset=0):
    return model.convert(parameters, sensor, trim_gain, trim_offset, random.Random(1)).fraction


@pytest.mark.parametrize("kx", [-0.5, -0.25, 0.0, 0.125, 0.5])
def test_ideal_code(kx):
    sensor = model.Sensor(kx, cp=0.0)
    c1, c2 = sensor.c1, sensor.c2
    assert fraction(IDEAL, sensor) == pytest.approx(256 * (c1 - c2) / (c1 + c2), abs=1e-3)


@pytest.mark.parametrize("kx", [-0.5, 0.25, 0.5])
def test_strays_scale_the_code(kx):
    sensor = model.Sensor(kx, cp=0.2e-12)
    assert fraction(IDEAL, sensor) == pytest.approx(256 * kx / (1 + 0.2 / 4), abs=1e-3)


@pytest.mark.parametrize("beta", [1.01, 0.99])
@pytest.mark.parametrize("kx", [0.25, 0.5, -0.25])
def test_reference_asymmetry(beta, kx):
    sensor = model.Sensor(kx, cp=0.0)
    parameters = dataclasses.replace(IDEAL, i2=CURRENT * beta)
    ideal = 256 * kx
    relative = (fraction(parameters, sensor) - ideal) / ideal
    t1 = 256
    t2 = t1 * sensor.c2 / (sensor.c1 + sensor.c2)
    assert relative == pytest.approx((2 * t2 / t1) * (beta - 1) / kx, rel=0.02)


def test_common_plate_load_lowers_the_gain():
    loaded = fraction(IDEAL, model.Sensor(0.5, cp=0.0, cg=1e-12)) - fraction(IDEAL, model.Sensor(-0.5, cp=0.0, cg=1e-12))
    # T2 = T1 C2 / (C1 + C2 + Cg), so the span of N2 shrinks by (C1 + C2) / (C1 + C2 + Cg)
    assert loaded == pytest.approx(256 * 8 / 9, abs=1e-3)


def test_trim_pins_move_the_code_exactly():
    sensor = model.Sensor(0.25, cp=0.0)
    base = fraction(IDEAL, sensor)
    assert fraction(IDEAL, sensor, trim_offset=10) - base == pytest.approx(10, abs=1e-6)
    # two more half clocks of T1 lengthen T2 by 2 * C2/(C1 + C2) half clocks
    assert base - fraction(IDEAL, sensor, trim_gain=NOMINAL_GAIN + 2) == pytest.approx(2 * sensor.c2 / (sensor.c1 + sensor.c2), abs=1e-6)


def test_codes_follow_the_logic():
    rng = random.Random(3)
    for kx, offset in [(0.5, 63), (-0.5, -64), (0.0, 0), (0.25, -20)]:
        conversion = model.convert(IDEAL, model.Sensor(kx), NOMINAL_GAIN, offset, rng)
        assert (conversion.code, conversion.err) == logic.result(conversion.n2, offset)
    # a full-scale sensor with the highest preset saturates high and flags ERR
    conversion = model.convert(IDEAL, model.Sensor(0.9, cp=0.0), NOMINAL_GAIN, 63, rng)
    assert (conversion.code, conversion.err) == (255, 1)


def test_count_is_the_first_evaluation_past_the_crossing():
    rng = random.Random(5)
    for kx in (-0.4, 0.1, 0.3):
        conversion = model.convert(IDEAL, model.Sensor(kx), NOMINAL_GAIN, 0, rng)
        assert 0 < (256 - conversion.fraction) - conversion.n2 + 1 <= 1 + 1e-9


def test_sensor_that_never_fires_flags_err():
    # a leak larger than the T2 current: SOUT never climbs back to the threshold
    parameters = dataclasses.replace(IDEAL, leak_svg=2 * CURRENT)
    conversion = model.convert(parameters, model.Sensor(0.0), NOMINAL_GAIN, 0, random.Random(1))
    assert conversion.err == 1 and conversion.n2 == logic.N2_MAX and conversion.code == -256


def test_offset_beyond_the_autozero_flags_err():
    parameters = dataclasses.replace(IDEAL, vos=0.2)
    conversion = model.convert(parameters, model.Sensor(0.0), NOMINAL_GAIN, 0, random.Random(1))
    assert conversion.err == 1


def test_integrator_lag_bends_the_transfer_downward():
    slow = dataclasses.replace(IDEAL, unity=2 * 3.14159 * 10e6, c_svg=1.5e-12)
    codes = [fraction(slow, model.Sensor(kx)) for kx in (-0.5, 0.0, 0.5)]
    assert codes[0] + codes[2] - 2 * codes[1] < -0.1


def test_trim_on_the_ideal_model():
    rng = random.Random(11)
    noise = model.Noise(integrator_lsb=0.15, comparator_lsb=0.15)
    result = production.trim_on_model(IDEAL, 1e-12, rng, noise)
    for kx in (-0.5, 0.0, 0.5):
        error, err = production.mean_error(IDEAL, kx, 1e-12, result, rng, noise, conversions=256)
        assert not err
        assert abs(error) < 0.5


LOGS = {
    "core": "vos = 1.0e-05\ni1 = 9.95e-08\ni2 = 9.96e-08\n",
    "loop": "a0 = 1.0e+05\nloop_mid_100k = 60.0\nloop_end_100k = 50.0\nc_scp = 2.0e-14\n",
    "resistor": "t1_extra = 7.0e-09\nr_delay = 3.7e-08\n",
    "switches": "leak_svg = -1e-11\nleak_scp = -4.3e-10\nleak_t1 = 1e-14\n",
    "transition": "step_sout = 0.0041\nstep_scp = -0.0002\n",
    "comparator": "comparator_offset = 1e-05\ncomparator_lag = 8.6e-08\neval_after_edge = 1.7e-09\n",
}


AUTOZERO = (7.5e-8, 3.3e-9)


def test_parameters_from_logs():
    parameters = blocks.parameters(LOGS, 27, 1.8, AUTOZERO)
    assert parameters.vos == 1e-5 and parameters.r_delay == 3.7e-8
    # the two charges give back the steps of SOUT and SCP at Kx = 0
    sensor = model.Sensor(0.0)
    assert -parameters.inject_svg / sensor.series(parameters.c_scp) - parameters.inject_scp / sensor.c1 == pytest.approx(0.0041, rel=1e-9)
    assert -parameters.inject_svg / sensor.c2 == pytest.approx(-0.0002, rel=1e-9)
    # two loop gains at 100 kHz give wu and the summing node's capacitance, with the plate's apart
    omega = 2 * 3.141592653589793 * 100e3
    assert parameters.c_scp == 2e-14 and parameters.t1_extra == 7e-9
    # 11 ns less than the preamp's lag on a staircase of i2 * 3.3 ns / 4.2 pF a half clock
    assert parameters.fine_shift == pytest.approx(-11e-9 * 9.96e-8 * 3.3e-9 / 4.2e-12 / 15.625e-9, rel=1e-9)
    for gain, kx in ((60.0, 0.0), (50.0, 0.5)):
        c1, c2 = blocks.feedback_pair(kx)
        assert parameters.unity / blocks.inverse_feedback(c1, c2, parameters.c_scp, parameters.c_svg) / omega == pytest.approx(gain, rel=1e-9)


def nodal_feedback(c1, c2, c_plate, c_svg):
    """F = v(SVG)/v(SOUT) of the capacitor ladder, by solving the two nodes' charge balance."""
    import numpy
    # (c1 + c2 + c_plate) v_scp - c2 v_svg = c1; -c2 v_scp + (c2 + c_svg) v_svg = 0, for v(SOUT) = 1
    matrix = numpy.array([[c1 + c2 + c_plate, -c2], [-c2, c2 + c_svg]])
    return numpy.linalg.solve(matrix, [c1, 0.0])[1]


@pytest.mark.parametrize("c1, c2, c_plate, c_svg", [(6.2e-12, 2.2e-12, 1.02e-12, 1.6e-12), (2.2e-12, 6.2e-12, 0.02e-12, 1.6e-12),
                                                    (4.2e-12, 4.2e-12, 0.0, 0.0), (4.2e-12, 4.2e-12, 1e-12, 3e-12)])
def test_feedback_factor(c1, c2, c_plate, c_svg):
    assert 1 / blocks.inverse_feedback(c1, c2, c_plate, c_svg) == pytest.approx(nodal_feedback(c1, c2, c_plate, c_svg), rel=1e-12)


def test_common_plate_load_lengthens_the_lag():
    slow = dataclasses.replace(IDEAL, unity=50e6, c_svg=1.6e-12, c_scp=20e-15)
    bare, loaded = model.integrator_lag(slow, model.Sensor(-0.5)), model.integrator_lag(slow, model.Sensor(-0.5, cg=1e-12))
    # Cg/C1 enters 1/F at 2.2 pF of C1 and 1.6 pF of SVG: 1 pF adds about (1 + 1.6/6.2) / 2.2 of 1/F per pF
    assert loaded - bare == pytest.approx(1e-12 * (1 + 1.6 / 6.2) / 2.2e-12 / 50e6, rel=0.01)


@pytest.mark.parametrize("deck", sorted(LOGS))
def test_missing_parameter_fails(deck):
    logs = dict(LOGS)
    logs[deck] = "\n".join(logs[deck].splitlines()[1:])
    with pytest.raises(ngspice.SimulationError):
        blocks.parameters(logs, 27, 1.8, AUTOZERO)


def test_garbled_parameter_fails():
    logs = dict(LOGS, core="vos = 1.0e-05\ni1 = nan\ni2 = 9.96e-08\n")
    with pytest.raises(ngspice.SimulationError):
        blocks.parameters(logs, 27, 1.8, AUTOZERO)


def test_loop_gains_without_a_unity_frequency_fail():
    logs = dict(LOGS, loop="a0 = 1.0e+05\nloop_mid_100k = 50.0\nloop_end_100k = 60.0\n")
    with pytest.raises(ngspice.SimulationError):
        blocks.parameters(logs, 27, 1.8, AUTOZERO)


CORE_CHILDREN = ("cdc_ota", "cdc_rint", "cdc_refsw", "cdc_tsw", "cdc_rstsw", "cdc_steersw")


@pytest.mark.parametrize("deck", sorted(blocks.DECKS))
def test_model_decks_simulate_the_core_whole(deck):
    # a child of cdc_intcore in a model deck would be its schematic, not the drawn core's extraction
    words = {word.lower() for line in blocks.DECKS[deck].splitlines() if line[:1] in "xX" for word in line.split()}
    assert words and not words & set(CORE_CHILDREN)


def staircase(path, latency, slope=4e3, fine=100e-9, threshold=0.0):
    """A fine autozero's waveform: SOUT - VCM rising at slope from 1 mV below the threshold, pulses on
    both clock edges, and CMP high from the first pulse that follows the crossing by latency."""
    import numpy
    time = numpy.arange(0.0, 1e-6, 0.1e-9)
    level = threshold - 1e-3 + slope * numpy.clip(time - fine, 0.0, None)
    crossing = fine + 1e-3 / slope
    pulses = fine + 1.7e-9 + 15.625e-9 * numpy.arange(60)
    pulse = numpy.zeros_like(time)
    for start in pulses:
        pulse[(time >= start) & (time < start + 3e-9)] = 1.8
    first = pulses[pulses >= crossing + latency][0]
    cmp = numpy.where(time >= first + 2e-9, 1.8, 0.0)
    rows = numpy.column_stack([time, 0.9 + level, numpy.full_like(time, 0.9), cmp, pulse])
    numpy.savetxt(path, rows, header="time v(sout) v(vcm) v(cmp) v(xafe.pulse)", comments="")
    return first - crossing


@pytest.mark.parametrize("latency, slope", [(80e-9, 4e3), (40e-9, 4e3), (80e-9, 2e3)])
def test_autozero_reading(tmp_path, latency, slope):
    path = tmp_path / "autozero.dat"
    lead = staircase(path, latency, slope)
    found, on_time = blocks.autozero_reading(path, 100e-9, 0.0, CURRENT)
    assert found == pytest.approx(lead - 15.625e-9 / 2, abs=0.2e-9)
    assert latency <= found + 15.625e-9 / 2 < latency + 15.625e-9
    assert on_time == pytest.approx(slope * 15.625e-9 * blocks.AUTOZERO_C1 / CURRENT, rel=1e-3)


def test_autozero_reading_of_a_run_stopped_at_the_decision(tmp_path):
    # the deck stops as CMP reaches 90% of VDDD, before the 5 ns after the pulse at which it is read
    import numpy
    path = tmp_path / "autozero.dat"
    lead = staircase(path, 80e-9)
    table = numpy.loadtxt(path, skiprows=1)
    risen = numpy.nonzero(table[:, 3] > 0.9 * 1.8)[0][0]
    numpy.savetxt(path, table[:risen + 1], header="time v(sout) v(vcm) v(cmp) v(xafe.pulse)", comments="")
    found, _ = blocks.autozero_reading(path, 100e-9, 0.0, CURRENT)
    assert found == pytest.approx(lead - 15.625e-9 / 2, abs=0.2e-9)


def test_autozero_deck_stops_at_the_first_decision_after_fine():
    text, fine = blocks.autozero_deck(0.0, 0.0, 1e-6, 1e-6)
    assert "stop when v(decided) > 0.9" in text
    assert f"time > {fine + 0.5e-9:.6g} ?" in text


def test_autozero_reading_missing_or_garbled(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        blocks.autozero_reading(tmp_path / "absent.dat", 100e-9, 0.0, CURRENT)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(sout)\n0 0.9 0.9\nnot a number\n")
    with pytest.raises(ngspice.SimulationError):
        blocks.autozero_reading(garbled, 100e-9, 0.0, CURRENT)


def test_autozero_reading_without_a_decision(tmp_path):
    path = tmp_path / "autozero.dat"
    staircase(path, 80e-9)
    import numpy
    table = numpy.loadtxt(path, skiprows=1)
    table[:, 3] = 0.0
    numpy.savetxt(path, table, header="time v(sout) v(vcm) v(cmp) v(xafe.pulse)", comments="")
    with pytest.raises(ngspice.SimulationError, match="never read high"):
        blocks.autozero_reading(path, 100e-9, 0.0, CURRENT)
