"""Small-signal model against worked calculations"""

import math
from pathlib import Path

import numpy as np
import pytest

from icecap import design as record
from icecap import model
from icecap.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "ldo_analog_rail" / "sizes.toml"

# conductances of the worked case, in S
GM1, GDS1 = 2e-3, 1e-5
GM2, GM3 = 1e-4, 2e-4
G_IBIAS1 = 1e-6
G_IBIAS2, G_IBIAS3 = 1.5e-6, 0.5e-6
G_BLEEDER = 5e-6
RLOAD, CLOAD = 10e3, 100e-12


def worked_bias(design):
    """Hand-set operating points: no device capacitance, M2 and M3 without output conductance or body effect."""
    special = {
        "M1": (GM1, GDS1), "M2": (GM2, 1e-15), "M3": (GM3, 1e-15), "MB2": (1e-5, G_IBIAS1),
        "MB7": (1e-5, G_IBIAS2), "MB3": (1e-5, G_IBIAS3), "MB11": (1e-5, G_BLEEDER),
    }
    points = {}
    for device in design.devices:
        if device.kind not in model.MOS:
            continue
        gm, gds = special.get(device.name, (1e-4, 1e-6))
        values = {"id": 1e-6, "gm": gm, "gds": gds, "gmbs": 0.0, "cgs": 0.0, "cgd": 0.0, "cgb": 0.0, "cdb": 0.0,
                  "csb": 0.0}
        points[device.name] = model.point(device.name, device.kind, device.pins, (0.5, 0.5, 0.0), values)
    return model.Bias({}, points, 1e-4, 1.8, 0)


def test_output_pole_and_gain_of_resistive_load_without_cc():
    print("worked case: Cc removed, RLOAD and CLOAD only at VOUT")
    design = record.load(SIZES)
    loop = model.loop_gain(design, worked_bias(design), 500.0, 0.0, CLOAD, RLOAD)

    # stage gains: VSNS to vg through M2 and M3, vg to VOUT through M1 with the source of M2 loading VOUT
    first = GM2 * GM3 / (GM3 + G_IBIAS1) / (G_IBIAS2 + G_IBIAS3)
    output = GDS1 + G_BLEEDER + 1 / RLOAD + GM2
    second = GM1 / output
    poles, zeros = loop.roots()
    print(f"A0 {abs(loop.values[0]):.2f} against {first * second:.2f}, pole {abs(poles[0]):.4g} against "
          f"{output / CLOAD:.4g} rad/s")

    assert abs(loop.values[0]) == pytest.approx(first * second, rel=1e-4)
    assert len(poles) == 1 and len(zeros) == 0
    assert abs(poles[0]) == pytest.approx(output / CLOAD, rel=1e-6)


def test_pick_takes_poles_by_magnitude_in_either_order():
    print("pick: unequal poles given in both orders")
    low, high, third = -2 * math.pi * 1e3, -2 * math.pi * 1e6, -2 * math.pi * 1e8
    for poles in ([low, high, third], [third, high, low]):
        found = model.pick(np.array(poles, dtype=complex), np.array([], dtype=complex))
        assert (found["p1"], found["p2"], found["p3"]) == (low, high, third)


def test_pick_drops_a_doublet_and_keeps_a_pair_just_apart():
    print("pick: a pole-zero pair 9.9 % apart cancels, 10.1 % apart stays")
    low, middle, high = -1e3, -1e6, -1e8
    found = model.pick(np.array([low, middle, high], dtype=complex), np.array([middle * 1.099], dtype=complex))
    assert found["p2"] == high
    found = model.pick(np.array([low, middle, high], dtype=complex), np.array([middle * 1.101], dtype=complex))
    assert found["p2"] == middle


def test_pick_counts_a_complex_pair_once():
    print("pick: a complex pair is one p2")
    pair = complex(-1e6, 1e6)
    found = model.pick(np.array([-1e3, pair, pair.conjugate(), -1e9]), np.array([], dtype=complex))
    assert found["p2"] == pair and found["p3"] == -1e9


def test_nearest_zero_in_either_order():
    print("nearest: the zero closest on a log scale, in both orders")
    zeros = [complex(-1e6), complex(-3e7), complex(2e9)]
    assert model.nearest(zeros, -2e7) == -3e7
    assert model.nearest(list(reversed(zeros)), -2e7) == -3e7
    assert model.nearest([], -2e7) is None


@pytest.mark.parametrize("kind, simulated, inside, outside", [
    ("pm_deg", 50.0, 59.9, 60.1),
    ("pm_deg", 50.0, 40.1, 39.9),
    ("a0_db", 70.0, 72.99, 73.01),
    ("psrr_10k_db", 45.0, 42.01, 41.99),
    ("ugf_hz", 1e6, 1.299e6, 1.301e6),
    ("p2_hz", 1e6, 0.701e6, 0.699e6),
    ("z2_hz", 1e6, 1.299e6, 1.301e6),
])
def test_tolerance_just_inside_and_just_outside(kind, simulated, inside, outside):
    print(f"{kind}: {inside:g} passes and {outside:g} fails against {simulated:g}")
    assert model.within(kind, inside, simulated)[1]
    assert not model.within(kind, outside, simulated)[1]


def test_tolerance_fails_without_a_value():
    print("a missing or unknown figure never passes")
    assert model.within("p2_hz", None, 1e6) == (None, False)
    assert model.within("p2_hz", 1e6, math.nan) == (None, False)
    with pytest.raises(ModelError, match="no tolerance"):
        model.within("gain", 1.0, 1.0)


def test_paper_agreement_just_inside_and_outside():
    print("expressions: 19.9 % agrees, 20.1 % does not")
    assert abs(model.agreement(1.199, complex(-1.0))) <= model.AGREEMENT
    assert abs(model.agreement(1.201, complex(-1.0))) > model.AGREEMENT
    assert abs(model.agreement(-0.801, complex(-1.0))) <= model.AGREEMENT
    assert abs(model.agreement(0.799, complex(1.0))) > model.AGREEMENT
    assert model.agreement(1.0, None) is None


@pytest.mark.parametrize("values, message", [
    ({"gm": 1e-4}, "has no id"),
    ({"id": 1e-6, "gm": "1e-4"}, "gm is '1e-4', not a number"),
    ({"id": 1e-6, "gm": math.nan}, "gm is nan"),
    ({"id": 1e-6, "gm": -1e-4}, "gm is -0.0001, not positive"),
    ({"id": 1e-6, "gm": 1e-4, "cgs": -1e-15}, "cgs is -1e-15, below zero"),
])
def test_garbled_operating_point_fails_with_one_line(values, message):
    print(f"operating point {values}: {message}")
    full = {"id": 1e-6, "gm": 1e-4, "gds": 1e-6, "gmbs": 0.0, "cgs": 0.0, "cgd": 0.0, "cgb": 0.0, "cdb": 0.0,
            "csb": 0.0}
    full.update(values)
    if "id" not in values:
        del full["id"]
    with pytest.raises(ModelError, match=message) as caught:
        model.point("M9", "nfet_01v8", {"d": "a", "g": "b", "s": "VSS", "b": "VSS"}, (0.5, 0.5, 0.0), full)
    assert "\n" not in str(caught.value)


def test_inner_loop_margin_of_a_gain_that_starts_below_one():
    print("margins: a band-pass loop crossing 1 twice, and one that never does")
    frequencies = np.logspace(0, 10, 201)
    s = 2j * math.pi * frequencies
    corner = 2 * math.pi * 1e6
    gain = 10 * (s / corner) / (1 + s / corner) ** 2
    ugf, margin = model.margins(frequencies, gain)

    # crossings where 10 x / (1 + x^2) = 1 with x = f / 1 MHz, the upper one at x = 5 + sqrt(24)
    assert ugf == pytest.approx(1e6 * (5 + math.sqrt(24)), rel=2e-2)
    assert margin == pytest.approx(180 - abs(math.degrees(math.pi / 2 - 2 * math.atan(5 + math.sqrt(24)))), abs=1.0)
    assert model.margins(frequencies, gain / 100) == (None, None)
    with pytest.raises(ModelError):
        model.margins(frequencies[::-1], gain)


def test_halved_pass_keeps_the_design():
    print("the half-pass copy halves M1 only")
    design = record.load(SIZES)
    half = model.halved_pass(design)
    assert half.device("M1").nf == design.device("M1").nf // 2
    assert design.device("M1").nf == 128
    assert [device.nf for device in half.devices if device.name != "M1"] == \
        [device.nf for device in design.devices if device.name != "M1"]


def paper_case(apart, **errors):
    case = {"corner": "tt", "iload_ma": 0.1, "cload_pf": 100.0, "apart": apart}
    case.update({f"paper_{name}_error": errors.get(name, 0.0) for name in ("z1", "z2", "p1", "p2")})
    return case


@pytest.mark.parametrize("case, used", [
    (paper_case(True, p2=0.199), "expressions: within 20%"),
    (paper_case(True, p2=0.201), "model: an expression misses"),
    (paper_case(True, z1=-0.201), "model: an expression misses"),
    (paper_case(True, z2=None), "model: an expression misses"),
    (paper_case(False), "model: poles not 10 times apart"),
])
def test_paper_table_says_which_figures_are_used(case, used):
    assert used in model.paper_table([case]).splitlines()[1]
