"""Dynamic biasing cases"""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from icecap import size, spec as specification, spice
from icecap.size import SizingError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "ldo_analog_rail.toml"
SIZES = ROOT / "design" / "ldo_analog_rail" / "sizes.toml"
LIMITS = ROOT / "signoff" / "ldo_analog_rail.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"
TABLES = ROOT / "build" / "lut"

# C1 to C4 of the committed cell, each a single capacitor
COUPLING = ("XC1 ", "XC2 ", "XC3 ", "XC4 ")


def environment():
    return dict(os.environ, PYTHONPATH=str(ROOT / "src"))


def project(tmp_path, drop=()):
    """A copy of the project's sign-off configuration and testbenches, with the committed design netlisted into
    it, less the netlist lines that begin with a word of `drop`."""
    copy = tmp_path / "project"
    folder = copy / "build" / "ldo_analog_rail"
    folder.mkdir(parents=True)
    (copy / "signoff").mkdir()
    shutil.copytree(ROOT / "benches", copy / "benches")
    for name in ("ldo_analog_rail.toml", "ldo_analog_rail.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, copy / "signoff" / name)
    shutil.copy(SIZES, folder / "sizes.toml")

    print("netlisting the committed design")
    result = subprocess.run([sys.executable, "-m", "icecap.cli", "netlist", str(folder)], cwd=ROOT,
                            capture_output=True, text=True, env=environment())
    assert result.returncode == 0, result.stderr

    # drop the named devices
    netlist = folder / "ldo_analog_rail.spice"
    lines = netlist.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(drop)] if drop else lines
    assert len(lines) - len(kept) == len(drop)
    netlist.write_text("\n".join(kept) + "\n")
    return copy


def signoff_sim(copy, *words):
    command = ["signoff", "sim", "signoff/ldo_analog_rail.toml", *words, "--schematic", "--samples", "0",
               "--out", "out", "-j", "2"]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True, env=environment())
    print(result.stdout[-1500:])
    return result


def front(spec_path, tmp_path):
    """The sizer up to the coupling networks and the VREF check, as icecap size runs it before the model."""
    if not (TABLES / "sky130A_tt.npz").is_file():
        pytest.fail("build/lut has no tables; make them with `make lut`")
    spec = specification.load(spec_path)
    corners = spice.corners(LIMITS)
    chosen = size.choices(spec)
    tables = size.Tables(TABLES, corners, {chosen[key] for key in chosen if key.endswith("_l")})
    sizer = size.Sizer(spec, tables, corners, tmp_path / "sizer")
    size.check_conditions(spec, corners)
    print("sizing the transistors, Rc and Cc, then the coupling networks")
    transistors, _ = sizer.size()
    transistors = replace(transistors, name=spec.name)
    checks, _ = sizer.bias_checks(transistors)
    design = sizer.couple(sizer.compensate(transistors))
    checks.append(sizer.vref_check(design))
    size.stop_on(spec_path, checks)
    return sizer, design


def spec_with(tmp_path, pattern, replacement):
    text = SPEC.read_text()
    assert re.search(pattern, text, re.M), pattern
    path = tmp_path / "spec.toml"
    path.write_text(re.sub(pattern, replacement, text, count=1, flags=re.M))
    return path


# Line step rows in sign-off

def test_line_step_rows_run_at_every_corner(tmp_path):
    result = signoff_sim(project(tmp_path), "line_step", "--at", "iload=10m", "--at", "cload=0")
    assert "SIGNOFF ERROR" not in result.stdout + result.stderr
    assert len(re.findall(r"^line_step \S+ ", result.stdout, re.M)) == 5


@pytest.mark.xfail(strict=True, reason="with C1 to C4 removed the line step at ss_hot, 10 mA and 100 pF gives "
                                       "19.2 mV of undershoot against the 150 mV limit (10.2 mV with them), so both "
                                       "rows pass a cell whose dynamic biasing is dead")
def test_line_step_rows_catch_a_cell_without_coupling(tmp_path):
    copy = project(tmp_path, drop=COUPLING)
    result = signoff_sim(copy, "line_step", "--corner", "ss_hot", "--at", "iload=10m", "--at", "cload=100p")
    rows = re.findall(r"^row (line_step_\w+), (met|missed)", result.stdout, re.M)
    assert rows, result.stdout + result.stderr
    assert "missed" in [state for _, state in rows]


# Start-up at the crossings

def test_start_up_settles_at_the_slow_fast_hot_crossing(tmp_path):
    copy = project(tmp_path)
    corner = spice.corners(CROSSINGS)["sf_1v62_hot"]
    print("running the start-up testbench at sf_1v62_hot, 0.1 mA and no CLOAD")
    found = spice.run(copy / "benches" / "startup.sp", copy / "build" / "ldo_analog_rail" / "ldo_analog_rail.spice",
                      corner, tmp_path / "startup", {"iload": "0.1m", "cload": "0"},
                      post=["python3", "-m", "icecap.measure", "startup"])
    assert found["startup_settle_us"] <= 20


# Sizer choices and conditions

def test_share_of_cc_that_rings_stops_the_sizer(tmp_path):
    # With a fifth of Cc on vg the pole pair that Ca leaves near 30 MHz is no longer damped. Before the split of Cc
    # coupling_ratio = 2 rang past the limit, and with the split it no longer does.
    spec_path = spec_with(tmp_path, r"^cc_miller_share = .*$", "cc_miller_share = 0.2")
    sizer, design = front(spec_path, tmp_path)
    sizing = size.Sizing(replace(design, name="ldo_analog_rail"), {}, sizer.choice)
    folder = tmp_path / "written"
    folder.mkdir()
    size.write_outputs(sizing, folder, "spec.toml", folder / "sizes.toml")
    checks = size.ring_checks(sizer.spec, folder / "ldo_analog_rail.spice", sizer.corners, tmp_path / "work", 2)
    print(f"ring_excess {checks[0].value:.1f} % at {checks[0].corner} against {checks[0].limit:g} %")
    with pytest.raises(SizingError, match=r"ring_excess \(schematic\) is .* above 59.700 %"):
        size.stop_on(spec_path, checks)


def test_narrow_vin_range_is_sized(tmp_path):
    spec_path = spec_with(tmp_path, r"^vin_v = .*$", "vin_v = [1.78, 1.82]")
    _, design = front(spec_path, tmp_path)
    assert design.device("C3").w > 0


def test_vin_range_with_equal_ends_stops_on_the_condition(tmp_path):
    spec = specification.load(spec_with(tmp_path, r"^vin_v = .*$", "vin_v = [1.8, 1.8]"))
    with pytest.raises(SizingError, match=r"conditions\.vin_v"):
        size.check_conditions(spec, spice.corners(LIMITS))
