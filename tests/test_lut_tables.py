"""The default device tables of build/lut against second simulations"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from icecap import lut, lut_build, lut_check, spice

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "lut"
TEMPS = (-40.0, 27.0, 125.0)

# The schematic writes a device as one instance of nf fingers with nrd and nrs of 0.29/W, where extraction writes
# one instance a finger with the kit's 0.14/w. signoff/pending lists the difference as icecap:netlist:device_form.
SCHEMATIC_TOLERANCE = 0.02


def default_grid(corner):
    return lut.Grid(corner, lut.DEVICES, lut.LENGTHS, lut.WIDTHS, TEMPS)


@pytest.fixture(scope="module", params=lut.CORNERS)
def checked(request):
    corner = request.param
    if not lut.table_path(FOLDER, corner).is_file():
        pytest.fail(f"{lut.table_path(FOLDER, corner)} is missing; make lut builds it")
    table = lut.load(corner, FOLDER, default_grid(corner))
    header = spice.header(spice.Corner(corner, corner, 1.8, 27.0))
    folder = ROOT / "build" / "test-lut" / corner
    return corner, table, lut_check.run(table.grid, table.arrays, header, folder)


def test_table_matches_the_kit_and_the_default_grid(checked):
    corner, table, _ = checked
    assert table.grid == default_grid(corner)
    assert table.meta["model_hash"] == lut.model_hash(lut.model_files(corner))


def test_second_simulation_agrees(checked):
    corner, _, comparisons = checked
    assert len(comparisons) == len(lut.DEVICES) * len(lut.LENGTHS) * len(lut.WIDTHS) * (11 + 8 + 5 + 3)
    failed = [item.describe() for item in comparisons if not item.ok]
    assert not failed, failed[0]


def test_recorded_checks_are_those_of_the_rerun(checked):
    corner, table, comparisons = checked
    recorded = {(entry["device"], entry["length"], entry["width"], entry["figure"], entry["bias"]): entry["second"]
                for entry in table.meta["checks"]}
    for item in comparisons:
        key = (item.device, item.length, item.width, item.figure, item.bias)
        assert recorded[key] == pytest.approx(item.second, rel=1e-9)


# Second simulations of lone instances off the grid and of sized devices, at tt

def simulate(cases, folder):
    """Drain current and gm of lone devices (device, L, W total, fingers, VGS, VDS, VSB), magnitudes."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["lone instances", spice.header(spice.Corner("tt", "tt", 1.8, 27.0)), spice.ITERATIONS]
    for index, (device, length, width, fingers, vgs, vds, vsb) in enumerate(cases):
        if device.startswith("p"):
            levels = {"s": 1.8, "g": 1.8 - vgs, "d": 1.8 - vds, "b": 1.8 + vsb}
        else:
            levels = {"s": 0.0, "g": vgs, "d": vds, "b": -vsb}
        lines += [f"v{pin}{index} {pin}{index} 0 {levels[pin]:.9g}" for pin in "gdsb"]
        nodes = f"d{index} g{index} s{index} b{index}"
        lines += [lut_check.instance(f"x{index}_{finger}", nodes, device, length, width / fingers)
                  for finger in range(fingers)]
    control = [".control", "set filetype=binary", "op", "write op.raw"]
    control += [f"alter @vg{index}[acmag]=1" for index in range(len(cases))]
    control += ["ac lin 1 1e5 1e5", "write ac.raw", ".endc", ".end"]
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "lone.sp").write_text("\n".join(lines + control) + "\n")
    result = subprocess.run(["ngspice", "-b", "lone.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-500:]
    point, _ = spice.read_raw(folder / "op.raw", 1)
    small, _ = spice.read_raw(folder / "ac.raw", 1)
    return [(abs(point[f"i(vd{index})"][0]), float(np.real(-small[f"i(vd{index})"][0]))) for index in range(len(cases))]


@pytest.fixture(scope="module")
def typical():
    if not lut.table_path(FOLDER, "tt").is_file():
        pytest.fail(f"{lut.table_path(FOLDER, 'tt')} is missing; make lut builds it")
    return lut.load("tt", FOLDER)


OFF_GRID = [
    ("nfet_01v8", 0.5, 1.0, 0.4125, 0.925, 0.15),
    ("nfet_01v8", 0.15, 8.0, 0.8125, 0.425, 0.45),
    ("pfet_01v8", 1.0, 1.0, 0.9625, 1.325, 0.0),
    ("pfet_01v8", 0.15, 8.0, 0.5375, 0.075, 0.75),
    ("nfet_01v8", 0.15, 8.0, 1.2, 0.075, 0.0),
    ("pfet_01v8", 0.5, 8.0, 1.2, 0.075, 0.0),
    ("nfet_01v8", 0.5, 1.0, 0.6, 0.075, 0.45),
]


def test_look_up_between_grid_points_against_lone_instances(typical, tmp_path):
    measured = simulate([(device, length, width, 1, vgs, vds, vsb) for device, length, width, vgs, vds, vsb in OFF_GRID],
                        tmp_path)
    for (device, length, width, vgs, vds, vsb), (current, gm) in zip(OFF_GRID, measured):
        where = f"{device} L {length} W {width} at {vgs}, {vds}, {vsb} V"
        assert typical.value(device, "id", length, width, 27.0, vgs, vds, vsb) * width == pytest.approx(current, rel=0.02), where
        assert typical.value(device, "gm", length, width, 27.0, vgs, vds, vsb) * width == pytest.approx(gm, rel=0.02), where
        assert typical.value(device, "gm_id", length, width, 27.0, vgs, vds, vsb) == pytest.approx(gm / current, rel=0.01), where


SIZED = [
    ("nfet_01v8", 0.5, 1.0, 15.0, 20e-6, 0.6, 0.0),
    ("nfet_01v8", 1.0, 8.0, 22.0, 50e-6, 0.9, 0.3),
    ("pfet_01v8", 0.15, 8.0, 10.0, 1e-3, 0.3, 0.0),
]


def test_sized_devices_carry_their_current_at_their_gm_id(typical, tmp_path):
    sizings = [typical.size(device, length, width, 27.0, gm_id, current, vds, vsb)
               for device, length, width, gm_id, current, vds, vsb in SIZED]
    measured = simulate([(device, length, found.width, found.fingers, found.vgs, vds, vsb)
                         for (device, length, width, gm_id, current, vds, vsb), found in zip(SIZED, sizings)], tmp_path)
    for (device, length, width, gm_id, current, vds, vsb), found, (carried, gm) in zip(SIZED, sizings, measured):
        where = f"{device} L {length}, {found.fingers} fingers of {width} um at VGS {found.vgs:.4f} V"
        assert carried == pytest.approx(current, rel=0.01), where
        assert gm / carried == pytest.approx(found.gm_id, rel=0.02), where
        assert found.gm_id == pytest.approx(gm_id, rel=0.1), where


def schematic_line(name, nodes, device, length, width, fingers):
    """A device as the schematic netlist writes it, with the geometry of the kit's xschem symbol."""
    finger = width / fingers
    shape = {"ad": (fingers + 1) // 2 * finger * 0.29, "as": (fingers + 2) // 2 * finger * 0.29,
             "pd": 2 * ((fingers + 1) // 2) * (finger + 0.29), "ps": 2 * ((fingers + 2) // 2) * (finger + 0.29),
             "nrd": 0.29 / width, "nrs": 0.29 / width}
    words = " ".join(f"{key}={value:.6g}" for key, value in shape.items())
    return f"{name} {nodes} sky130_fd_pr__{device} l={length:g} w={width:g} nf={fingers} {words}"


@pytest.mark.parametrize("corner", lut.CORNERS)
@pytest.mark.xfail(strict=True, reason="listed miss icecap:netlist:device_form")
def test_schematic_form_of_a_device_matches_the_tables(corner, tmp_path):
    table = lut.load(corner, FOLDER)
    lines = ["schematic form", spice.header(spice.Corner(corner, corner, 1.8, 27.0)), spice.ITERATIONS]
    cases = [(device, length, width) for device in lut.DEVICES for length in lut.LENGTHS for width in lut.WIDTHS]
    for index, (device, length, width) in enumerate(cases):
        levels = lut_check.levels(device, "saturation")
        lines += [f"v{pin}{index} {pin}{index} 0 {levels[pin]:g}" for pin in "gdsb"]
        lines.append(schematic_line(f"x{index}", f"d{index} g{index} s{index} b{index}", device, length, 10 * width, 10))
    lines += [".control", "set filetype=binary", "op", "write op.raw", ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    (tmp_path / "form.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "form.sp"], cwd=tmp_path, capture_output=True, text=True)
    point, _ = spice.read_raw(tmp_path / "op.raw", 1)
    worst = 0.0
    for index, (device, length, width) in enumerate(cases):
        current = abs(point[f"i(vd{index})"][0]) / (10 * width)
        expected = table.value(device, "id", length, width, 27.0, *lut_check.BIASES["saturation"][0])
        worst = max(worst, abs(current / expected - 1))
    assert worst <= SCHEMATIC_TOLERANCE, f"{corner}: the schematic form differs by up to {100 * worst:.1f} % in id"


def test_default_tables_hold_every_kit_corner_asked_for():
    assert set(lut.CORNERS) <= set(lut_build.kit_corners())
