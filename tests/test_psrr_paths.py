"""Supply paths of the small-signal model"""

from pathlib import Path

import numpy as np
import pytest

from icecap import design as record
from icecap import model
from icecap import psrr_paths as paths
from icecap.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "ldo_analog_rail" / "sizes.toml"
CLOAD = 100e-12


def hand_bias(design):
    """Hand-set operating points with every pin capacitance, so that each group on VIN carries signal."""
    points = {}
    for device in design.devices:
        if device.kind not in model.MOS:
            continue
        gm = 2e-3 if device.name == "M1" else 1e-4
        values = {"id": 1e-6, "gm": gm, "gds": gm / 50, "gmbs": gm / 5, "cgs": 5e-13 if device.name == "M1" else 2e-14,
                  "cgd": 1e-14, "cgb": 1e-14, "cdb": 1e-14, "csb": 1e-14}
        points[device.name] = model.point(device.name, device.kind, device.pins, (0.5, 0.5, 0.0), values)
    return model.Bias({}, points, 1e-4, 1.8, 0)


def hand_kit(design):
    return {device.name: model.Passive(device.name, device.kind, device.pins,
                                       1e6 if device.kind == model.RESISTOR else 1e-13, 1e-15)
            for device in design.devices if device.kind in (model.RESISTOR, model.CAPACITOR)}


@pytest.fixture(scope="module")
def branches():
    design = record.load(SIZES)
    return paths.closed_loop(design, hand_bias(design), 500.0, 10e-12, CLOAD, hand_kit(design))


def test_parts_add_up_to_the_whole(branches):
    whole = paths.whole(branches)
    for groups in (paths.GROUPS, paths.FINE_GROUPS):
        print(f"parts of {len(groups)} groups against the whole")
        parts = paths.parts(branches, groups)
        assert set(parts) == {name for name, _ in groups}
        assert all(abs(part["VOUT"][1]) > 1e-6 * abs(whole["VOUT"][1]) for part in parts.values())
        for node in ("VOUT", "vg"):
            assert paths.check_sum(whole, parts, node) < 1e-9


def test_unselected_terminals_fall_to_the_rest(branches):
    print("M1 alone named, the other terminals on VIN in the rest")
    parts = paths.parts(branches, (("M1", ("M1",)),))
    assert set(parts) == {"M1", paths.REST}
    assert paths.check_sum(paths.whole(branches), parts) < 1e-9


def test_a_group_left_empty_fails(branches):
    print("a group of a device with no pin on VIN")
    with pytest.raises(ModelError, match="group 'M13' has no terminal on VIN") as error:
        paths.parts(branches, paths.GROUPS + (("M13", ("M13",)),))
    assert "\n" not in str(error.value)


def test_cut_removes_its_part(branches):
    whole = paths.whole(branches)
    for groups in (paths.GROUPS, paths.FINE_GROUPS):
        parts = paths.parts(branches, groups)
        for name in parts:
            print(f"cut of {name}")
            left = paths.cut(branches, name, groups)["VOUT"]
            expected = whole["VOUT"] - parts[name]["VOUT"]
            assert np.all(np.abs(left - expected) <= 1e-9 * np.abs(whole["VOUT"]))


def test_cut_of_an_unknown_group_fails(branches):
    print("cut of a group that is not there")
    with pytest.raises(ModelError, match="no group 'C9' to cut"):
        paths.cut(branches, "C9")


def test_sum_just_past_the_tolerance_fails(branches):
    whole = paths.whole(branches)
    parts = paths.parts(branches)
    first = next(iter(parts))
    for share, passes in ((0.5e-9, True), (2e-9, False)):
        print(f"whole off by {share:g} of itself")
        shifted = {name: dict(part) for name, part in parts.items()}
        shifted[first]["VOUT"] = parts[first]["VOUT"] + share * whole["VOUT"]
        if passes:
            assert paths.check_sum(whole, shifted) < 1e-9
        else:
            with pytest.raises(ModelError, match="add up to"):
                paths.check_sum(whole, shifted)


def test_sum_without_parts_or_with_a_zero_whole_fails(branches):
    print("no parts, then a whole of zero")
    whole = paths.whole(branches)
    with pytest.raises(ModelError, match="no parts"):
        paths.check_sum(whole, {})
    with pytest.raises(ModelError, match="zero or not finite"):
        paths.check_sum({"VOUT": np.zeros(2)}, paths.parts(branches))


def test_group_names_must_differ(branches):
    print("two groups of one name")
    with pytest.raises(ModelError, match="must differ"):
        paths.split(branches, (("M1", ("M1",)), ("M1", ("C1",))))


def study_script():
    import importlib.util

    spec = importlib.util.spec_from_file_location("psrr_paths_study", ROOT / "doc" / "psrr_paths.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


NETLIST = """.subckt ldo_analog_rail VIN VOUT VSNS VREF IBIAS VSS
XM1 VOUT vg VIN VIN sky130_fd_pr__pfet_01v8 L=0.18 W=1408 nf=128
XC1 vx VIN sky130_fd_pr__cap_mim_m3_1 W=3.99 L=3.99
XCc_1 vg vc sky130_fd_pr__cap_mim_m3_1 W=29.4 L=29.4
.ends
"""


def test_split_netlist_puts_each_group_on_its_port():
    print("netlist of M1 and C1 split into two ports")
    study = study_script()
    design = record.load(SIZES)
    text, ports = study.split_netlist(NETLIST, design, (("M1", ("M1",)), ("C1", ("C1",))))
    lines = text.splitlines()
    assert lines[0].split()[-3:] == ["VIN_1", "VIN_2", "VIN_QUIET"]
    assert "XM1 VOUT vg VIN_1 VIN_1" in text and "XC1 vx VIN_2" in text
    assert "ccutvin vg VIN_1 1e-21" in text and ports == {"M1": "VIN_1", "C1": "VIN_2"}


def test_split_netlist_with_an_empty_group_or_a_stray_instance_fails():
    study = study_script()
    design = record.load(SIZES)
    print("a group with no instance on VIN")
    with pytest.raises(SystemExit, match="group 'mirror' has no instance on VIN"):
        study.split_netlist(NETLIST, design, (("M1", ("M1",)), ("C1", ("C1",)), ("mirror", ("MB6",))))
    print("an instance on VIN in no group")
    with pytest.raises(SystemExit, match="XC1 is on VIN and in no group"):
        study.split_netlist(NETLIST, design, (("M1", ("M1",)),))


def test_loops_without_a_change_match_the_model():
    print("loop and Miller loop of the paths against the model's own")
    design = record.load(SIZES)
    bias, kit = hand_bias(design), hand_kit(design)
    for ours, theirs in ((paths.loop, model.loop_gain), (paths.inner_loop, model.inner_loop_gain)):
        found = ours(design, bias, 500.0, 10e-12, CLOAD, kit).values
        expected = theirs(design, bias, 500.0, 10e-12, CLOAD, kit=kit, exact=False).values
        assert np.allclose(found, expected, rtol=1e-9, atol=0)


# Section of the study in its document

def test_section_replaces_only_the_text_between_the_markers():
    print("section written between the two markers, headings one level down, title left to the document")
    study = study_script()
    document = f"# Title\n\nbefore\n\n{study.BEGIN}\nold text\n{study.END}\n\nafter\n"
    written = study.inserted(document, "# Study\n\n## Part\n\nnew text\n")
    assert written.startswith("# Title\n\nbefore\n\n") and written.endswith(f"{study.END}\n\nafter\n")
    assert "old text" not in written and "### Part" in written and "new text" in written
    assert "# Study" not in written


def test_committed_document_holds_one_section_of_the_study():
    study = study_script()
    text = (ROOT / "doc" / "dynamic_bias.md").read_text()
    assert text.count(study.BEGIN) == 1 and text.count(study.END) == 1


@pytest.mark.parametrize("document", ["no markers\n", "<!-- End of the section written by doc/psrr_paths.py. -->\n"
                                      "<!-- Begin of the section written by doc/psrr_paths.py. Edit the script, not "
                                      "this section. -->\n"])
def test_document_without_a_pair_of_markers_fails(document):
    with pytest.raises(SystemExit, match="no single pair of markers"):
        study_script().inserted(document, "# Study\n")
