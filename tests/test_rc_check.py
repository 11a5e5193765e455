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
    assert rc_check.main([str(tmp_path)]) == 2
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
