"""The n-th order allpole VDBA-C lowpass: synthesis, coefficients and capacitor values.

Stage i: i_z = alpha_i gm (v_p - v_n) into a grounded C_i, v_w = beta_i v_z.
p_1 = vin, p_i = w_(i-1), and every n is tied to the output w_n.
"""

import math

import numpy
import sympy

from .sfg import Graph

s = sympy.Symbol("s")


def allpole_graph(order):
    """The filter's signal-flow graph with symbolic stage gains k_i = alpha_i beta_i gm / C_i."""
    if order < 1:
        raise ValueError("order must be at least 1")
    gains = sympy.symbols(f"k1:{order + 1}", positive=True)
    graph = Graph()
    out = f"w{order}"
    previous = "vin"
    for i, k in enumerate(gains, start=1):
        graph.add(previous, f"z{i}", k / s)
        graph.add(out, f"z{i}", -k / s)
        graph.add(f"z{i}", f"w{i}", 1)
        previous = f"w{i}"
    return graph, gains


def allpole_transfer(order):
    graph, gains = allpole_graph(order)
    return graph.transfer("vin", f"w{order}"), gains


def denominator(order, time_constants):
    """Denominator coefficients, constant term first, for the given stage time constants."""
    transfer, gains = allpole_transfer(order)
    values = {k: 1 / t for k, t in zip(gains, time_constants)}
    numerator, denom = sympy.fraction(sympy.together(transfer.subs(values)))
    poly = sympy.Poly(sympy.expand(denom), s)
    scale = sympy.Poly(sympy.expand(numerator), s).eval(0)
    coeffs = [float(c / scale) for c in reversed(poly.all_coeffs())]
    return coeffs


def butterworth(order):
    """Butterworth denominator coefficients for w0 = 1, constant term first."""
    roots = [complex(-math.sin((2 * k - 1) * math.pi / (2 * order)),
                     math.cos((2 * k - 1) * math.pi / (2 * order))) for k in range(1, order + 1)]
    coeffs = numpy.real(numpy.poly(roots))[::-1]
    return [float(c) for c in coeffs]


def time_constants(coeffs):
    """Stage time constants t_i = d_i / d_(i-1), from denominator coefficients (constant first)."""
    if coeffs[0] == 0:
        raise ValueError("the denominator has no constant term")
    return [coeffs[i] / coeffs[i - 1] for i in range(1, len(coeffs))]


def capacitors(order, fc_hz, gm, alpha=None, beta=None, parasitic=None):
    """Capacitor values for cutoff fc_hz at transconductance gm, less each z node's parasitic C."""
    alpha = alpha or [1.0] * order
    beta = beta or [1.0] * order
    parasitic = parasitic or [0.0] * order
    w0 = 2 * math.pi * fc_hz
    taus = [t / w0 for t in time_constants(butterworth(order))]
    return [a * b * gm * t - cp for a, b, t, cp in zip(alpha, beta, taus, parasitic)]


def response(freqs_hz, caps, gm, alpha=None, beta=None, excess=None, front=None):
    """Complex response of the filter with per-stage excess delay (s) and an optional front pole (s)."""
    order = len(caps)
    alpha = alpha or [1.0] * order
    beta = beta or [1.0] * order
    excess = excess or [0.0] * order
    sj = 2j * math.pi * numpy.asarray(freqs_hz, dtype=float)
    # loops all touch the output, so Mason's formula reduces to P / (1 - sum of loops)
    stage = [a * b * gm / (sj * c) / (1 + sj * x) for a, b, c, x in zip(alpha, beta, caps, excess)]
    forward = numpy.ones_like(sj)
    for g in stage:
        forward = forward * g
    loops = numpy.zeros_like(sj)
    for i in range(order):
        product = numpy.ones_like(sj)
        for g in stage[i:]:
            product = product * g
        loops = loops - product
    h = forward / (1 - loops)
    if front:
        h = h / (1 + sj * front)
    return h


def predistort(order, fc_hz, gm, alpha=None, beta=None, parasitic=None, excess=None, front=None,
               iterations=40):
    """Capacitors whose response, with excess delays and the front pole, fits the Butterworth
    magnitude from 0.3 to 1.5 fc; the z node's parasitic C is taken off at the end."""
    ideal = capacitors(order, fc_hz, gm, alpha, beta)
    grid = numpy.linspace(0.3, 1.5, 25) * fc_hz
    target = numpy.abs(numpy.polyval(butterworth(order)[::-1], 1j * grid / fc_hz)) ** -1

    def residual(logc):
        h = response(grid, list(numpy.exp(logc)), gm, alpha, beta, excess, front)
        return numpy.log(numpy.abs(h)) - numpy.log(target)

    logc = numpy.log(ideal)
    for _ in range(iterations):
        r = residual(logc)
        jac = numpy.empty((len(grid), order))
        for j in range(order):
            step = numpy.zeros(order)
            step[j] = 1e-6
            jac[:, j] = (residual(logc + step) - r) / 1e-6
        delta = numpy.linalg.lstsq(jac, -r, rcond=None)[0]
        logc = logc + delta
        if numpy.max(numpy.abs(delta)) < 1e-10:
            break
    parasitic = parasitic or [0.0] * order
    return [c - cp for c, cp in zip(numpy.exp(logc), parasitic)]
