"""Small-signal model against worked calculations"""

import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from icecap import design as record
from icecap import model, spice
from icecap.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "ldo_analog_rail" / "sizes.toml"
LIMITS = ROOT / "signoff" / "ldo_analog_rail.limits.toml"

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


def worked_kit(design):
    """The dynamic biasing's resistors at 1 Mohm and its capacitors left out, so that it carries no signal."""
    return {device.name: model.Passive(device.name, device.kind, device.pins,
                                       1e6 if device.kind == model.RESISTOR else 0.0)
            for device in design.devices if device.kind in (model.RESISTOR, model.CAPACITOR)}


def test_output_pole_and_gain_of_resistive_load_without_cc():
    print("worked case: Cc and the coupling capacitors removed, RLOAD and CLOAD only at VOUT")
    design = record.load(SIZES)
    loop = model.loop_gain(design, worked_bias(design), 500.0, 0.0, CLOAD, RLOAD, kit=worked_kit(design))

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


@pytest.mark.parametrize("roots", [
    (-1e2, -1e6, -1e9 + 9.95e9j, -1e9 - 9.95e9j, 3e11),
    (0, -5e3, -2e8),
    (-1e-3, -1e-2),
])
def test_roots_over_many_decades_and_at_zero(roots):
    import sympy

    print(f"roots of a polynomial built from {roots} rad/s")
    s = sympy.Symbol("s")
    polynomial = sympy.Poly(1, s, domain="QQ")
    for root in roots:
        if isinstance(root, complex) and root.imag < 0:
            continue
        if isinstance(root, complex):
            real, imaginary = sympy.Rational(root.real), sympy.Rational(root.imag)
            factor = sympy.Poly(s ** 2 - 2 * real * s + real ** 2 + imaginary ** 2, s, domain="QQ")
        else:
            factor = sympy.Poly(s - sympy.Rational(root), s, domain="QQ")
        polynomial *= factor
    found = model._roots(polynomial)
    assert len(found) == len(roots)
    assert list(np.abs(found)) == sorted(np.abs(found))
    for want in roots:
        assert np.min(np.abs(found - want)) <= 1e-12 * max(abs(want), 1.0)


@pytest.mark.parametrize("domain", ["ZZ", "QQ", "RR"])
def test_roots_whatever_the_domain_of_the_coefficients(domain):
    import sympy

    print(f"roots of 1000 s^2 + 110 s + 1 over {domain}")
    s = sympy.Symbol("s")
    found = model._roots(sympy.Poly(1000 * s ** 2 + 110 * s + 1, s, domain=domain))
    assert np.allclose(sorted(found.real), [-0.1, -0.01], rtol=1e-12)


def test_roots_of_a_constant_are_none():
    import sympy

    assert len(model._roots(sympy.Poly(7, sympy.Symbol("s")))) == 0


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


# Passives of the dynamic biasing

def coupled_design():
    """The committed design with two resistors (R1 and Rc) and three capacitors (C1, C2 and Cc)."""
    design = record.load(SIZES)
    kept = [device for device in design.devices if device.name not in ("R2", "R3", "RB1", "C3", "C4", "C5", "Ca")]
    return replace(design, devices=kept)


def coupled_kit():
    passive = lambda name, kind, pins, value, body=0.0: model.Passive(name, kind, pins, value, body)
    return {
        "R1": passive("R1", model.RESISTOR, {"p": "IBIAS", "n": "vx"}, 1e6, 20e-15),
        "C1": passive("C1", model.CAPACITOR, {"top": "vx", "bottom": "VIN"}, 40e-15),
        "C2": passive("C2", model.CAPACITOR, {"top": "vx", "bottom": "VOUT"}, 50e-15),
    }


def test_two_resistors_and_three_capacitors_build_their_elements():
    print("elements: R1, C1 and C2 beside Rc and Cc, with R1's body capacitance split between its ends")
    design = coupled_design()
    assert sum(device.kind == model.RESISTOR for device in design.devices) == 2
    assert sum(device.kind == model.CAPACITOR for device in design.devices) == 3
    branches = {element.name: element for element in
                model.elements(design, worked_bias(design), 500.0, 10e-12, CLOAD, kit=coupled_kit())}

    expected = {
        "G_R1": ("g", ("IBIAS", "vx"), 1e-6),
        "Cbody_R1_p": ("c", ("IBIAS", "VSS"), 10e-15),
        "Cbody_R1_n": ("c", ("vx", "VSS"), 10e-15),
        "C_C1": ("c", ("vx", "VIN"), 40e-15),
        "C_C2": ("c", ("vx", "VOUT"), 50e-15),
        "G_Rc": ("g", ("VOUT", "vc"), 1 / 500.0),
        "C_Cc": ("c", ("vg", "vc"), 10e-12),
    }
    for name, (kind, nodes, value) in expected.items():
        print(f"  {name}: {branches[name].nodes} {branches[name].value:.3g}")
        assert (branches[name].kind, branches[name].nodes) == (kind, nodes)
        assert branches[name].value == pytest.approx(value)


def test_shorted_rc_takes_its_body_capacitance_away():
    print("elements: a shorted Rc leaves no conductance and no body capacitance, and Cc lands on VOUT")
    design = coupled_design()
    kit = dict(coupled_kit(), Rc=model.Passive("Rc", model.RESISTOR, {"p": "VOUT", "n": "vc"}, 500.0, 4e-15))
    branches = {element.name: element for element in
                model.elements(design, worked_bias(design), 0.0, 10e-12, CLOAD, kit=kit)}
    assert not [name for name in branches if name.endswith("_Rc") or name.startswith("Cbody_Rc")]
    assert branches["C_Cc"].nodes == ("vg", "VOUT")


def test_missing_kit_value_fails_with_one_line():
    print("elements: a capacitor without a kit value stops with one line")
    design = coupled_design()
    kit = coupled_kit()
    del kit["C2"]
    with pytest.raises(ModelError, match="no kit value for cap_mim_m3_1 C2") as caught:
        model.elements(design, worked_bias(design), 500.0, 10e-12, CLOAD, kit=kit)
    assert "\n" not in str(caught.value)


def test_scaling_an_unknown_branch_fails_with_one_line():
    print("loop gain: a scale that names no branch stops with one line")
    design = coupled_design()
    with pytest.raises(ModelError, match="no branch C_C9") as caught:
        model.loop_gain(design, worked_bias(design), 500.0, 10e-12, CLOAD, kit=coupled_kit(), exact=False,
                        scale={"C_C9": 0.0})
    assert "\n" not in str(caught.value)


def test_capacitances_of_a_device():
    print("capacitances of a device: a transistor's pins, a capacitor, a resistor's body")
    design = coupled_design()
    branches = model.elements(design, worked_bias(design), 500.0, 10e-12, CLOAD, kit=coupled_kit())
    assert model.capacitances_of(branches, "C2") == ["C_C2"]
    assert model.capacitances_of(branches, "R1") == ["Cbody_R1_p", "Cbody_R1_n"]
    with pytest.raises(ModelError, match="no capacitance of M13"):
        model.capacitances_of(branches, "M13")


# Bias search with resistors

class SquareLaw:
    """Tables of an nfet that follows the square law in saturation, per um of width."""

    GAIN, THRESHOLD, MODULATION = 1e-4, 0.4, 0.1

    def __init__(self):
        self.corner = spice.Corner("stub", "tt", 1.8, 27.0)
        axis = np.linspace(0.0, 1.8, 37)
        self.table = SimpleNamespace(grid=SimpleNamespace(vgs=axis, vds=axis, vsb=axis))

    def figure(self, device, quantity, vgs, vds, vsb):
        over = max(vgs - self.THRESHOLD, 0.0)
        values = {"id": self.GAIN * over ** 2 * (1 + self.MODULATION * vds) + 1e-15,
                  "gm": 2 * self.GAIN * over * (1 + self.MODULATION * vds) + 1e-12,
                  "gds": self.GAIN * over ** 2 * self.MODULATION + 1e-12, "gmbs": 0.0}
        return values.get(quantity, 0.0)


def resistor_design(feed=True):
    """A diode MB9 fed from VREF by RB1, a net vz reached from vcn through R2 alone, and a bleeder at VOUT."""
    device = lambda name, kind, pins, w=1.0, l=1.0: record.Device(name, kind, pins, w, l)
    devices = [
        device("MB9", "nfet_01v8", {"d": "vcn", "g": "vcn", "s": "VSS", "b": "VSS"}),
        device("MB11", "nfet_01v8", {"d": "VOUT", "g": "vz", "s": "VSS", "b": "VSS"}),
        device("R2", "res_xhigh_po", {"p": "vcn", "n": "vz"}, w=0.35),
        device("RL", "res_xhigh_po", {"p": "VIN", "n": "VOUT"}, w=0.35),
    ]
    if feed:
        devices.append(device("RB1", "res_xhigh_po", {"p": "VREF", "n": "vcn"}, w=0.35))
    return record.Design("stub", record.PORTS, devices, Path("stub/sizes.toml"))


RESISTORS = {"RB1": 100e3, "R2": 1e6, "RL": 10e3}


def test_resistor_current_is_in_the_bias_search():
    print("bias: RB1 feeds the diode MB9 from VREF, vz follows vcn through R2, RL feeds VOUT")
    tables = SquareLaw()
    bias = model.solve_bias(resistor_design(), tables, 1e-5, resistors=RESISTORS)
    volts = bias.voltages
    law = lambda vgs, vds: SquareLaw.GAIN * (vgs - SquareLaw.THRESHOLD) ** 2 * (1 + SquareLaw.MODULATION * vds)
    through_rb1 = (model.VREF_V - volts["vcn"]) / RESISTORS["RB1"]
    through_rl = (1.8 - volts["VOUT"]) / RESISTORS["RL"]
    print(f"  vcn {volts['vcn']:.4f} V, vz {volts['vz']:.4f} V, VOUT {volts['VOUT']:.4f} V, "
          f"RB1 {through_rb1 * 1e6:.3f} uA, RL {through_rl * 1e6:.3f} uA")

    assert 0.5 < volts["vcn"] < model.VREF_V
    assert through_rb1 == pytest.approx(law(volts["vcn"], volts["vcn"]), rel=1e-6)
    assert volts["vz"] == pytest.approx(volts["vcn"], abs=1e-6)
    assert through_rl == pytest.approx(1e-5 + law(volts["vz"], volts["VOUT"]), rel=1e-6)


def test_bias_search_without_a_resistor_value_fails_with_one_line():
    print("bias: a resistor without a value stops with one line")
    values = dict(RESISTORS)
    del values["RB1"]
    with pytest.raises(ModelError, match="no value for resistor RB1") as caught:
        model.solve_bias(resistor_design(), SquareLaw(), 1e-5, resistors=values)
    assert "\n" not in str(caught.value)
    with pytest.raises(ModelError, match="resistor R2 is 'big' ohm"):
        model.solve_bias(resistor_design(), SquareLaw(), 1e-5, resistors=dict(RESISTORS, R2="big"))


def test_net_on_gates_alone_fails_with_one_line():
    print("bias: a gate net that no resistor or drain reaches stops with one line")
    design = resistor_design()
    design.devices = [device for device in design.devices if device.name != "R2"]
    with pytest.raises(ModelError, match="net vz has no DC path") as caught:
        model.solve_bias(design, SquareLaw(), 1e-5, resistors=RESISTORS)
    assert "\n" not in str(caught.value)


# Kit values

def test_passive_values_of_every_device(tmp_path):
    print("kit: every resistor and capacitor of the committed design at tt, scaled by its segments and copies")
    design = record.load(SIZES)
    tt = spice.corners(LIMITS)["tt"]
    kit = model.passive_values(design, tt, tmp_path)
    for name, found in kit.items():
        print(f"  {name}: {found.value:.4g}, body {found.body:.3g} F")
    assert set(kit) == {device.name for device in design.devices if device.kind in (model.RESISTOR, model.CAPACITOR)}

    # compare R1 and R3, segments of one length in the counts the design gives, and C1 and C2, one square each
    r1, r3 = design.device("R1"), design.device("R3")
    assert r1.l == r3.l
    assert kit["R3"].value / kit["R1"].value == pytest.approx(r3.series / r1.series, rel=1e-9)
    assert kit["R3"].body / kit["R1"].body == pytest.approx(r3.series / r1.series, rel=1e-9)
    assert 1e5 < kit["R1"].value < 1e7 and 0 < kit["R1"].body < 1e-12
    assert kit["C1"].value == pytest.approx(kit["C2"].value, rel=1e-9)
    assert 1e-13 < kit["C5"].value < 1e-11 and kit["C5"].body == 0

    # read Rc and Cc alone, as the sizer does
    pair = replace(design, devices=[design.device("Rc"), design.device("Cc")])
    assert model.passives(pair, tt, tmp_path / "pair") == (kit["Rc"].value, kit["Cc"].value)


def test_missing_passive_value_in_the_output_fails_with_one_line(tmp_path, monkeypatch):
    print("kit: an output without the value of C2 stops with one line naming it")
    design = coupled_design()
    tt = spice.corners(LIMITS)["tt"]
    printed = "value0 = 1e6\nbody0 = 2e-14\nvalue1 = 4e-14\nvalue3 = 2.7e2\nbody3 = 1e-15\nvalue4 = 1e-11\n"
    monkeypatch.setattr(spice, "batch", lambda *args, **options: printed)
    with pytest.raises(ModelError, match="no value for cap_mim_m3_1 C2") as caught:
        model.passive_values(design, tt, tmp_path)
    assert "\n" not in str(caught.value)

    print("kit: an output without the body capacitance of R1 stops with one line naming it")
    printed = printed.replace("value4", "value2 = 5e-14\nvalue4").replace("body0 = 2e-14\n", "")
    with pytest.raises(ModelError, match="no body capacitance for R1") as caught:
        model.passive_values(design, tt, tmp_path)
    assert "\n" not in str(caught.value)


def test_passives_need_rc_and_cc_by_name(tmp_path):
    print("kit: a design without a resistor named Rc stops with one line")
    design = record.load(SIZES)
    renamed = replace(design, devices=[replace(device, name="Rz") if device.name == "Rc" else device
                                       for device in design.devices])
    with pytest.raises(ModelError, match="needs a res_xhigh_po named Rc") as caught:
        model.passives(renamed, spice.corners(LIMITS)["tt"], tmp_path)
    assert "\n" not in str(caught.value)


# Roots that a change moves

def test_sensitivities_pair_each_root_in_either_order():
    print("sensitivities: a pole that moves as 1/C and one that stays, given in both orders")
    roots = [complex(-1e4), complex(-1e7)]
    moved = [complex(-1e4 / 1.01), complex(-1e7)]
    for before, after in ((roots, moved), (roots[::-1], moved[::-1]), (roots, moved[::-1])):
        found = dict(model.sensitivities(before, after, 0.01))
        assert found[complex(-1e4)] == pytest.approx(-1.0)
        assert found[complex(-1e7)] == pytest.approx(0.0)


def test_moved_roots_keep_a_sensitivity_just_past_half():
    print("moved roots: sensitivity 0.51 is kept, 0.49 is not")
    step = 0.01
    before = SimpleNamespace(roots=lambda: ([complex(-1e4), complex(-1e6)], [complex(-1e5)]))
    after = SimpleNamespace(roots=lambda: ([complex(-1e4 * (1 + step) ** -0.51), complex(-1e6 * (1 + step) ** -0.49)],
                                           [complex(-1e5 * (1 + step) ** 0.51)]))
    poles, zeros = model.moved_roots(before, after, step)
    assert [root for root, _ in poles] == [complex(-1e4)]
    assert [root for root, _ in zeros] == [complex(-1e5)]
    assert zeros[0][1] == pytest.approx(0.51)


@pytest.mark.parametrize("step", [0.0, -1.0, math.nan])
def test_sensitivity_of_no_change_fails_with_one_line(step):
    print(f"sensitivities: a change of {step} stops with one line")
    with pytest.raises(ModelError, match="gives no sensitivity"):
        model.sensitivities([complex(-1.0)], [complex(-1.0)], step)
