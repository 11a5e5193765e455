"""MOS layout primitives"""

import klayout.db as kdb
import pytest

from icecap.layout import tech
from icecap.layout.guard_ring import CONTACT_PITCH, guard_ring
from icecap.layout.mirror import mirror
from icecap.layout.mos_array import mos_array

ROUTING_ABOVE_MET1 = ("via", "met2", "via2", "met3", "via3", "met4", "via4", "met5", "capm")


# Keep every layout referenced, because a cell dies with its layout
LAYOUTS = []


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    LAYOUTS.append(layout)
    return layout


def nets(d, g, s, b):
    return {"d": d, "g": g, "s": s, "b": b}


def region(block, name):
    layout = block.cell.layout()
    return kdb.Region(block.cell.begin_shapes_rec(tech.layer(layout, name))).merged()


class Connectivity:
    """Nets of a block from diffusion, poly, contacts, li1 and met1."""

    def __init__(self, block):
        layout = block.cell.layout()
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, block.cell, []))
        grab = lambda name: self.l2n.make_layer(tech.layer(layout, name), name)
        diff, poly, licon, li1, mcon, met1 = (grab(name) for name in
                                              ("diff", "poly", "licon1", "li1", "mcon", "met1"))
        self.sd = diff - poly
        self.l2n.register(self.sd, "sd")
        self.poly, self.met1 = poly, met1
        for layer in (self.sd, poly, licon, li1, mcon, met1):
            self.l2n.connect(layer)
        for lower, upper in ((self.sd, licon), (poly, licon), (licon, li1), (li1, mcon), (mcon, met1)):
            self.l2n.connect(lower, upper)
        self.l2n.extract_netlist()
        self.gates = list((kdb.Region(block.cell.begin_shapes_rec(tech.layer(layout, "diff")))
                           & kdb.Region(block.cell.begin_shapes_rec(tech.layer(layout, "poly")))).merged().each())

    def net(self, layer, point):
        found = self.l2n.probe_net(layer, point)
        return None if found is None else found.cluster_id

    def terminals(self, gate):
        box = gate.bbox()
        middle = (box.bottom + box.top) // 2
        left = self.net(self.sd, kdb.Point(box.left - 5, middle))
        right = self.net(self.sd, kdb.Point(box.right + 5, middle))
        return left, self.net(self.poly, box.center()), right

    def pin_net(self, pin):
        return self.net(self.met1, pin.box.center())


def check_grid(block):
    step = tech.um(tech.GRID)
    layout = block.cell.layout()
    for index in layout.layer_indexes():
        for shape in block.cell.begin_shapes_rec(index).each():
            polygon = shape.shape().polygon.transformed(shape.trans())
            for point in polygon.each_point_hull():
                assert point.x % step == 0 and point.y % step == 0, f"{point} off grid on layer {index}"


def check_pins(block, wanted):
    bbox = block.bbox()
    for pin in block.pins:
        assert pin.layer == "met1"
        assert bbox.contains(pin.box.p1) and bbox.contains(pin.box.p2)
        met1 = region(block, "met1")
        assert (kdb.Region(pin.box) - met1).is_empty(), f"pin {pin.net} not wholly on met1"
        assert pin.box.width() >= 500 and pin.box.height() >= 500, f"pin {pin.net} under 0.5 um square"
    for net in wanted:
        assert block.pins_of(net), f"no pin on {net}"


def check_no_upper_layers(block):
    layout = block.cell.layout()
    for name in ROUTING_ABOVE_MET1:
        assert region(block, name).is_empty(), f"{name} drawn in the primitive"


@pytest.mark.parametrize("kind,nf", [("nfet_01v8", 4), ("nfet_01v8", 5), ("pfet_01v8", 1), ("pfet_01v8", 6)])
def test_array_fingers_pins_and_dummies(kind, nf):
    layout = new_layout()
    block = mos_array(layout, "dut", kind, 1.0, 0.15, nf, nets("D", "G", "S", "B"), dummies=1)
    check_grid(block)
    check_pins(block, ("D", "G", "S"))
    check_no_upper_layers(block)
    links = Connectivity(block)
    assert len(links.gates) == nf + 2

    drain = links.pin_net(block.pins_of("D")[0])
    source = links.pin_net(block.pins_of("S")[0])
    gate = {links.pin_net(pin) for pin in block.pins_of("G")}
    assert len(gate) == 1 and len({drain, source} | gate) == 3

    active, dummy = 0, 0
    for finger in links.gates:
        left, poly, right = links.terminals(finger)
        if left == poly == right == source:
            dummy += 1
        else:
            assert poly in gate and {left, right} == {drain, source}
            active += 1
    assert (active, dummy) == (nf, 2)


def test_array_two_dummies_each_end():
    block = mos_array(new_layout(), "dut", "nfet_01v8", 0.42, 0.15, 3, nets("D", "G", "S", "B"), dummies=2)
    links = Connectivity(block)
    source = links.pin_net(block.pins_of("S")[0])
    shorted = [finger for finger in links.gates if set(links.terminals(finger)) == {source}]
    assert len(links.gates) == 7 and len(shorted) == 4


def test_array_without_dummies():
    block = mos_array(new_layout(), "dut", "nfet_01v8", 0.42, 0.15, 2, nets("D", "G", "S", "B"), dummies=0)
    assert len(Connectivity(block).gates) == 2


def test_array_diode_gives_both_pins():
    block = mos_array(new_layout(), "dut", "nfet_01v8", 1.0, 0.5, 2, nets("X", "X", "S", "B"))
    kinds = {(pin.box.width() > 1000) for pin in block.pins_of("X")}
    assert kinds == {True, False}, "a drain bus and gate pads, both on X"


def test_array_long_gate_strapped_both_sides_in_li1():
    block = mos_array(new_layout(), "dut", "pfet_01v8", 8.0, 0.15, 120, nets("D", "G", "S", "B"))
    links = Connectivity(block)
    assert len(links.gates) == 122
    li1 = region(block, "li1")
    diffusion = region(block, "diff").bbox()
    above = li1.interacting(kdb.Region(kdb.Box(diffusion.left, diffusion.top + 1, diffusion.right, diffusion.top + 600)))
    below = li1.interacting(kdb.Region(kdb.Box(diffusion.left, diffusion.bottom - 600, diffusion.right,
                                               diffusion.bottom - 1)))
    assert any(polygon.bbox().width() >= diffusion.width() for polygon in above.each())
    assert any(polygon.bbox().width() >= diffusion.width() for polygon in below.each())


def test_array_implants_and_well():
    enclosure = tech.um(tech.NWELL_ENCLOSURE)
    pmos = mos_array(new_layout(), "p", "pfet_01v8", 0.42, 0.15, 2, nets("D", "G", "S", "B"))
    diffusion = region(pmos, "diff")
    assert (diffusion.sized(enclosure) - region(pmos, "nwell")).is_empty()
    assert (diffusion - region(pmos, "psdm")).is_empty() and region(pmos, "nsdm").is_empty()
    assert region(pmos, "nwell").bbox().height() >= tech.um(tech.NWELL_WIDTH)
    nmos = mos_array(new_layout(), "n", "nfet_01v8", 0.42, 0.15, 2, nets("D", "G", "S", "B"))
    assert region(nmos, "nwell").is_empty() and region(nmos, "psdm").is_empty()
    assert (region(nmos, "diff") - region(nmos, "nsdm")).is_empty()


def test_array_limits():
    layout = new_layout()
    mos_array(layout, "w_least", "nfet_01v8", 0.42, 0.15, 1, nets("D", "G", "S", "B"))
    mos_array(layout, "l_least", "nfet_01v8", 0.5, 0.15, 1, nets("D", "G", "S", "B"))
    with pytest.raises(ValueError):
        mos_array(layout, "w_under", "nfet_01v8", 0.415, 0.15, 1, nets("D", "G", "S", "B"))
    with pytest.raises(ValueError):
        mos_array(layout, "l_under", "nfet_01v8", 0.5, 0.145, 1, nets("D", "G", "S", "B"))


@pytest.mark.parametrize("arguments", [
    ("nfet_01v8", 1.0, 0.15, 0, nets("D", "G", "S", "B")),
    ("nokit_fet", 1.0, 0.15, 2, nets("D", "G", "S", "B")),
    ("nfet_01v8", 1.0, 0.15, 2.5, nets("D", "G", "S", "B")),
    ("nfet_01v8", 1.0, 0.151, 2, nets("D", "G", "S", "B")),
    ("nfet_01v8", "1.0", 0.15, 2, nets("D", "G", "S", "B")),
    ("nfet_01v8", 1.0, 0.15, 2, {"d": "D", "g": "G", "s": "S"}),
    ("nfet_01v8", 1.0, 0.15, 2, nets("D", "G", "", "B")),
    ("nfet_01v8", 1.0, 0.15, 2, nets("X", "G", "X", "B")),
])
def test_array_garbled_input(arguments):
    with pytest.raises(ValueError) as error:
        mos_array(new_layout(), "dut", *arguments)
    assert "\n" not in str(error.value) and str(error.value)


def test_array_negative_dummies():
    with pytest.raises(ValueError) as error:
        mos_array(new_layout(), "dut", "nfet_01v8", 1.0, 0.15, 2, nets("D", "G", "S", "B"), dummies=-1)
    assert "\n" not in str(error.value)


def test_array_repeated_cell_name():
    layout = new_layout()
    mos_array(layout, "dut", "nfet_01v8", 1.0, 0.15, 2, nets("D", "G", "S", "B"))
    with pytest.raises(ValueError):
        mos_array(layout, "dut", "nfet_01v8", 1.0, 0.15, 2, nets("D", "G", "S", "B"))


NMIRROR = [("MB1", nets("IBIAS", "IBIAS", "VSS", "VSS"), 2), ("MB2", nets("N2", "IBIAS", "VSS", "VSS"), 4),
           ("MB3", nets("N3", "IBIAS", "VSS", "VSS"), 1), ("MB4", nets("N4", "IBIAS", "VSS", "VSS"), 3)]
PMIRROR = [("MB6", nets("VBP", "VBP", "VIN", "VIN"), 2), ("MB7", nets("P7", "VBP", "VIN", "VIN"), 3)]


@pytest.mark.parametrize("kind,units", [("nfet_01v8", NMIRROR), ("pfet_01v8", PMIRROR)])
def test_mirror_fingers_and_pins(kind, units):
    block = mirror(new_layout(), "dut", kind, 0.5, 0.5, units)
    check_grid(block)
    check_no_upper_layers(block)
    gate_net = units[0][1]["g"]
    source_net = units[0][1]["s"]
    check_pins(block, {nets_["d"] for _, nets_, _ in units} | {gate_net, source_net})
    links = Connectivity(block)
    source = links.pin_net(block.pins_of(source_net)[0])
    gate = {links.pin_net(pin) for pin in block.pins_of(gate_net) if pin.box.width() < 1000}
    assert len(gate) == 1
    drain_of = {}
    for _, nets_, _ in units:
        bus = [pin for pin in block.pins_of(nets_["d"]) if pin.box.width() > 1000][0]
        drain_of[links.pin_net(bus)] = nets_["d"]
    assert len(drain_of) == len(units)

    counts = {nets_["d"]: 0 for _, nets_, _ in units}
    dummies = 0
    for finger in links.gates:
        left, poly, right = links.terminals(finger)
        if left == poly == right == source:
            dummies += 1
            continue
        assert poly in gate
        drains = {left, right} - {source}
        assert len(drains) == 1 and {left, right} - drains == {source}
        counts[drain_of[drains.pop()]] += 1
    assert dummies == 2
    assert counts == {nets_["d"]: nf for _, nets_, nf in units}


def test_mirror_centroid_of_even_units():
    units = [("MA", nets("A", "G", "S", "B"), 4), ("MB", nets("B1", "G", "S", "B"), 8)]
    block = mirror(new_layout(), "dut", "nfet_01v8", 0.5, 0.5, units)
    links = Connectivity(block)
    row = region(block, "diff").bbox()
    middle = (row.left + row.right) / 2
    for _, nets_, _ in units:
        bus = [pin for pin in block.pins_of(nets_["d"]) if pin.box.width() > 1000][0]
        net = links.pin_net(bus)
        xs = [finger.bbox().center().x for finger in links.gates if net in links.terminals(finger)]
        assert abs(sum(xs) / len(xs) - middle) < 1, f"{nets_['d']} off centre"


@pytest.mark.parametrize("units", [
    [],
    [("MB1", nets("IBIAS", "IBIAS", "VSS", "VSS"), 2), ("MB2", nets("N2", "OTHER", "VSS", "VSS"), 2)],
    [("MB1", nets("IBIAS", "IBIAS", "VSS", "VSS"), 2), ("MB2", nets("N2", "IBIAS", "VIN", "VSS"), 2)],
    [("MB1", nets("IBIAS", "IBIAS", "VSS", "VSS"), 0)],
    [("MB1", nets("IBIAS", "IBIAS", "VSS", "VSS"))],
    [("MB1", nets("IBIAS", "IBIAS", "VSS", "VSS"), 1), ("MB1", nets("N2", "IBIAS", "VSS", "VSS"), 1)],
])
def test_mirror_garbled_input(units):
    with pytest.raises(ValueError) as error:
        mirror(new_layout(), "dut", "nfet_01v8", 0.5, 0.5, units)
    assert "\n" not in str(error.value) and str(error.value)


def test_mirror_unknown_kind():
    with pytest.raises(ValueError) as error:
        mirror(new_layout(), "dut", "nokit_fet", 0.5, 0.5, PMIRROR)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("inner", [kdb.Box(-1000, -2000, 6000, 3000), kdb.Box(0, 0, 4300, 4770),
                                   kdb.Box(0, 0, 1000, 1000)])
def test_ring_closed_and_contacted(kind, inner):
    print(f"{kind} ring around {inner.width() / 1000:g} x {inner.height() / 1000:g} um")
    layout = new_layout()
    block = guard_ring(layout, "ring", inner, kind, "NET")
    check_grid(block)
    for name in ("tap", "li1", "met1"):
        ring = region(block, name)
        polygons = list(ring.each())
        assert len(polygons) == 1 and polygons[0].holes() == 1, f"{name} ring not closed"
        assert kdb.Region(polygons[0]).holes().bbox().contains(inner.p1)
        assert (kdb.Region(polygons[0].bbox()) - ring).bbox().contains(inner.p2)
    tap = region(block, "tap")
    implant = region(block, "psdm" if kind == "p" else "nsdm")
    assert (tap - implant).is_empty()
    if kind == "n":
        assert (kdb.Region(inner) - region(block, "nwell")).is_empty()
        assert (tap.sized(tech.um(tech.NWELL_ENCLOSURE)) - region(block, "nwell")).is_empty()
    else:
        assert region(block, "nwell").is_empty()
    # every side contacted, the cuts along a side one contact pitch apart
    pitch = tech.um(CONTACT_PITCH)
    for name in ("licon1", "mcon"):
        cuts = region(block, name)
        corners = kdb.Region()
        for first in block.pins:
            for second in block.pins:
                if first is not second:
                    corners.insert(first.box & second.box)
        for side in block.pins:
            own = (kdb.Region(side.box) - corners) & cuts
            assert own.count() >= 1, f"{name} missing on a side"
        bottom = sorted(cut.bbox().left for cut in cuts.interacting(kdb.Region(block.pins[0].box)).each())
        assert {right - left for left, right in zip(bottom, bottom[1:])} <= {pitch}
    assert {pin.net for pin in block.pins} == {"NET"} and all(pin.layer == "met1" for pin in block.pins)


@pytest.mark.parametrize("arguments", [
    (kdb.Box(0, 0, 1000, 1000), "x", "NET"),
    (kdb.Box(), "p", "NET"),
    (kdb.Box(0, 0, 1001, 1000), "p", "NET"),
    (kdb.Box(0, 0, 1000, 1000), "n", ""),
    ((0, 0, 1000, 1000), "n", "NET"),
])
def test_ring_garbled_input(arguments):
    with pytest.raises(ValueError) as error:
        guard_ring(new_layout(), "ring", *arguments)
    assert "\n" not in str(error.value) and str(error.value)
