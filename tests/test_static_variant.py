"""Static bias mirrors"""

import re
import subprocess
import sys
from argparse import Namespace
from dataclasses import replace
from pathlib import Path

import pytest

from icecap import cli, design as record, netlist, size, spec as specification, spice
from icecap.design import DesignError
from icecap.size import SizingError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "ldo_analog_rail.toml"
TABLES = ROOT / "build" / "lut"
SIZES = ROOT / "design" / "ldo_analog_rail" / "sizes.toml"
STATIC = ROOT / "design" / "ldo_analog_rail_static" / "sizes.toml"
SCHEMATIC = ROOT / "xschem" / "ldo_analog_rail_static.sch"
LIMITS = ROOT / "signoff" / "ldo_analog_rail.limits.toml"

DYNAMIC_ONLY = ("M13", "M21", "M22", "M23", "M24", "M25", "M26", "M27", "RB1", "R1", "R2", "R3",
                "C1", "C2", "C3", "C4", "C5")
STATIC_DEVICES = ("M1", "M2", "MR", "M3", "MB1", "MB2", "MB3", "MB4", "MB5", "MB11", "MB6", "MB7", "MB8", "MB9",
                  "MB10", "Rc", "Cc", "Ca")

# drain, gate, source and body of the bias devices at commit b2e45be
NODES = {
    "MB3": ["vg", "IBIAS", "VSS", "VSS"],
    "MB4": ["vbn", "IBIAS", "VSS", "VSS"],
    "MB8": ["vcn", "vbp", "VIN", "VIN"],
    "MB9": ["vcn", "vcn", "VSS", "VSS"],
    "MB10": ["vbp", "VREF", "vbn", "VSS"],
}


def spec_with(tmp_path, old, new):
    text = SPEC.read_text()
    assert re.search(old, text, re.M), old
    path = tmp_path / "spec.toml"
    path.write_text(re.sub(old, new, text, count=1, flags=re.M))
    return specification.load(path)


def bare_sizer(spec, biasing, tmp_path):
    """A sizer without tables, for the steps that read none."""
    return size.Sizer(spec, None, spice.corners(LIMITS), tmp_path, biasing)


# Sizes

@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """The transistors, Rc and Cc of the default specification with the static mirrors, without the model."""
    if not (TABLES / "sky130A_tt.npz").is_file():
        pytest.fail("build/lut has no tables; make them with `make lut`")
    spec = specification.load(SPEC)
    corners = spice.corners(LIMITS)
    chosen = size.choices(spec)
    tables = size.Tables(TABLES, corners, {chosen[key] for key in chosen if key.endswith("_l")})
    sizer = size.Sizer(spec, tables, corners, tmp_path_factory.mktemp("sizer"), "static")
    print("sizing the static cell")
    transistors, currents = sizer.size()
    transistors = replace(transistors, name=spec.name)
    checks, _ = sizer.bias_checks(transistors)
    return sizer.compensate(transistors), currents, checks


def test_sizer_gives_the_committed_static_design(sized):
    design = sized[0]
    assert design.biasing == "static"
    assert design.devices == record.load(STATIC).devices


def test_static_sizes_hold_every_static_device_and_no_dynamic_one():
    written = record.load(STATIC)
    names = [device.name for device in written.devices]
    assert written.biasing == "static"
    assert names == list(STATIC_DEVICES)
    assert not set(names) & set(DYNAMIC_ONLY)
    for device in written.devices:
        pins = next(entry[2] for entry in size.STATIC_TOPOLOGY if entry[0] == device.name)
        assert device.pins == pins, device.name


def test_static_quiescent_current_leaves_out_the_amplifier(sized):
    _, currents, _ = sized
    assert "tail" not in currents
    assert currents["iq"] == pytest.approx(2 + 24 + 1 + 2 + 0.6 + 24 + 1)


def test_mb10_headroom_is_printed_and_every_other_check_passes(sized):
    _, _, checks = sized
    kept = [check for check in checks if not check.stops]
    assert [check.what for check in kept] == ["headroom of MB10 at vbp"]
    assert all(check.margin >= 0 for check in checks if check.stops)


@pytest.mark.parametrize("ceiling, stopped", [(54.5, True), (54.6, False)])
def test_quiescent_limit_just_past_the_static_bias_stops(tmp_path, ceiling, stopped):
    spec = spec_with(tmp_path, r'^(name = "iq"\nfigure = "dc.iq_ua"\n)max = 60', rf"\g<1>max = {ceiling}")
    sizer = bare_sizer(spec, "static", tmp_path)
    if stopped:
        with pytest.raises(SizingError, match="54.6 uA of quiescent current"):
            sizer.currents()
    else:
        assert sizer.currents()["iq"] == pytest.approx(54.6)


def test_static_vref_current_is_the_replica_alone(tmp_path):
    spec = spec_with(tmp_path, r"^vref_max_ua = .*$", "vref_max_ua = 1.5")
    assert bare_sizer(spec, "static", tmp_path).currents()["replica"] == 1
    with pytest.raises(SizingError, match="MR and RB1 draw 1.6 uA"):
        bare_sizer(spec, "dynamic", tmp_path).currents()


@pytest.mark.parametrize("current, fingers, width, group", [
    (0.6, 1, 5.85, ""), (2.0, 2, 9.75, "pmirror"), (1.5, 2, 7.3, "")])
def test_cascode_bias_feed_fingers(tmp_path, current, fingers, width, group):
    feed = bare_sizer(specification.load(SPEC), "static", tmp_path).bias_feed(current, 9.75)
    assert (feed.nf, feed.w, feed.group) == (fingers, width, group)


@pytest.mark.parametrize("biasing, stops", [("static", False), ("dynamic", True)])
def test_mb10_headroom_stops_only_the_dynamic_sizer(tmp_path, monkeypatch, biasing, stops):
    sizer = bare_sizer(specification.load(SPEC), biasing, tmp_path)
    headroom = {"MB4 at vbn": 0.049, "MB10 at vbp": -0.05}
    monkeypatch.setattr(sizer, "nodes", lambda corner, design: ({"vout": 1.2}, dict(headroom)))
    checks, _ = sizer.bias_checks(None)
    found = {check.what: check.stops for check in checks}
    assert found["headroom of MB4 at vbn"] is True
    assert found["headroom of MB10 at vbp"] is stops


def test_unknown_biasing_of_the_sizer_stops(tmp_path):
    with pytest.raises(SizingError, match="biasing must be dynamic or static"):
        bare_sizer(specification.load(SPEC), "garbled", tmp_path)


# Command line

@pytest.mark.parametrize("words, said", [(["--biasing", "garbled"], "invalid choice: 'garbled'"),
                                         (["--biasing"], "expected one argument")])
def test_missing_or_garbled_biasing_stops_in_one_line(tmp_path, words, said):
    print("running icecap size with", " ".join(words))
    result = subprocess.run([sys.executable, "-m", "icecap.cli", "size", str(SPEC), "-o", str(tmp_path / "out"), *words],
                            cwd=ROOT, capture_output=True, text=True)
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2
    assert len(lines) == 1 and said in lines[0], result.stderr
    assert not (tmp_path / "out").exists()


def test_default_biasing_is_dynamic():
    assert cli.parser().parse_args(["size", str(SPEC), "-o", "out"]).biasing == "dynamic"


# Design record

def test_dynamic_sizes_are_written_as_committed():
    header = [line.format(name="ldo_analog_rail", spec="specs/ldo_analog_rail.toml") for line in size.HEADER]
    assert record.text(record.load(SIZES), header, size.COMMENTS) == SIZES.read_text()


def test_static_sizes_are_written_as_committed():
    header = [line.format(name="ldo_analog_rail", spec="specs/ldo_analog_rail.toml") for line in size.HEADER]
    header[0] += ", with the static bias mirrors of the cell before the dynamic biasing"
    assert record.text(record.load(STATIC), header, size.COMMENTS) == STATIC.read_text()


@pytest.mark.parametrize("value", ['"garbled"', "1"])
def test_garbled_biasing_of_sizes_fails_in_one_line(tmp_path, value):
    path = tmp_path / "sizes.toml"
    path.write_text(STATIC.read_text().replace('biasing = "static"', f"biasing = {value}", 1))
    with pytest.raises(DesignError, match="biasing must be dynamic or static") as error:
        record.load(path)
    assert "\n" not in str(error.value)


# Schematic and netlist

def test_static_schematic_is_written_from_the_static_sizes(tmp_path):
    output = tmp_path / "static.sch"
    print("writing the static schematic")
    subprocess.run([sys.executable, str(ROOT / "xschem" / "make_schematic.py"), str(STATIC), str(output)], cwd=ROOT,
                   check=True, capture_output=True)
    assert output.read_text() == SCHEMATIC.read_text()
    assert "Generated by make_schematic.py" in SCHEMATIC.read_text()


def test_each_biasing_picks_its_schematic():
    assert netlist.schematic_of(record.load(SIZES)).name == "ldo_analog_rail.sch"
    assert netlist.schematic_of(record.load(STATIC)).name == "ldo_analog_rail_static.sch"


@pytest.fixture(scope="module")
def static_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("static") / "ldo"
    folder.mkdir()
    (folder / "sizes.toml").write_text(STATIC.read_text())
    print("netlisting the static sizes")
    netlist.main(Namespace(folder=str(folder)))
    return netlist.cards((folder / "ldo_analog_rail.spice").read_text()), (folder / "ldo_analog_rail.spice").read_text()


def test_static_netlist_keeps_the_cell_name_and_ports(static_netlist):
    cards, text = static_netlist
    assert cards[0] == ".subckt ldo_analog_rail VIN VOUT VSNS VREF IBIAS VSS"
    assert "netlisted from ldo_analog_rail_static.sch" in text.splitlines()[0]


@pytest.mark.parametrize("name", sorted(NODES))
def test_static_netlist_wires_the_bias_devices_as_before_the_dynamic_biasing(static_netlist, name):
    cards, _ = static_netlist
    found = [card.split() for card in cards if card.split()[0] == f"X{name}"]
    assert len(found) == 1
    assert found[0][1:5] == NODES[name]


def test_static_netlist_has_no_dynamic_device(static_netlist):
    cards, _ = static_netlist
    drawn = {re.sub(r"_\d+$", "", card.split()[0][1:]) for card in cards if card.startswith("X")}
    assert drawn == set(STATIC_DEVICES)
