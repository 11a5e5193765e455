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


# Second simulations of lone instances off the grid and of sized devices

def simulate(cases, folder, corner="tt", temp=27.0):
    """Drain current, gm and gds of lone devices (device, L, W total, fingers, VGS, VDS, VSB), magnitudes."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["lone instances", spice.header(spice.Corner(corner, corner, 1.8, temp)), spice.ITERATIONS]
    for index, (device, length, width, fingers, vgs, vds, vsb) in enumerate(cases):
        if device.startswith("p"):
            levels = {"s": 1.8, "g": 1.8 - vgs, "d": 1.8 - vds, "b": 1.8 + vsb}
        else:
            levels = {"s": 0.0, "g": vgs, "d": vds, "b": -vsb}
        lines += [f"v{pin}{index} {pin}{index} 0 {levels[pin]:.9g}" for pin in "gdsb"]
        nodes = f"d{index} g{index} s{index} b{index}"
        lines += [lut_check.instance(f"x{index}_{finger}", nodes, device, length, width / fingers)
                  for finger in range(fingers)]

    # drive every gate, then every drain
    control = [".control", "set filetype=binary", "op", "write op.raw"]
    control += [f"alter @vg{index}[acmag]=1" for index in range(len(cases))]
    control += ["ac lin 1 1e5 1e5", "write gate.raw"]
    control += [f"alter @vg{index}[acmag]=0" for index in range(len(cases))]
    control += [f"alter @vd{index}[acmag]=1" for index in range(len(cases))]
    control += ["ac lin 1 1e5 1e5", "write drain.raw", ".endc", ".end"]
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "lone.sp").write_text("\n".join(lines + control) + "\n")
    result = subprocess.run(["ngspice", "-b", "lone.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-500:]
    point, _ = spice.read_raw(folder / "op.raw", 1)
    gate, _ = spice.read_raw(folder / "gate.raw", 1)
    drain, _ = spice.read_raw(folder / "drain.raw", 1)
    return [(abs(point[f"i(vd{index})"][0]), float(np.real(-gate[f"i(vd{index})"][0])),
             float(np.real(-drain[f"i(vd{index})"][0]))) for index in range(len(cases))]


@pytest.fixture(scope="module")
def typical():
    if not lut.table_path(FOLDER, "tt").is_file():
        pytest.fail(f"{lut.table_path(FOLDER, 'tt')} is missing; make lut builds it")
    return lut.load("tt", FOLDER)


OFF_GRID = [
    ("nfet_01v8", 0.5, 1.0, 0.4125, 0.925, 0.075),
    ("nfet_01v8", 0.15, 8.0, 0.8125, 0.425, 0.525),
    ("pfet_01v8", 1.0, 1.0, 0.9625, 1.325, 0.0),
    ("pfet_01v8", 0.15, 8.0, 0.5375, 0.075, 0.675),
    ("nfet_01v8", 0.15, 8.0, 1.2, 0.075, 0.0),
    ("pfet_01v8", 0.5, 8.0, 1.2, 0.075, 0.0),
    ("nfet_01v8", 0.5, 1.0, 0.6, 0.075, 0.375),
]


def test_look_up_between_grid_points_against_lone_instances(typical, tmp_path):
    measured = simulate([(device, length, width, 1, vgs, vds, vsb) for device, length, width, vgs, vds, vsb in OFF_GRID],
                        tmp_path)
    for (device, length, width, vgs, vds, vsb), (current, gm, _) in zip(OFF_GRID, measured):
        where = f"{device} L {length} W {width} at {vgs}, {vds}, {vsb} V"
        assert typical.value(device, "id", length, width, 27.0, vgs, vds, vsb) * width == pytest.approx(current, rel=0.02), where
        assert typical.value(device, "gm", length, width, 27.0, vgs, vds, vsb) * width == pytest.approx(gm, rel=0.02), where
        assert typical.value(device, "gm_id", length, width, 27.0, vgs, vds, vsb) == pytest.approx(gm / current, rel=0.01), where


# Points between the grid points of VGS, VDS and VSB together, at the other corners and the extreme temperatures.
# VGS is placed from the threshold that the table gives at the point's VDS and VSB: 50 mV below it in weak
# inversion, 50 mV above it in moderate inversion and 300 mV above it in strong inversion, then moved to the middle
# between two VGS points. Far below 1 nA/um the drain leakage, which the tables leave out, is no longer small
# against the channel current, so no point is placed there.
TOLERANCES = {"id": 0.02, "gm": 0.02, "gm_id": 0.01, "gds": 0.02}
OFF_GRID_CORNERS = [(corner, temp) for corner in ("ss", "ff", "sf", "fs") for temp in (-40.0, 125.0)]
OFF_GRID_BIASES = {"weak": (-0.05, 0.525, 0.225), "moderate": (0.05, 0.525, 0.375), "strong": (0.3, 0.925, 0.075),
                   "moderate triode": (0.05, 0.075, 0.075), "strong triode": (0.3, 0.075, 0.225)}
LEAST_DENSITY = 1e-9


def between(value, axis):
    """The middle of the two grid points around a value."""
    index = int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))
    return round((axis[index] + axis[index + 1]) / 2, 6)


def off_grid_points(table, temp):
    points = []
    for device in lut.DEVICES:
        for length in (0.18, 0.5, 2.0, 8.0):
            for width in lut.WIDTHS:
                for bias, (above, vds, vsb) in OFF_GRID_BIASES.items():
                    vth = table.value(device, "vth", length, width, temp, 0.9, vds, vsb)
                    points.append((bias, device, length, width, between(vth + above, table.grid.vgs), vds, vsb))
    return points


def off_grid_errors(corner, temp, folder):
    """Relative error of each figure of the look-up at every point, with its bias and where it lies."""
    table = lut.load(corner, FOLDER)
    points = off_grid_points(table, temp)
    measured = simulate([(device, length, width, 1, vgs, vds, vsb) for _, device, length, width, vgs, vds, vsb in points],
                        folder, corner, temp)
    errors = []
    for (bias, device, length, width, vgs, vds, vsb), (current, gm, gds) in zip(points, measured):
        where = f"{corner} {temp:g} C {bias} {device} L {length:g} W {width:g} at VGS {vgs}, VDS {vds}, VSB {vsb} V"
        assert current / width >= LEAST_DENSITY, f"{where}: {current / width:.3g} A/um, below the least density"
        read = {name: table.value(device, name, length, width, temp, vgs, vds, vsb) for name in TOLERANCES}
        second = {"id": current / width, "gm": gm / width, "gm_id": gm / current, "gds": gds / width}
        for name in TOLERANCES:
            errors.append((bias, name, read[name] / second[name] - 1, where))
    return errors


@pytest.fixture(scope="module")
def corner_errors(tmp_path_factory):
    found = []
    for corner, temp in OFF_GRID_CORNERS:
        print(f"lone instances between grid points at {corner} and {temp:g} C")
        found += off_grid_errors(corner, temp, tmp_path_factory.mktemp(f"off-grid-{corner}"))
    return found


def report(errors):
    for name in TOLERANCES:
        picked = [item for item in errors if item[1] == name]
        if picked:
            worst = max(picked, key=lambda item: abs(item[2]))
            print(f"{name:6s} worst {100 * worst[2]:+.2f} % (tolerance {100 * TOLERANCES[name]:g} %) at {worst[3]}")


def outside(errors):
    return [f"{name} {100 * error:+.2f} % at {where}" for _, name, error, where in errors
            if abs(error) > TOLERANCES[name]]


def test_look_up_between_grid_points_at_the_corners(corner_errors):
    kept = [item for item in corner_errors if not (item[0].endswith("triode") and item[1] == "gds")]
    report(kept)
    assert not outside(kept), outside(kept)[:5]


@pytest.mark.xfail(strict=True, reason="listed miss icecap:lut:triode_gds")
def test_gds_in_triode_between_grid_points_at_the_corners(corner_errors):
    kept = [item for item in corner_errors if item[0].endswith("triode") and item[1] == "gds"]
    report(kept)
    assert not outside(kept), outside(kept)[:5]


def test_a_point_between_grid_points_is_their_middle():
    axis = (0.0, 0.025, 0.05)
    assert between(0.03, axis) == 0.0375
    assert between(0.01, axis) == 0.0125
    assert between(0.05, axis) == 0.0375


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
    for (device, length, width, gm_id, current, vds, vsb), found, (carried, gm, _) in zip(SIZED, sizings, measured):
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
