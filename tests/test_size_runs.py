"""Sizer runs of several minutes"""

import subprocess
import sys
from dataclasses import replace

import pytest

from icecap import cli, design as record
from icecap import size, spec as specification, spice
from test_size import LIMITS, ROOT, SIZES, TABLES, icecap_size, spec_with, stops


def icecap_size_here(spec_path, tmp_path, capsys, monkeypatch, model_tables):
    """Run `icecap size` from the project's root in the test's process, so that a step of it can be replaced."""
    words = ["size", str(spec_path), "-o", str(tmp_path / "out"), "--tables", str(TABLES),
             "--model-tables", str(model_tables), "-j", "2"]
    monkeypatch.chdir(ROOT)
    capsys.readouterr()
    status = cli.main(words)
    output, errors = capsys.readouterr()
    print(f"icecap size on {spec_path.name}, run in the test's process, ended with status {status}")
    return subprocess.CompletedProcess([sys.executable, "-m", "icecap.cli", *words], status, output, errors)


# Rows judged before layout, which stop the sizer on the schematic runs or the model; the design's own tables
# are reused

def test_psrr_row_above_the_model_stops_and_leaves_nothing(tmp_path, monkeypatch, capsys, built_prediction):
    path = spec_with(tmp_path, r"^min = 40$", "min = 57")

    # Take the model's cases from what make design predicted for the committed design, because the psrr limit is
    # no input of the sizing. The stand-in checks that the sizer drew the committed design again.
    monkeypatch.setattr(size, "predict", built_prediction.predict)
    result = icecap_size_here(path, tmp_path, capsys, monkeypatch, TABLES / "ldo_analog_rail")
    stops(result, "psrr_10k (model)", "below 57")
    assert "taking the model's cases from build/ldo_analog_rail/prediction.json" in result.stdout
    assert not (tmp_path / "out" / ".staged").exists()


def test_larger_design_margin_misses_the_load_step_and_stops(tmp_path):
    # 30 deg of margin takes Cc to 10 units on vg and 20 on va, and the load step at tt on the schematic no longer
    # settles within 0.1 mV in its holds; with the split of Cc a margin of 12 deg still settles
    path = spec_with(tmp_path, r"^pm_margin_deg = .*$", "pm_margin_deg = 30")
    stops(icecap_size(path, tmp_path, model_tables=TABLES / "ldo_analog_rail"), "load_step.sp at tt",
          "not settled")


# A wider CLOAD range, through the sizer's steps up to the schematic runs; the model is left out, because it adds
# minutes and judges nothing that the range changes here

def test_wider_cload_range_is_printed_compensated_and_judged(tmp_path, capsys):
    path = spec_with(tmp_path, r"^cload_pf = .*$", "cload_pf = [0, 200]")
    spec = specification.load(path)
    corners = spice.corners(LIMITS)
    loads, cloads = size.loop_cases(spec)
    size.print_conditions(spec, corners, loads, cloads, size.check_conditions(spec, corners))
    assert "CLOAD        0, 100, 200 pF, the rows' points and the ends of 0 to 200 pF" in capsys.readouterr().out

    print("sizing for CLOAD up to 200 pF, then the load step on its schematic netlist")
    chosen = size.choices(spec)
    tables = size.Tables(TABLES, corners, {chosen[key] for key in chosen if key.endswith("_l")})
    sizer = size.Sizer(spec, tables, corners, tmp_path / "sizer")
    transistors, _ = sizer.size()
    design = sizer.couple(sizer.compensate(replace(transistors, name=spec.name)))
    assert sizer.cc_need["cload_f"] == pytest.approx(200e-12)
    committed = record.load(SIZES)
    for name in ("Cc", "Ca"):
        assert design.device(name).parallel > committed.device(name).parallel

    folder = tmp_path / "written"
    folder.mkdir()
    size.write_outputs(size.Sizing(design, {}, sizer.choice), folder, "spec.toml", folder / "sizes.toml")
    checks = size.load_step_checks(spec, folder / "ldo_analog_rail.spice", corners, tmp_path / "work", 2)
    assert "load step from 0.1 to 10 mA on the schematic netlist at 5 corners and CLOAD 0, 100, 200 pF" in \
        capsys.readouterr().out
    for check in checks:
        print(f"  {check.what} {check.value:.1f} at {check.corner}")
        assert check.margin > 0
    assert any("200pF" in check.corner for check in checks)
