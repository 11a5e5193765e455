"""Tests of the pole and zero fit"""

import math

import numpy as np
import pytest

from icecap import poles
from icecap.poles import Fit, PoleError

# loop bench grid: 20 points per decade from 1 Hz to 10 GHz
FREQUENCY = np.logspace(0, 10, 201)
TWO_PI = 2 * math.pi


def response(frequency, dc_gain, pole_list, zero_list=()):
    """dc_gain times the product of (1 - s/z) over the product of (1 - s/p), poles and zeros in rad/s."""
    s = 1j * TWO_PI * frequency
    value = dc_gain * np.ones_like(s)
    for pole in pole_list:
        value = value / (1 - s / pole)
    for zero in zero_list:
        value = value * (1 - s / zero)
    return value


def pair(natural_hz, quality):
    """Conjugate pole pair in rad/s from its natural frequency and Q."""
    upper = TWO_PI * natural_hz * complex(-1 / (2 * quality), math.sqrt(1 - 1 / (4 * quality ** 2)))
    return [upper, upper.conjugate()]


def worst_relative(found, expected):
    """Largest relative distance of matched values, both in magnitude order with pairs kept together."""
    expected = poles.expand(poles.halves(np.array(expected, dtype=complex)))
    assert len(found) == len(expected), f"found {len(found)} values, expected {len(expected)}"
    return float(np.max(np.abs(found - expected) / np.abs(expected)))


def hertz(values):
    return ", ".join(f"{value / TWO_PI:.6g}" for value in values)


# Recovery of known functions

TWO_POLE = (1e4, [-TWO_PI * 100, -TWO_PI * 5e6], [-TWO_PI * 50e6])
COMPLEX_PAIR = (1e3, [-TWO_PI * 1e3, *pair(1e6, 2.0)], [TWO_PI * 3e9])


@pytest.mark.parametrize("order", [2, 8])
def test_two_poles_and_zero_recovered(order):
    dc_gain, pole_list, zero_list = TWO_POLE
    result = poles.significant(poles.fit(FREQUENCY, response(FREQUENCY, dc_gain, pole_list, zero_list), order))
    pole_error = worst_relative(result.poles, pole_list)
    zero_error = worst_relative(result.zeros, zero_list)
    gain_error = abs(result.gain / dc_gain - 1)
    print(f"order {order}: poles {hertz(result.poles)} Hz, zero {hertz(result.zeros)} Hz, errors "
          f"{pole_error:.1e} {zero_error:.1e} {gain_error:.1e}, fit {result.error:.1e}")
    assert pole_error < 1e-3
    assert zero_error < 1e-3
    assert gain_error < 1e-3


def test_complex_pair_and_right_half_plane_zero_recovered():
    dc_gain, pole_list, zero_list = COMPLEX_PAIR
    result = poles.fit(FREQUENCY, response(FREQUENCY, dc_gain, pole_list, zero_list))
    pole_error = worst_relative(result.poles, pole_list)
    zero_error = worst_relative(result.zeros, zero_list)
    print(f"Q 2 pair and RHP zero: poles {hertz(result.poles)} Hz, zero {hertz(result.zeros)} Hz, "
          f"errors {pole_error:.1e} {zero_error:.1e}")
    assert result.zeros[0].real > 0
    assert pole_error < 1e-3
    assert zero_error < 1e-3
    assert result.gain == pytest.approx(dc_gain, rel=1e-3)


def test_zeros_of_proper_function_recovered():
    zero_list = [-TWO_PI * 1e5, -TWO_PI * 3e7]
    result = poles.fit(FREQUENCY, response(FREQUENCY, 10.0, [-TWO_PI * 1e3, -TWO_PI * 1e6], zero_list))
    zero_error = worst_relative(result.zeros, zero_list)
    print(f"as many zeros as poles: zeros {hertz(result.zeros)} Hz, error {zero_error:.1e}")
    assert zero_error < 1e-3


def test_pole_order_in_construction_does_not_matter():
    dc_gain, pole_list, zero_list = COMPLEX_PAIR
    first = poles.fit(FREQUENCY, response(FREQUENCY, dc_gain, pole_list, zero_list))
    second = poles.fit(FREQUENCY, response(FREQUENCY, dc_gain, pole_list[::-1], zero_list))
    pole_spread = float(np.max(np.abs(first.poles - second.poles) / np.abs(first.poles)))
    zero_spread = float(np.max(np.abs(first.zeros - second.zeros) / np.abs(first.zeros)))
    print(f"poles listed both ways: sorted results differ by {pole_spread:.1e} and {zero_spread:.1e}")
    assert len(first.poles) == len(second.poles) == 3
    assert pole_spread < 1e-6
    assert zero_spread < 1e-6


# Doublets

@pytest.mark.parametrize("spacing, removed", [(0.05, True), (0.095, True), (0.105, False), (0.15, False)])
def test_doublet_removed_below_cancel_distance(spacing, removed):
    doublet = -TWO_PI * 1e5
    pole_list = [-TWO_PI * 100, doublet, -TWO_PI * 5e6]
    result = poles.fit(FREQUENCY, response(FREQUENCY, 1e4, pole_list, [doublet * (1 + spacing)]))
    kept = poles.significant(result)
    print(f"pole and zero {spacing:.1%} apart: {len(kept.poles)} poles and {len(kept.zeros)} zeros kept")
    assert len(result.poles) == 3 and len(result.zeros) == 1
    assert len(kept.poles) == (2 if removed else 3)
    assert len(kept.zeros) == (0 if removed else 1)
    assert kept.error == result.error and kept.gain == result.gain


def test_doublet_takes_closest_zero_and_keeps_pairs_whole():
    upper = TWO_PI * 1e6 * complex(-0.3, 0.9)
    found = Fit(poles=np.array([-TWO_PI * 1e3, upper, upper.conjugate()]),
                zeros=np.array([-TWO_PI * 1.08e3, -TWO_PI * 1.02e3, upper * 1.03, upper.conjugate() * 1.03]),
                gain=10.0, error=1e-9)
    kept = poles.significant(found)
    print(f"closest zero to the real pole: {hertz(kept.zeros)} Hz left, pair cancelled as a pair")
    assert len(kept.poles) == 0
    assert kept.zeros == pytest.approx([-TWO_PI * 1.08e3])


# Garbled input

GARBLED = {
    "fewer than 3 points per pole": dict(frequency=FREQUENCY[:23], response=np.ones(23)),
    "falling frequency": dict(frequency=FREQUENCY[::-1], response=np.ones(201)),
    "repeated frequency": dict(frequency=np.r_[FREQUENCY[:100], FREQUENCY[99:200]], response=np.ones(201)),
    "zero frequency": dict(frequency=np.r_[0.0, FREQUENCY[1:]], response=np.ones(201)),
    "negative frequency": dict(frequency=np.r_[-1.0, FREQUENCY[1:]], response=np.ones(201)),
    "nan response": dict(frequency=FREQUENCY, response=np.r_[np.ones(100), np.nan, np.ones(100)]),
    "infinite response": dict(frequency=FREQUENCY, response=np.r_[np.ones(100), np.inf, np.ones(100)]),
    "zero response": dict(frequency=FREQUENCY, response=np.r_[np.ones(100), 0.0, np.ones(100)]),
    "shapes differ": dict(frequency=FREQUENCY, response=np.ones(200)),
    "order 0": dict(frequency=FREQUENCY, response=np.ones(201), order=0),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_fails(case):
    with pytest.raises(PoleError) as caught:
        poles.fit(**GARBLED[case])
    print(f"{case}: {caught.value}")
    assert "\n" not in str(caught.value)


def test_three_poles_at_order_one_fail():
    value = response(FREQUENCY, 1e4, [-TWO_PI * 100, -TWO_PI * 1e5, -TWO_PI * 1e8])
    with pytest.raises(PoleError, match="relative error") as caught:
        poles.fit(FREQUENCY, value, order=1)
    print(f"three poles at order 1: {caught.value}")


# Hand calculation

def test_unity_gain_frequency_from_fitted_poles():
    # With p2 = 10 p1 and A0 = sqrt(401 * 5), |H| = 1 at w = 20 p1: (1 + 20^2)(1 + 2^2) = 2005 = A0^2.
    first = TWO_PI * 1e3
    second = 10 * first
    dc_gain = math.sqrt(2005)
    result = poles.fit(FREQUENCY, response(FREQUENCY, dc_gain, [-first, -second]))

    # solve (1 + x/p1^2)(1 + x/p2^2) = A0^2 for x = w^2 with the fitted values
    fitted_first, fitted_second = np.abs(result.poles)
    a = 1 / (fitted_first * fitted_second) ** 2
    b = 1 / fitted_first ** 2 + 1 / fitted_second ** 2
    c = 1 - result.gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    print(f"unity gain at {unity / TWO_PI:.6g} Hz from the fit, {20 * first / TWO_PI:.6g} Hz from the worked case")
    assert unity == pytest.approx(20 * first, rel=0.01)
