import math

import pytest

from tolvane import filter as synthesis


def test_mason_third_order_is_the_planned_polynomial():
    transfer, gains = synthesis.allpole_transfer(3)
    k1, k2, k3 = gains
    s = synthesis.s
    expected = k1 * k2 * k3 / (s ** 3 + k3 * s ** 2 + k2 * k3 * s + k1 * k2 * k3)
    assert (transfer - expected).simplify() == 0, "feedback sign or loop structure wrong"


@pytest.mark.parametrize("order", [2, 3, 4, 5])
def test_butterworth_time_constants_rebuild_butterworth(order):
    coeffs = synthesis.butterworth(order)
    rebuilt = synthesis.denominator(order, synthesis.time_constants(coeffs))
    assert rebuilt == pytest.approx(coeffs, rel=1e-9), "feedback sign or time constants wrong"


def test_denominator_coefficients_are_all_positive():
    coeffs = synthesis.denominator(3, [2.0, 1.0, 0.5])
    assert coeffs == pytest.approx([1.0, 2.0, 2.0, 1.0]), "feedback sign: denominator is not 1 + 2s + 2s^2 + s^3"


def test_butterworth_polynomials():
    assert synthesis.butterworth(2) == pytest.approx([1.0, math.sqrt(2), 1.0])
    assert synthesis.butterworth(3) == pytest.approx([1.0, 2.0, 2.0, 1.0])


def test_third_order_ratio():
    taus = synthesis.time_constants(synthesis.butterworth(3))
    assert taus == pytest.approx([2.0, 1.0, 0.5]), "ratio 4:2:1 broken in the time constants"
    caps = synthesis.capacitors(3, 2.0e6, 193e-6)
    assert [c / caps[2] for c in caps] == pytest.approx([4.0, 2.0, 1.0]), "ratio 4:2:1 broken in the capacitors"


def test_capacitor_values_at_the_nominal_gm():
    caps = synthesis.capacitors(3, 2.0e6, 193e-6)
    assert caps[0] == pytest.approx(30.72e-12, rel=1e-3)
    assert caps[2] == pytest.approx(7.679e-12, rel=1e-3)


def test_alpha_beta_and_parasitic_enter_each_stage():
    caps = synthesis.capacitors(3, 2.0e6, 193e-6, alpha=[1.0, 0.9, 1.0], beta=[1.0, 1.0, 0.8],
                                parasitic=[0.0, 0.0, 0.5e-12])
    ideal = synthesis.capacitors(3, 2.0e6, 193e-6)
    assert caps[0] == pytest.approx(ideal[0])
    assert caps[1] == pytest.approx(0.9 * ideal[1])
    assert caps[2] == pytest.approx(0.8 * ideal[2] - 0.5e-12)


def test_response_of_ideal_capacitors_is_butterworth():
    caps = synthesis.capacitors(3, 2.0e6, 193e-6)
    h = synthesis.response([2.0e6], caps, 193e-6)
    assert abs(h[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_predistortion_restores_the_magnitude():
    excess = [2e-9, 2e-9, 3e-9]
    caps = synthesis.predistort(3, 2.0e6, 193e-6, excess=excess, front=17e-9)
    freqs = [0.5e6, 1.0e6, 2.0e6, 2.8e6]
    h = synthesis.response(freqs, caps, 193e-6, excess=excess, front=17e-9)
    for f, value in zip(freqs, h):
        ideal = 1 / math.sqrt(1 + (f / 2.0e6) ** 6)
        assert abs(value) == pytest.approx(ideal, rel=0.01)
    plain = synthesis.response([2.0e6], synthesis.capacitors(3, 2.0e6, 193e-6), 193e-6, excess=excess, front=17e-9)
    assert abs(abs(plain[0]) - 1 / math.sqrt(2)) > 0.02
