"""Figures of the channel from simulated responses."""

import math

import numpy

from .filter import butterworth


class MeasureError(Exception):
    pass


def _check_axis(x, name):
    x = numpy.real(numpy.asarray(x, dtype=complex if numpy.iscomplexobj(x) else float))
    if len(x) < 2:
        raise MeasureError(f"{name}: fewer than two points")
    if numpy.any(numpy.diff(x) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")
    return x


def gain_db(h):
    return 20 * numpy.log10(numpy.abs(h))


def dc_gain_db(freqs, h):
    return float(gain_db(h)[0])


def cutoff_hz(freqs, h, drop_db=3.0103):
    """First frequency (Hz) where the gain falls drop_db under its value at the lowest frequency;
    log-frequency interpolation between points."""
    f = _check_axis(freqs, "frequency")
    g = gain_db(h)
    level = g[0] - drop_db
    below = numpy.nonzero(g < level)[0]
    if not len(below):
        raise MeasureError("the response never falls 3 dB in the swept range")
    k = below[0]
    if k == 0:
        raise MeasureError("the response starts below its own reference")
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = g[k - 1], g[k]
    return math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def gain_at_db(freqs, h, at_hz):
    """Gain (dB) at a frequency relative to the lowest-frequency gain, log interpolated."""
    f = _check_axis(freqs, "frequency")
    if not f[0] <= at_hz <= f[-1]:
        raise MeasureError(f"{at_hz:g} Hz is outside the swept {f[0]:g} .. {f[-1]:g} Hz")
    g = gain_db(h)
    return float(numpy.interp(math.log(at_hz), numpy.log(f), g) - g[0])


def attenuation_db(freqs, h, at_hz):
    return -gain_at_db(freqs, h, at_hz)


def butterworth_db(at_hz, fc_hz, order=3):
    coeffs = butterworth(order)
    value = numpy.polyval(coeffs[::-1], 1j * at_hz / fc_hz)
    return float(-20 * math.log10(abs(value)))


def gain_error_db(freqs, h, at_hz, fc_hz=2.0e6, order=3):
    """Gain at at_hz relative to DC, minus the ideal Butterworth's at the nominal cutoff."""
    return gain_at_db(freqs, h, at_hz) - butterworth_db(at_hz, fc_hz, order)


def _last_periods(time, signal, f0_hz, periods, samples_per_period):
    t = _check_axis(time, "time")
    y = numpy.asarray(signal, dtype=float)
    if len(y) != len(t):
        raise MeasureError("time and signal differ in length")
    span = periods / f0_hz
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise MeasureError(f"the record is {t[-1] - t[0]:g} s, {periods} periods need {span:g} s")
    n = periods * samples_per_period
    grid = t[-1] - span + numpy.arange(n) * span / n
    return numpy.interp(grid, t, y)


def harmonics(time, signal, f0_hz, periods, count=9, samples_per_period=256):
    """Mean and peak amplitudes of the fundamental and its harmonics up to count, over the last
    whole periods of a transient, resampled on a uniform grid."""
    uniform = _last_periods(time, signal, f0_hz, periods, samples_per_period)
    spectrum = 2 * numpy.abs(numpy.fft.rfft(uniform - uniform.mean())) / len(uniform)
    amplitudes = [float(spectrum[k * periods]) for k in range(1, count + 1) if k * periods < len(spectrum)]
    return float(uniform.mean()), amplitudes


def thd_dbc(time, signal, f0_hz, periods, harmonics_count=9, samples_per_period=256):
    """THD of the last whole periods of a transient."""
    _, amplitudes = harmonics(time, signal, f0_hz, periods, harmonics_count, samples_per_period)
    fundamental, rest = amplitudes[0], amplitudes[1:]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return float(10 * math.log10(sum(a * a for a in rest) / fundamental ** 2))


def integrated_noise(freqs, density, f_low, f_high):
    """RMS of a noise density (V/rtHz) integrated from f_low to f_high (trapezoids in V^2)."""
    f = _check_axis(freqs, "frequency")
    if f_low < f[0] * (1 - 1e-9) or f_high > f[-1] * (1 + 1e-9):
        raise MeasureError(f"band {f_low:g} .. {f_high:g} Hz is outside {f[0]:g} .. {f[-1]:g} Hz")
    power = numpy.abs(numpy.asarray(density)) ** 2
    inside = (f >= f_low) & (f <= f_high)
    fx = numpy.concatenate(([f_low], f[inside], [f_high]))
    px = numpy.interp(fx, f, power)
    return float(math.sqrt(numpy.trapezoid(px, fx) if hasattr(numpy, "trapezoid") else numpy.trapz(px, fx)))


def farthest(values, target):
    """The value farthest from target (the first of equals)."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values, key=lambda v: abs(v - target))


def incremental_slopes(x, y):
    x = _check_axis(x, "sweep")
    y = numpy.asarray(y, dtype=float)
    return numpy.diff(y) / numpy.diff(x)


def level_db(freqs, h, at_hz):
    """Absolute gain (dB) at a frequency, log interpolated."""
    f = _check_axis(freqs, "frequency")
    if not f[0] <= at_hz <= f[-1]:
        raise MeasureError(f"{at_hz:g} Hz is outside the swept {f[0]:g} .. {f[-1]:g} Hz")
    return float(numpy.interp(math.log(at_hz), numpy.log(f), gain_db(h)))


def tian_loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the return ratios of a voltage and a current injection at one break point
    (Middlebrook's double injection as Tian arranged it)."""
    tv = numpy.asarray(voltage_ratio, dtype=complex)
    ti = numpy.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError("the two injections differ in length")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freqs, loop):
    """(phase margin in degrees, unity-gain frequency in Hz) at the first fall of |T| through 1;
    the phase is unwrapped from the lowest frequency, where T must be above 1 and near 0 degrees."""
    f = _check_axis(freqs, "frequency")
    t = numpy.asarray(loop, dtype=complex)
    if len(t) != len(f):
        raise MeasureError("frequency and loop gain differ in length")
    magnitude = gain_db(t)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(t)))
    if magnitude[0] <= 0:
        raise MeasureError("the loop gain is not above 1 at the lowest frequency")
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain starts at {phase[0]:.1f} degrees: positive feedback or a sign slip")
    below = numpy.nonzero(magnitude <= 0)[0]
    if not len(below):
        raise MeasureError("the loop gain never falls to 1 in the swept range")
    k = below[0]
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    share = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    crossing = x0 + share * (x1 - x0)
    return 180 + float(phase[k - 1] + share * (phase[k] - phase[k - 1])), math.exp(crossing)


def gain_margin(freqs, loop):
    """(gain margin in dB, frequency in Hz) where the phase of T, unwrapped from the lowest
    frequency, first falls through -180 degrees: minus |T| in dB there, log interpolated."""
    f = _check_axis(freqs, "frequency")
    t = numpy.asarray(loop, dtype=complex)
    if len(t) != len(f):
        raise MeasureError("frequency and loop gain differ in length")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(t)))
    if phase[0] <= -180:
        raise MeasureError(f"the loop gain starts at {phase[0]:.1f} degrees")
    below = numpy.nonzero(phase <= -180)[0]
    if not len(below):
        raise MeasureError("the phase never reaches -180 degrees in the swept range")
    k = below[0]
    share = (phase[k - 1] + 180) / (phase[k - 1] - phase[k])
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    magnitude = gain_db(t)
    return -float(magnitude[k - 1] + share * (magnitude[k] - magnitude[k - 1])), math.exp(x0 + share * (x1 - x0))


def _record(time, signal):
    t = _check_axis(time, "time")
    y = numpy.asarray(signal, dtype=float)
    if y.shape != t.shape:
        raise MeasureError("time and signal differ in length")
    if not numpy.all(numpy.isfinite(y)):
        raise MeasureError("the signal holds a value that is not a number")
    return t, y


def _window(t, y, start, stop):
    """Samples inside [start, stop] with both ends interpolated. The ends may lie a billionth of the
    record outside it, since simulators print the last time point rounded."""
    slack = 1e-9 * (t[-1] - t[0])
    if not (t[0] - slack <= start < stop <= t[-1] + slack):
        raise MeasureError(f"window {start:g} .. {stop:g} s is not inside the record {t[0]:g} .. {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    tw = numpy.concatenate(([start], t[inside], [stop]))
    return tw, numpy.interp(tw, t, y)


def _whole_periods(start, stop, period):
    if period is None:
        return
    count = (stop - start) / period
    if count < 1 - 1e-6 or abs(count - round(count)) > 1e-6:
        raise MeasureError(f"window {start:g} .. {stop:g} s is not a whole number of {period:g} s periods")


def window_mean(time, signal, start, stop, period=None):
    """Mean of a sampled signal over [start, stop], by trapezoids; with a period, the window must hold
    whole periods."""
    t, y = _record(time, signal)
    _whole_periods(start, stop, period)
    tw, yw = _window(t, y, start, stop)
    return float(numpy.sum((yw[1:] + yw[:-1]) * numpy.diff(tw)) / 2 / (stop - start))


def window_drift(time, signal, start, stop, period=None):
    """Mean over the second half of a window minus the mean over its first half."""
    middle = (start + stop) / 2
    return window_mean(time, signal, middle, stop, period) - window_mean(time, signal, start, middle, period)


def window_extremes(time, signal, start, stop):
    t, y = _record(time, signal)
    _, yw = _window(t, y, start, stop)
    return float(yw.min()), float(yw.max())


def worst_deviation(time, signal, start, stop, target):
    """The signed deviation from target of largest size inside the window."""
    low, high = window_extremes(time, signal, start, stop)
    return farthest([low - target, high - target], 0.0)


def slope_through_origin(x, y):
    """Least-squares slope of y = k x."""
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if x.shape != y.shape or not len(x):
        raise MeasureError("no points, or x and y differ in length")
    weight = float(numpy.dot(x, x))
    if weight == 0:
        raise MeasureError("every x is zero")
    return float(numpy.dot(x, y)) / weight


def settle_time(time, signal, start, stop, final, tolerance):
    """Time from start until the signal stays within tolerance of final up to stop (interpolated
    at the last exit from the band); an error when it is outside at stop."""
    t, y = _record(time, signal)
    tw, yw = _window(t, y, start, stop)
    outside = numpy.nonzero(numpy.abs(yw - final) > tolerance)[0]
    if not len(outside):
        return 0.0
    k = outside[-1]
    if k == len(yw) - 1:
        raise MeasureError(f"the signal is {yw[-1] - final:+.4g} from its final level at {stop:g} s, "
                           f"outside +/-{tolerance:g}")
    edge = final + tolerance if yw[k] > final else final - tolerance
    crossing = tw[k] + (edge - yw[k]) * (tw[k + 1] - tw[k]) / (yw[k + 1] - yw[k])
    return float(crossing - start)


def tone_phasors(time, signal, start, stop, freqs):
    """Complex amplitude P of each tone in [start, stop], the window a whole number of periods of
    every tone: the signal's part at f is Re(P exp(j 2 pi f t)). Least squares on the samples, with
    a constant and a straight line beside the tones so that a slow drift stays out of them."""
    t, y = _record(time, signal)
    freqs = numpy.asarray(freqs, dtype=float)
    if not len(freqs) or numpy.any(freqs <= 0) or len(set(freqs)) != len(freqs):
        raise MeasureError("tones: none, one not above zero, or one given twice")
    for f in freqs:
        _whole_periods(start, stop, 1 / f)
    tw, yw = _window(t, y, start, stop)
    samples = len(tw) - 2
    if samples < 4 * stop * freqs.max() - 4 * start * freqs.max():
        raise MeasureError(f"{samples} samples in the window: fewer than four a period of {freqs.max():g} Hz")
    phase = 2 * math.pi * numpy.outer(tw - start, freqs)
    centre = (tw - (start + stop) / 2) / (stop - start)
    columns = numpy.column_stack([numpy.ones_like(tw), centre, numpy.cos(phase), numpy.sin(phase)])
    coeffs = numpy.linalg.lstsq(columns, yw, rcond=None)[0]
    cosine, sine = coeffs[2:2 + len(freqs)], coeffs[2 + len(freqs):]
    return (cosine - 1j * sine) * numpy.exp(-2j * math.pi * freqs * start)
