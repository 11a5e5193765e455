"""Check of Rc against gm1"""

import math
from pathlib import Path

import pytest

from icecap import rc_check
from icecap.rc_check import CheckError

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "ldo_analog_rail"


@pytest.mark.parametrize("product, inside", [(1.099, True), (1.101, False), (0.901, True), (0.899, False),
                                             (1.0, True), (1 / 40, False)])
def test_product_just_inside_and_outside_ten_percent(product, inside):
    gm1 = 2.1e-3
    found, verdict = rc_check.judge(product / gm1, gm1)
    assert found == pytest.approx(product)
    assert verdict is inside


@pytest.mark.parametrize("rc, gm1", [(math.nan, 2e-3), (-480.0, 2e-3), (480.0, 0.0), ("480", 2e-3), (480.0, None)])
def test_garbled_values_fail(rc, gm1):
    with pytest.raises(CheckError):
        rc_check.judge(rc, gm1)


def test_missing_netlist_exits_2(tmp_path, capsys):
    assert rc_check.main([str(tmp_path)]) == 2
    assert "no such netlist" in capsys.readouterr().err


def test_netlist_without_rc_exits_2(tmp_path, capsys):
    (tmp_path / "ldo_analog_rail.spice").write_text("* empty\n.subckt ldo_analog_rail VIN VOUT VSNS VREF IBIAS VSS\n.ends\n")
    assert rc_check.main([str(tmp_path), "--iload", "1e-4"]) == 2
    assert "no Rc element" in capsys.readouterr().err


def test_resistor_lines_move_onto_test_nodes(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("XRc_1 VOUT vc VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.53\n"
                       "XRc_2 VOUT vc VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.53\nXM1 VOUT vg VIN VIN pfet\n")
    lines = rc_check.resistor_lines(netlist).splitlines()
    assert lines[:2] == ["XRc_1_test rt_p rt_n 0 sky130_fd_pr__res_xhigh_po_5p73 L=0.53",
                         "XRc_2_test rt_p rt_n 0 sky130_fd_pr__res_xhigh_po_5p73 L=0.53"]


def test_built_design_passes(capsys):
    if not (BUILT / "ldo_analog_rail.spice").is_file():
        pytest.fail("build/ldo_analog_rail has no netlist; make it with `make design`")
    assert rc_check.main([str(BUILT)]) == 0
    assert "within 10% of 1" in capsys.readouterr().out


def test_least_load_is_that_of_the_sizer(tmp_path):
    (tmp_path / "prediction.json").write_text('{"conditions": {"iload_a": [0.001, 5e-05, 0.02]}}')
    assert rc_check.least_load(tmp_path) == 5e-05


@pytest.mark.parametrize("text, words", [
    (None, "missing, so the least load is not known; give --iload"),
    ('{"conditions": {}}', "no least load in conditions.iload_a"),
    ('{"conditions": {"iload_a": ["a"]}}', "no least load in conditions.iload_a"),
    ('{"conditions": {"iload_a": [0.0]}}', "is not a positive number"),
    ("{garbled", "no least load in conditions.iload_a"),
])
def test_missing_or_garbled_least_load_exits_2(tmp_path, capsys, text, words):
    (tmp_path / "ldo_analog_rail.spice").write_text((BUILT / "ldo_analog_rail.spice").read_text())
    if text is not None:
        (tmp_path / "prediction.json").write_text(text)
    assert rc_check.main([str(tmp_path)]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and words in lines[0]


def test_check_at_ten_times_the_least_load_fails(capsys):
    # gm1 grows with the load, so the Rc sized at 0.1 mA is far from 1/gm1 at 1 mA
    if not (BUILT / "ldo_analog_rail.spice").is_file():
        pytest.fail("build/ldo_analog_rail has no netlist; make it with `make design`")
    assert rc_check.main([str(BUILT), "--iload", "1e-3"]) == 1
    assert "at 1 mA" in capsys.readouterr().out


def test_short_segment_reads_as_in_the_cell(tmp_path):
    """Rc from the check's 10 mV about 1.2 V against an AC admittance at a 1.2 V operating point."""
    from icecap import spice
    netlist = tmp_path / "cell.spice"
    netlist.write_text("XRc VOUT vc VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.51\n")
    corner = spice.corners(ROOT / "signoff" / "ldo_analog_rail.limits.toml")["tt"]
    deck = ["one segment of Rc", spice.header(corner).rstrip("\n"), rc_check.resistor_lines(netlist),
            "vrc rt_p 0 1.205", "xac ap an 0 sky130_fd_pr__res_xhigh_po_5p73 L=0.51", "vap ap 0 dc 1.2 ac 1",
            "van an 0 dc 1.2", ".control", "op", "print -0.01/i(vrc)", "ac lin 1 1k 1k", "print 1/mag(i(vap))",
            ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    print("simulating one 0.51 um segment both ways")
    log = spice.batch(tmp_path, "run.sp", "one segment of Rc")
    values = [float(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith(("-0.01/i", "1/mag"))]
    assert len(values) == 2, log[-2000:]
    check, admittance = values
    print(f"Rc {check:.1f} ohm by the check, {admittance:.1f} ohm by AC at 1.2 V")
    assert check == pytest.approx(admittance, rel=0.01)
