"""Expressions 2 to 8 of the paper against worked values"""

import math

import pytest

from icecap import paper


def test_parallel():
    print("parallel resistances, an infinite one dropping out")
    assert paper.parallel(100.0, 100.0) == pytest.approx(50.0)
    assert paper.parallel(math.inf, 100.0) == 100.0
    assert paper.parallel(math.inf) == math.inf


def test_expressions_2_5_and_6():
    print("Rc = 1/gm, z1 = gm1/Cgd1, z2 = 1/(Rc Cc)")
    assert paper.expression_2(2e-3) == pytest.approx(500.0)
    assert paper.expression_5(1e-3, 1e-12) == pytest.approx(1e9)
    assert paper.expression_6(500.0, 10e-12) == pytest.approx(2e8)


def test_expression_3():
    print("phase margin: GBW at p2 with no zero gives 45 deg, with z2 at GBW 90 deg")
    assert paper.expression_3(1e6, 1e6, math.inf) == pytest.approx(45.0)
    assert paper.expression_3(1e6, 1e6, 1e6) == pytest.approx(90.0)
    assert paper.expression_3(1e6, 1e7, math.inf) == pytest.approx(90 - math.degrees(math.atan(0.1)))


def test_expression_4_has_no_dominant_pole():
    print("expression 4 as printed: A0 at DC, then a gain that rises again above the zeros")
    assert paper.expression_4(0, 1e4, 1e9, 1e8, 1e6) == 1e4

    # A0 p2 / (z1 z2) times the frequency, well above both zeros
    for omega in (1e11, 1e12):
        assert abs(paper.expression_4(1j * omega, 1e4, 1e9, 1e8, 1e6)) == pytest.approx(1e4 * 1e6 * omega / 1e17, rel=2e-2)


def test_expression_7_as_printed():
    print("p1 as printed, worked out step by step")
    rb, ro, gm, capacitance, cc = 1e6, 1e5, 1e-3, 1e-12, 10e-12

    # ro + (1 + gm ro) = 1e5 + 101, in parallel with 1e6
    node_b = 1 / (1 / 1e6 + 1 / 100101.0)
    # two R_B of 1e6 and 100101 in parallel, times ro1
    node_a = 1 / (2 / 1e6 + 1 / 100101.0) * 1e5
    # three capacitances, the Miller one (1 + 100) Cgd1, two more and Cc
    total = 3e-12 + 101e-12 + 1e-12 + 10e-12
    expected = -1 / (node_b * node_a * total)
    found = paper.expression_7(rb, rb, rb, ro, ro, ro, gm, gm, gm, capacitance, capacitance, capacitance,
                               capacitance, capacitance, cc)
    assert found == pytest.approx(expected, rel=1e-12)
    assert found < 0


def test_expression_8_as_printed():
    print("p2 as printed, worked out step by step")
    # into M2: (1e5 + 1e6 || 1e6 || (1e5 + 1e6) / 101) / 101
    inner = 1 / (2 / 1e6 + 101 / 1.1e6)
    into_m2 = (1e5 + inner) / 101
    resistance = 1 / (1 / 1e5 + 1 / 1e4 + 1 / into_m2)
    expected = 1 / (resistance * (100e-12 + 4e-12))
    found = paper.expression_8(1e5, 1e4, 1e5, 1e6, 1e6, 1e5, 1e6, 1e-3, 1e-3, 100e-12, 1e-12, 1e-12, 1e-12, 1e-12)
    assert found == pytest.approx(expected, rel=1e-12)
