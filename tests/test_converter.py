import math

import numpy
import pytest

from impcdc import converter

VDD = 1.8
T2_START = 6e-6
SLOPE = 50e3


def waveforms(crossing_level=True):
    """One conversion: START at 0.5 us, T1 from 1 to 5 us, T2 from 6 us with SOUT rising at 50 mV/us
    from 100 mV below VCM, so that it crosses VCM 2 us after T2 starts."""
    time = numpy.linspace(0.0, 10e-6, 100001)
    high = lambda start, stop=1.0: numpy.where((time >= start) & (time < stop), VDD, 0.0)
    error = numpy.where(time < T2_START, -0.1, -0.1 + SLOPE * (time - T2_START))
    if not crossing_level:
        error = numpy.minimum(error, -0.05)
    vcm = numpy.full_like(time, 0.9)
    waves = {"refp": high(1e-6, 5e-6), "refn": high(T2_START), "s4svg": high(5.9e-6), "start": high(0.5e-6),
             "sout": vcm + error, "vcm": vcm, "svg": vcm, "scp": vcm}
    return time, waves


@pytest.mark.parametrize("trim_offset", [0, 24, -10])
def test_fraction_counts_half_clocks_to_the_crossing(trim_offset):
    time, waves = waveforms()
    (found,) = converter.conversions(time, waves, VDD, trim_offset, [(9e-6, 0, 0)], trip=0.5e-3)
    # 2 us of T2 is 128 half clocks; the trip level 0.5 mV above VCM lies 10 ns later
    assert found.fraction == pytest.approx(256 + trim_offset - 128, abs=0.01)
    assert found.trip_fraction == pytest.approx(256 + trim_offset - 128 - 2 * 10e-9 / converter.CLOCK_PERIOD, abs=0.01)
    assert found.time == pytest.approx(8.5e-6, abs=1e-9)


def test_trip_below_vcm_counts_fewer_half_clocks():
    time, waves = waveforms()
    (found,) = converter.conversions(time, waves, VDD, 0, [(9e-6, 0, 0)], trip=-0.5e-3)
    assert found.trip_fraction > found.fraction


def test_no_crossing_gives_no_fraction():
    time, waves = waveforms(crossing_level=False)
    (found,) = converter.conversions(time, waves, VDD, 0, [(9e-6, 0, 0)])
    assert math.isnan(found.fraction) and math.isnan(found.trip_fraction)


def test_garbled_code_file_fails(tmp_path):
    path = tmp_path / "cdc_ctrl_codes.txt"
    path.write_text("9000.0 12 0\nnot a code\n")
    with pytest.raises(converter.ngspice.SimulationError):
        converter.read_codes(path)
