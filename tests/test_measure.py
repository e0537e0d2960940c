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


def test_harmonics_give_mean_and_peak_amplitudes():
    t, y = sine_record(200e3, {2: 3e-3})
    mean, amplitudes = measure.harmonics(t, y, 200e3, 4, samples_per_period=1024)
    assert mean == pytest.approx(1.2, abs=1e-6)
    assert amplitudes[0] == pytest.approx(0.1, rel=1e-3)
    assert amplitudes[1] == pytest.approx(3e-3, rel=1e-2)
    assert amplitudes[2] == pytest.approx(0.0, abs=1e-5)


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


def test_gain_margin_of_three_poles():
    f = numpy.logspace(1, 10, 9001)
    s = 1j * f
    t = 1000 / ((1 + s / 1e3) * (1 + s / 5e6) * (1 + s / 2e7))
    margin, at = measure.gain_margin(f, t)
    # the phase is -180 degrees where atan(f/1e3) + atan(f/5e6) + atan(f/2e7) = pi
    root = f[numpy.argmin(abs(numpy.degrees(numpy.arctan(f / 1e3) + numpy.arctan(f / 5e6)
                                            + numpy.arctan(f / 2e7)) - 180))]
    assert at == pytest.approx(root, rel=5e-3)
    assert margin == pytest.approx(-20 * math.log10(abs(1000 / ((1 + 1j * root / 1e3) * (1 + 1j * root / 5e6)
                                                              * (1 + 1j * root / 2e7)))), abs=0.05)


def test_gain_margin_needs_the_phase_to_reach_minus_180():
    with pytest.raises(measure.MeasureError):
        measure.gain_margin(GRID, two_pole_loop(GRID))


def uneven_time(stop, points=4001, seed=11):
    rng = numpy.random.default_rng(seed)
    t = numpy.sort(rng.uniform(0, stop, points))
    t[0], t[-1] = 0.0, stop
    return t


def test_window_mean_of_a_ramp_and_of_a_square():
    t = uneven_time(10e-6)
    assert measure.window_mean(t, 1.2 + 1e3 * t, 2e-6, 6e-6) == pytest.approx(1.204, abs=1e-9)
    fine = numpy.arange(0, 10e-6 + 1e-12, 0.1e-9)
    square = 25e-6 + numpy.where(numpy.mod(fine, 50e-9) < 25e-9, 100e-6, 0.0)
    assert measure.window_mean(fine, square, 3e-6, 5e-6, 50e-9) == pytest.approx(75e-6, rel=2e-3)


def test_window_mean_needs_whole_periods_and_the_record():
    t = uneven_time(10e-6)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, t, 3e-6, 3.07e-6, 50e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, t, 8e-6, 12e-6)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, t[:-1], 2e-6, 4e-6)
    broken = numpy.array(t)
    broken[100] = numpy.nan
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, broken, 0, 4e-6)


@pytest.mark.parametrize("slope", [0.5e3, -0.5e3])
def test_window_drift_has_the_sign_of_the_slope(slope):
    t = uneven_time(10e-6)
    assert measure.window_drift(t, 1.3 + slope * t, 2e-6, 6e-6) == pytest.approx(slope * 2e-6, rel=1e-9)


@pytest.mark.parametrize("bumps", [(3e-3, -5e-3), (-5e-3, 3e-3)])
def test_worst_deviation_in_both_orders(bumps):
    t = numpy.linspace(0, 4e-6, 4001)
    y = numpy.full_like(t, 1.35)
    y[1000] += bumps[0]
    y[3000] += bumps[1]
    assert measure.worst_deviation(t, y, 0.5e-6, 3.5e-6, 1.35) == pytest.approx(-5e-3)


def test_slope_through_origin():
    current = numpy.array([0, 75e-6, 150e-6])
    volts = 2000 * current + numpy.array([1e-3, 2e-3, 0])
    assert measure.slope_through_origin(current, volts) == pytest.approx(2000 + 1.5e-7 / 2.8125e-8, rel=1e-9)
    assert measure.slope_through_origin([75e-6], [-0.15]) == pytest.approx(-2000)
    with pytest.raises(measure.MeasureError):
        measure.slope_through_origin([0, 0], [1e-3, 2e-3])
    with pytest.raises(measure.MeasureError):
        measure.slope_through_origin([0, 75e-6], [1e-3])


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential_from_either_side(sign):
    t = numpy.linspace(0, 20e-6, 20001)
    tau = 1e-6
    y = 1.35 + sign * 0.3 * numpy.exp(-numpy.maximum(t - 10e-6, 0) / tau)
    expected = tau * math.log(0.3 / 2e-3)
    assert measure.settle_time(t, y, 10e-6, 20e-6, 1.35, 2e-3) == pytest.approx(expected, rel=1e-3)
    assert measure.settle_time(t, y, 12e-6, 20e-6, 1.35, 2e-3) == pytest.approx(expected - 2e-6, rel=1e-3)


def test_settle_time_takes_the_last_exit_of_a_ringing_step():
    t = numpy.linspace(0, 10e-6, 100001)
    y = 1.35 + 0.01 * numpy.exp(-t / 2e-6) * numpy.cos(2 * math.pi * 1e6 * t)
    settled = measure.settle_time(t, y, 0, 10e-6, 1.35, 2e-3)
    assert 2.8e-6 < settled < 3.3e-6
    assert numpy.all(numpy.abs(y[t > settled + 1e-9] - 1.35) <= 2e-3)


def test_settle_time_within_from_the_start_and_never():
    t = numpy.linspace(0, 10e-6, 1001)
    assert measure.settle_time(t, numpy.full_like(t, 1.351), 0, 10e-6, 1.35, 2e-3) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, 1.35 + 1e3 * t, 0, 10e-6, 1.35, 2e-3)


def test_window_may_end_on_a_rounded_last_time_point():
    t = numpy.linspace(0, 7.599999999999999e-05, 7601)
    assert measure.window_mean(t, 2 + 0 * t, 75e-6, 76e-6) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, 2 + 0 * t, 75e-6, 76.001e-6)


def test_tone_phasors_of_two_tones_on_a_drift():
    t = numpy.linspace(3e-6, 14e-6, 22001)
    y = (1.2 + 0.01 * (t - 3e-6) / 1e-5 + 2e-3 * numpy.cos(2 * math.pi * 1e5 * t + 0.7)
         + 5e-6 * numpy.sin(2 * math.pi * 2e7 * t))
    p = measure.tone_phasors(t, y, 4e-6, 14e-6, [1e5, 2e7, 1.95e7])
    assert abs(p[0]) == pytest.approx(2e-3, rel=1e-4)
    assert numpy.angle(p[0]) == pytest.approx(0.7, abs=1e-3)
    assert abs(p[1]) == pytest.approx(5e-6, rel=1e-3)
    assert numpy.angle(p[1]) == pytest.approx(-math.pi / 2, abs=1e-3)
    assert abs(p[2]) < 1e-9


@pytest.mark.parametrize("freqs,start,stop", [([1.5e5], 4e-6, 14e-6), ([1e5, 1e5], 4e-6, 14e-6),
                                              ([1e5], 4e-6, 16e-6), ([-1e5], 4e-6, 14e-6)])
def test_tone_phasors_need_whole_periods_inside_the_record(freqs, start, stop):
    t = numpy.linspace(3e-6, 14e-6, 1101)
    with pytest.raises(measure.MeasureError):
        measure.tone_phasors(t, numpy.sin(2 * math.pi * 1e5 * t), start, stop, freqs)


def test_tone_phasors_of_a_garbled_record_fail():
    t = numpy.linspace(0, 1e-5, 1001)
    y = numpy.cos(2 * math.pi * 1e6 * t)
    y[500] = numpy.nan
    with pytest.raises(measure.MeasureError):
        measure.tone_phasors(t, y, 0, 1e-5, [1e6])
    with pytest.raises(measure.MeasureError):
        measure.tone_phasors(t, y[:20], 0, 1e-5, [1e6])
    with pytest.raises(measure.MeasureError):
        measure.tone_phasors(t[::200], numpy.cos(2 * math.pi * 1e6 * t[::200]), 0, 1e-5, [1e6])
