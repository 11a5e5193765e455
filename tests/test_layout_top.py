"""Layout generator tests"""

import shutil
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from icecap import cli, design
from icecap.layout import route, tech, top
from icecap.layout.block import Block
from icecap.layout.mim_cap import CAPM_ENCLOSURE_MET3, MET3_KEEPOUT

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "layout_small.toml"
PASSIVES = CASES / "layout_passives.toml"
GRID = round(tech.GRID / tech.DBU)


def _folder(tmp_path, case, name="run"):
    folder = tmp_path / name
    folder.mkdir()
    shutil.copy(case, folder / "sizes.toml")
    return folder


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    folder = _folder(tmp_path_factory.mktemp("layout"), SMALL)
    assert top.main(SimpleNamespace(folder=str(folder))) == 0
    layout = kdb.Layout()
    layout.read(str(folder / "layout_small.gds"))
    return design.load(SMALL), layout, folder


@pytest.fixture(scope="module")
def passives():
    record = design.load(PASSIVES)
    layout = top.build(record)
    print(f"{record.name}: {layout.top_cell().dbbox()}")
    return record, layout


def _flat(layout, cell, name, purpose=None):
    return kdb.Region(cell.begin_shapes_rec(tech.layer(layout, name, purpose)))


def _instances(layout, record, kind):
    """Each device of a kind with its transformation in the top cell."""
    names = {f"{record.name}_{device.name}": device for device in record.devices if device.kind == kind}
    for instance in layout.top_cell().each_inst():
        name = instance.cell.name
        if name in names:
            yield names[name], instance.cell, instance.trans


@pytest.mark.parametrize("case", ["small", "passives"])
def test_every_device_drawn(case, request):
    record, layout = request.getfixturevalue(case)[:2]
    cell = layout.top_cell()
    assert cell.name == record.name
    called = {layout.cell(index).name for index in cell.called_cells()}
    groups = {}
    for device in record.devices:
        if device.group:
            groups.setdefault(device.group, []).append(device)
    for device in record.devices:
        name = f"{record.name}_{device.group or device.name}"
        print(f"device {device.name}: cell {name}")
        assert name in called
        drawn = layout.cell(name)
        if device.kind in ("pfet_01v8", "nfet_01v8"):
            fingers = sum(member.nf for member in groups.get(device.group, [device]))
            gates = _flat(layout, drawn, "poly") & _flat(layout, drawn, "diff")
            assert gates.count() >= fingers
        elif device.kind == "res_xhigh_po":
            assert _flat(layout, drawn, "poly_res").count() == device.series * device.parallel
        else:
            assert _flat(layout, drawn, "capm").count() == device.parallel


def test_every_resistor_terminal_takes_a_strap(passives):
    record, layout = passives
    vias = _flat(layout, layout.top_cell(), "via")
    for device, cell, trans in _instances(layout, record, "res_xhigh_po"):
        metal = _flat(layout, cell, "met1").merged().transformed(trans)
        reached = metal.interacting(vias).count()
        print(f"{device.name}: {device.series} x {device.w} um, {reached} met1 pieces take a via")
        assert reached == 2


def test_tall_resistor_laid_on_its_side(passives):
    record, layout = passives
    tallest = max(cell.bbox().transformed(trans).height()
                  for _, cell, trans in _instances(layout, record, "cap_mim_m3_1"))
    for device, cell, trans in _instances(layout, record, "res_xhigh_po"):
        box = cell.bbox().transformed(trans)
        print(f"{device.name}: {box.width() * tech.DBU:.2f} x {box.height() * tech.DBU:.2f} um")
        assert box.height() <= tallest
    turned = [device.name for device, _, trans in _instances(layout, record, "res_xhigh_po") if trans.rot == 1]
    assert turned == ["R1"]


def test_trunks_clear_of_capacitor_plates(passives):
    record, layout = passives
    trunks = kdb.Region(layout.top_cell().shapes(tech.layer(layout, "met3")))
    plates = kdb.Region()
    for _, cell, trans in _instances(layout, record, "cap_mim_m3_1"):
        plates += _flat(layout, cell, "capm").sized(tech.um(CAPM_ENCLOSURE_MET3)).transformed(trans)
    close = plates.separation_check(trunks, tech.um(MET3_KEEPOUT))
    print(f"{plates.count()} plates, {trunks.count()} trunks, {close.count()} too close")
    assert close.is_empty()


def test_ports_labelled_on_metal_in_top_cell(small):
    record, layout, _ = small
    cell = layout.top_cell()
    found = {}
    for metal in ("met1", "met2", "met3", "met4"):
        number = tech.LAYERS[metal][0]
        pins = kdb.Region(cell.shapes(layout.layer(number, 16)))
        drawn = _flat(layout, cell, metal)
        for shape in cell.shapes(layout.layer(number, 5)).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            spot = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            on_pin = not (pins & spot).is_empty()
            on_metal = not (drawn & spot).is_empty()
            pin_over_metal = (pins - drawn).is_empty()
            print(f"label {shape.text.string} on {metal}: pin {on_pin}, metal {on_metal}")
            if on_pin and on_metal and pin_over_metal:
                found[shape.text.string] = metal
    assert sorted(found) == sorted(record.ports)


def test_everything_on_grid(small):
    _, layout, _ = small
    off = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        iterator = layout.top_cell().begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                points = [iterator.trans() * shape.text.trans.disp.to_p()]
            else:
                points = list(shape.polygon.transformed(iterator.trans()).each_point_hull())
            off += sum(1 for point in points if point.x % GRID or point.y % GRID)
            iterator.next()
        print(f"layer {info}: checked")
    assert off == 0


def test_same_bytes_twice(small, tmp_path):
    _, _, folder = small
    again = _folder(tmp_path, SMALL, "again")
    assert top.main(SimpleNamespace(folder=str(again))) == 0
    first = (folder / "layout_small.gds").read_bytes()
    second = (again / "layout_small.gds").read_bytes()
    print(f"{len(first)} and {len(second)} bytes")
    assert first == second


def test_garbled_sizes_fail_in_one_line(tmp_path, capsys):
    folder = tmp_path / "garbled"
    folder.mkdir()
    (folder / "sizes.toml").write_text(SMALL.read_text().replace('w = 2.0', 'w = = 2.0', 1))
    assert cli.main(["layout", str(folder)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.count("\n") == 1
    assert str(folder / "sizes.toml") in error
    assert not list(folder.glob("*.gds"))


def test_missing_sizes_fail_in_one_line(tmp_path, capsys):
    assert cli.main(["layout", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.count("\n") == 1 and "no such file" in error


def test_nfet_body_off_ground_fails(tmp_path, capsys):
    folder = tmp_path / "body"
    folder.mkdir()
    text = SMALL.read_text().replace('pins = {d = "vg", g = "IBIAS", s = "va", b = "VSS"}',
                                     'pins = {d = "vg", g = "IBIAS", s = "va", b = "va"}')
    (folder / "sizes.toml").write_text(text)
    assert cli.main(["layout", str(folder)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.count("\n") == 1 and "M3" in error and "substrate" in error


def test_unwritable_folder_fails_in_one_line(tmp_path, capsys):
    folder = _folder(tmp_path, SMALL, "locked")
    (folder / "layout_small.gds").mkdir()
    assert cli.main(["layout", str(folder)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.count("\n") == 1 and "layout_small.gds" in error
    assert sorted(path.name for path in folder.iterdir()) == ["layout_small.gds", "sizes.toml"]


def _request(net, low, high, width=400, optional=False):
    return route.Request(net, low, high, width, [kdb.Box(low, 0, high, 500)], "met1", optional)


def test_straps_share_a_window_in_either_order():
    for order in ((0, 1), (1, 0)):
        requests = [_request("a", 0, 1500), _request("b", 0, 1500)]
        requests = [requests[index] for index in order]
        straps = route.allocate(requests, 300)
        print(f"order {order}: {[(strap.net, strap.x1) for strap in straps]}")
        assert len(straps) == 2
        assert straps[0].x2 + 300 <= straps[1].x1


def test_strap_without_room_fails_in_one_line():
    requests = [_request("a", 0, 1095), _request("b", 0, 1095)]
    with pytest.raises(ValueError) as error:
        route.allocate(requests, 300)
    print(error.value)
    assert "\n" not in str(error.value) and "net" in str(error.value)


def test_strap_just_fits():
    requests = [_request("a", 0, 1100), _request("b", 0, 1100)]
    straps = route.allocate(requests, 300)
    print([(strap.net, strap.x1, strap.x2) for strap in straps])
    assert [strap.x1 for strap in straps] == [0, 700]


def test_optional_strap_dropped_when_full():
    requests = [_request("a", 0, 1000), _request("b", 0, 1000, optional=True)]
    straps = route.allocate(requests, 300)
    print([(strap.net, strap.x1) for strap in straps])
    assert [strap.net for strap in straps] == ["a"]


def test_via_array_inside_enclosure():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("vias")
    area = kdb.Box(0, 0, 1000, 400)
    route.via(cell, layout, "met2", "met3", area)
    cuts = [shape.box for shape in cell.shapes(tech.layer(layout, "via2")).each()]
    print(cuts)
    assert cuts and all(area.enlarged(-85, -85).contains(cut.p1) and area.enlarged(-85, -85).contains(cut.p2)
                        for cut in cuts)
    with pytest.raises(ValueError):
        route.via(cell, layout, "met2", "met3", kdb.Box(0, 0, 300, 300))


def _part(layout, name, width, height):
    cell = layout.create_cell(name)
    cell.shapes(tech.layer(layout, "met1")).insert(tech.box(0, 0, width, height))
    return top.Part(name, Block(cell))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tall_parts_share_a_row(order):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    resistors = [_part(layout, "tall", 4, 40), _part(layout, "short", 4, 6)]
    caps = [_part(layout, "cap_tall", 50, 60), _part(layout, "cap_short", 50, 8)]
    rows, _ = top._rows([], [], [], [resistors[index] for index in order], [caps[index] for index in order])
    names = [[part.name for part in row] for row in rows]
    print(f"order {order}: rows {names}")
    assert names == [["cap_tall", "tall"], ["cap_short", "short"]]


@pytest.mark.parametrize("height,turned", [(40.0, False), (40.005, True)])
def test_resistor_turned_just_past_the_tallest_cap(height, turned):
    for order in ((0, 1), (1, 0)):
        layout = kdb.Layout()
        layout.dbu = tech.DBU
        caps = [_part(layout, "cap_tall", 10, 40), _part(layout, "cap_short", 10, 20)]
        resistor = _part(layout, "resistor", 2, height)
        top._rows([], [], [], [resistor], [caps[index] for index in order])
        print(f"{height} um beside caps in order {order}: turned {resistor.turned}, "
              f"{resistor.width * tech.DBU:g} x {resistor.height * tech.DBU:g} um")
        assert resistor.turned == turned


EXTRA_NFET = '''
[[device]]
name = "M4"
kind = "nfet_01v8"
pins = {d = "vset", g = "va", s = "VSS", b = "VSS"}
w = 2.0
l = 0.5
nf = 3
'''

EXTRA_PFETS = '''
[[device]]
name = "M5"
kind = "pfet_01v8"
pins = {d = "va", g = "vg", s = "VIN", b = "VIN"}
w = 1.0
l = 0.5
nf = 2

[[device]]
name = "M6"
kind = "pfet_01v8"
pins = {d = "vset", g = "vg", s = "VIN", b = "VIN"}
w = 1.0
l = 0.5
nf = 1
'''


@pytest.mark.parametrize("ahead", [True, False])
def test_loose_nfets_share_one_ring(tmp_path, ahead):
    # add a second loose nfet ahead of M3 or after every device
    text = SMALL.read_text()
    marker = '[[device]]\nname = "M3"'
    text = text.replace(marker, EXTRA_NFET.strip() + "\n\n" + marker) if ahead else text + EXTRA_NFET
    (tmp_path / "sizes.toml").write_text(text)
    record = design.load(tmp_path / "sizes.toml")
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    _, pfets, nfets, _, _ = top.make_parts(layout, record)
    print(f"M4 ahead {ahead}: nfet parts {[part.name for part in nfets]}, pfet parts {[part.name for part in pfets]}")
    assert sorted(part.name for part in nfets) == ["nfet_01v8_VSS_shared", "nmirror"]
    assert sorted(part.name for part in pfets) == ["M2", "MR"]

    # check one ring around both arrays
    shared = next(part for part in nfets if part.name == "nfet_01v8_VSS_shared")
    called = {layout.cell(index).name for index in shared.block.cell.called_cells()}
    assert {"layout_small_M3", "layout_small_M4"} <= called
    assert [name for name in called if name.endswith("_ring")] == ["layout_small_nfet_01v8_VSS_shared_ring"]
    tap = _flat(layout, shared.block.cell, "tap")
    inside = tap.bbox().enlarged(-round(0.5 / tech.DBU), -round(0.5 / tech.DBU))
    for name in ("layout_small_M3", "layout_small_M4"):
        diff = kdb.Region()
        for instance in layout.cell("layout_small_nfet_01v8_VSS_shared").each_inst():
            if instance.cell.name == name:
                diff = _flat(layout, instance.cell, "diff").transformed(instance.trans)
        print(f"{name}: diffusion {diff.bbox()} inside {inside}")
        assert not diff.is_empty() and inside.contains(diff.bbox().p1) and inside.contains(diff.bbox().p2)

    # check the device pins leave out the ring
    nets = [pin.net for pin in shared.device_pins()]
    print(f"device pins {nets}")
    assert sorted(nets) == sorted(["vg", "va"] + ["IBIAS"] * 4 + ["vset", "VSS"] + ["va"] * 4)
    assert [pin.net for pin in shared.pins()[len(nets):]] == ["VSS"] * 4
    assert top.build(record).top_cell().name == record.name


def test_pass_device_keeps_its_own_ring(tmp_path):
    (tmp_path / "sizes.toml").write_text(SMALL.read_text() + EXTRA_PFETS)
    record = design.load(tmp_path / "sizes.toml")
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    passes, pfets, _, _, _ = top.make_parts(layout, record)
    print(f"pass parts {[part.name for part in passes]}, pfet parts {[part.name for part in pfets]}")
    assert [part.name for part in passes] == ["M1"]
    assert sorted(part.name for part in pfets) == ["M2", "MR", "pfet_01v8_VIN_shared"]
    assert layout.has_cell("layout_small_M1_ring")
