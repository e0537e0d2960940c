import math

import numpy
import pytest

from tolvane import measure


def first_order(freqs, fc):
    return 1 / (1 + 1j * numpy.asarray(freqs) / fc)


def butterworth3(freqs, fc):
    x = 1j * numpy.asarray(freqs) / fc
    return 1 / (1 + 2 * x + 2 * x ** 2 + x ** 3)


GRID = numpy.logspace(3, 8, 1001)


def test_cutoff_in_hz_of_a_first_order_pole():
    assert measure.cutoff_hz(GRID, first_order(GRID, 1.5e6)) == pytest.approx(1.5e6, rel=2e-3)


def test_cutoff_of_the_butterworth_and_its_gain_scale():
    h = 3.7 * butterworth3(GRID, 2.0e6)
    assert measure.cutoff_hz(GRID, h) == pytest.approx(2.0e6, rel=1e-3)


def test_attenuation_at_20_mhz():
    h = butterworth3(GRID, 2.0e6)
    assert measure.attenuation_db(GRID, h, 20e6) == pytest.approx(60.0, abs=0.05)
    assert measure.attenuation_db(GRID, first_order(GRID, 2.0e6), 20e6) == pytest.approx(20.04, abs=0.05)


def test_gain_error_against_the_ideal():
    assert measure.gain_error_db(GRID, butterworth3(GRID, 2.0e6), 1e6) == pytest.approx(0.0, abs=2e-3)
    slow = measure.gain_error_db(GRID, butterworth3(GRID, 1.8e6), 1e6)
    fast = measure.gain_error_db(GRID, butterworth3(GRID, 2.2e6), 1e6)
    assert slow == pytest.approx(-10 * math.log10(1 + (1 / 1.8) ** 6) - measure.butterworth_db(1e6, 2e6), abs=2e-3)
    assert slow < 0 < fast


def test_cutoff_outside_the_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.cutoff_hz(GRID, first_order(GRID, 1e9))
    with pytest.raises(measure.MeasureError):
        measure.gain_at_db(GRID, first_order(GRID, 1e6), 1e9)


def test_descending_frequencies_fail():
    with pytest.raises(measure.MeasureError):
        measure.cutoff_hz(GRID[::-1], first_order(GRID[::-1], 1e6))


def sine_record(f0, harmonics, periods=6, points=3000):
    rng = numpy.random.default_rng(7)
    t = numpy.sort(rng.uniform(0, periods / f0, points))
    t[0], t[-1] = 0.0, periods / f0
    y = 1.2 + 0.1 * numpy.sin(2 * math.pi * f0 * t)
    for k, amplitude in harmonics.items():
        y += amplitude * numpy.sin(2 * math.pi * k * f0 * t + 0.3)
    return t, y


def test_thd_of_known_harmonics():
    t, y = sine_record(200e3, {3: 1e-3})
    assert measure.thd_dbc(t, y, 200e3, 4, samples_per_period=1024) == pytest.approx(-40.0, abs=0.1)
    t, y = sine_record(200e3, {2: 3e-3, 3: 4e-3})
    assert measure.thd_dbc(t, y, 200e3, 4, samples_per_period=1024) == pytest.approx(-26.02, abs=0.1)


def test_thd_needs_the_whole_record():
    t, y = sine_record(200e3, {3: 1e-3}, periods=2)
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(t, y, 200e3, 4)


def test_integrated_white_noise():
    f = numpy.logspace(2, math.log10(2e6), 81)
    density = numpy.full_like(f, 10e-9)
    assert measure.integrated_noise(f, density, 100, 2e6) == pytest.approx(10e-9 * math.sqrt(2e6 - 100), rel=1e-6)


def test_integrated_noise_band_outside_fails():
    f = numpy.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(f, numpy.ones_like(f), 100, 2e6)


@pytest.mark.parametrize("values", [[1.95, 2.03], [2.03, 1.95]])
def test_farthest_in_both_orders(values):
    assert measure.farthest(values, 2.0) == 1.95


@pytest.mark.parametrize("values", [[0.2, -0.4], [-0.4, 0.2]])
def test_farthest_gain_error_in_both_orders(values):
    assert measure.farthest(values, 0.0) == -0.4


def test_incremental_slopes_find_a_clipped_top():
    current = numpy.arange(0, 151e-6, 10e-6)
    out = 1.2 + 2000 * numpy.minimum(current, 140e-6)
    slopes = measure.incremental_slopes(current, out)
    assert measure.farthest(slopes, 2000) == pytest.approx(0.0)
    assert numpy.polyfit(current, out, 1)[0] > 1900


def test_level_of_a_first_order_pole():
    assert measure.level_db(GRID, 4 * first_order(GRID, 1e5), 1e5) == pytest.approx(20 * math.log10(4 / math.sqrt(2)), abs=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.level_db(GRID, first_order(GRID, 1e5), 1e9)


def two_pole_loop(freqs, gain=1000, first=1e3, second=5e6):
    s = 1j * numpy.asarray(freqs)
    return gain / ((1 + s / first) * (1 + s / second))


def test_tian_gives_the_loop_gain_back():
    t = two_pole_loop(GRID)
    ratio = 0.3 + 0.2j
    tv = t * (1 + ratio) + ratio
    ti = t * (1 + 1 / ratio) + 1 / ratio
    assert numpy.allclose(measure.tian_loop_gain(tv, ti), t, rtol=1e-9)


def test_phase_margin_of_two_poles():
    f = numpy.logspace(3, 9, 3001)
    t = two_pole_loop(f)
    unity = f[numpy.argmin(abs(abs(t) - 1))]
    expected = 180 - math.degrees(math.atan(unity / 1e3) + math.atan(unity / 5e6))
    margin, crossing = measure.phase_margin(f, t)
    assert crossing == pytest.approx(unity, rel=5e-3)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 40 < margin < 80


def test_phase_margin_of_a_sign_slip_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(GRID, -two_pole_loop(GRID))


def test_phase_margin_needs_a_crossing():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(GRID, two_pole_loop(GRID, gain=0.5))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(GRID, two_pole_loop(GRID, gain=1e9, second=1e12))
