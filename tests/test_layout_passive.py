"""Passive layout primitives"""

import klayout.db as kdb
import numpy
import pytest

from icecap.layout.mim_cap import CAPM_ENCLOSURE_MET3, CAPM_ENCLOSURE_VIA3, MET3_KEEPOUT, TAB_CLEARANCE, mim_cap
from icecap.layout.tech import DBU, MET1_SPACE, layer, um
from icecap.layout.xhigh_po import (HEAD_LENGTH, PIN_WIDTH_MIN, POLY_RESISTOR_SPACING, URPM_ENCLOSURE_POLY,
                                    XHIGH_PO_WIDTHS, model_name, xhigh_po)

# capm to unrelated met3 in Magic's rules (capm.11)
CAPM_MET3_SPACE = 1.34

CAP_NETS = {"top": "ct", "bottom": "cb"}
RES_NETS = {"p": "ra", "n": "rb"}

# A Block holds its cell but not the layout, which must outlive it.
LAYOUTS = []


def region(block, name):
    layout = block.cell.layout()
    return kdb.Region(block.cell.begin_shapes_rec(layer(layout, name))).merged()


def count(block, name):
    layout = block.cell.layout()
    return block.cell.shapes(layer(layout, name)).size()


def off_grid(block):
    layout = block.cell.layout()
    step = um(0.005)
    bad = []
    for index in layout.layer_indexes():
        for shape in block.cell.shapes(index).each():
            for point in shape.polygon.each_point_hull():
                if point.x % step or point.y % step:
                    bad.append((layout.get_info(index).to_s(), point.x, point.y))
    return bad


def make_cap(w=30.0, l=30.0, parallel=4, **keywords):
    layout = kdb.Layout()
    layout.dbu = DBU
    LAYOUTS.append(layout)
    return mim_cap(layout, "cc", w, l, parallel, CAP_NETS, **keywords)


def make_res(w=0.35, l=10.0, series=1, parallel=1, **keywords):
    layout = kdb.Layout()
    layout.dbu = DBU
    LAYOUTS.append(layout)
    return xhigh_po(layout, "rc", w, l, series, parallel, RES_NETS, **keywords)


def segments_between_pins(block):
    """Resistance from p to n in units of one segment, from the met1 and poly of the block."""
    metal = list(region(block, "met1").each())
    bodies = list(region(block, "poly_res").each())
    heads = kdb.Region(block.cell.begin_shapes_rec(layer(block.cell.layout(), "li1")))
    conductance = numpy.zeros((len(metal), len(metal)))
    for body in bodies:
        ends = []
        for head in heads.interacting(kdb.Region(body)).each():
            touching = [index for index, piece in enumerate(metal) if kdb.Region(piece).interacting(kdb.Region(head)).count()]
            assert len(touching) == 1, "a head touches no met1 or two pieces"
            ends.append(touching[0])
        assert len(ends) == 2, "a segment has not two heads"
        first, second = ends
        conductance[first, first] += 1
        conductance[second, second] += 1
        conductance[first, second] -= 1
        conductance[second, first] -= 1
    node = {}
    for pin in block.pins:
        node[pin.net] = [index for index, piece in enumerate(metal) if kdb.Region(piece).covering(kdb.Region(pin.box)).count()][0]
    source, sink = node["ra"], node["rb"]
    keep = [index for index in range(len(metal)) if index != sink]
    current = numpy.zeros(len(keep))
    current[keep.index(source)] = 1.0
    voltage = numpy.linalg.solve(conductance[numpy.ix_(keep, keep)], current)
    return voltage[keep.index(source)]


# grid
@pytest.mark.parametrize("parallel", [1, 3, 4])
def test_cap_on_grid(parallel):
    assert off_grid(make_cap(w=7.355, l=2.0, parallel=parallel)) == []


@pytest.mark.parametrize("w", XHIGH_PO_WIDTHS)
def test_res_on_grid(w):
    assert off_grid(make_res(w=w, l=1.005, series=2, parallel=3)) == []


# counts
@pytest.mark.parametrize("parallel", [1, 2, 3, 4, 5, 9])
def test_cap_unit_count(parallel):
    block = make_cap(w=2.0, l=3.0, parallel=parallel)
    assert count(block, "capm") == parallel
    assert all(abs(shape.box.width() * DBU - 2.0) < 1e-9 for shape in block.cell.shapes(layer(block.cell.layout(), "capm")).each())


def test_cap_array_near_square():
    block = make_cap(w=30.0, l=30.0, parallel=4)
    capm = region(block, "capm").bbox()
    assert abs(capm.width() - capm.height()) < um(1.0)


@pytest.mark.parametrize("series,parallel", [(1, 1), (4, 1), (1, 4), (3, 2), (2, 3)])
def test_res_segment_count(series, parallel):
    block = make_res(w=0.69, l=2.0, series=series, parallel=parallel)
    assert region(block, "poly_res").count() == series * parallel
    assert segments_between_pins(block) == pytest.approx(series / parallel)


def test_res_segment_length():
    block = make_res(w=1.41, l=12.5, series=2)
    for body in region(block, "poly_res").each():
        assert body.bbox().height() == um(12.5)
        assert body.bbox().width() == um(1.41)


# plates and enclosures
@pytest.mark.parametrize("parallel", [1, 3, 4])
def test_capm_inside_plates(parallel):
    block = make_cap(w=30.0, l=30.0, parallel=parallel)
    capm = region(block, "capm")
    margin = um(CAPM_ENCLOSURE_MET3)
    assert (capm.sized(margin) - region(block, "met3")).is_empty()
    assert (capm - region(block, "met4")).is_empty()
    assert (region(block, "via3").interacting(capm).sized(um(CAPM_ENCLOSURE_VIA3)) - capm).is_empty()


@pytest.mark.parametrize("parallel", [1, 3, 4])
def test_cap_plates_joined(parallel):
    block = make_cap(w=2.0, l=2.0, parallel=parallel)
    assert region(block, "met4").count() == 1
    assert region(block, "met3").count() == 2


def test_cap_vias_clear_of_capm():
    block = make_cap(w=2.0, l=2.0, parallel=2)
    capm = region(block, "capm")
    outside = region(block, "via3").not_interacting(capm)
    assert outside.count() > 0
    assert capm.separation_check(outside, um(0.14)).is_empty()
    assert capm.separation_check(region(block, "via2"), um(0.14)).is_empty()


# pins
@pytest.mark.parametrize("parallel", [1, 4])
def test_cap_pins(parallel):
    block = make_cap(w=30.0, l=30.0, parallel=parallel)
    assert sorted(pin.net for pin in block.pins) == ["cb", "ct"]
    capm = region(block, "capm")
    for pin in block.pins:
        assert pin.layer == "met2"
        assert pin.box.width() >= um(0.5) and pin.box.height() >= um(0.5)
        assert (kdb.Region(pin.box) - region(block, "met2")).is_empty()
        assert kdb.Region(pin.box).interacting(capm).is_empty()
        assert pin.box.bottom == block.bbox().bottom


def test_cap_pins_reach_plates():
    block = make_cap(w=2.0, l=2.0, parallel=1)
    pins = {pin.net: kdb.Region(pin.box) for pin in block.pins}
    met3 = list(region(block, "met3").each())
    bottom = [piece for piece in met3 if kdb.Region(piece).interacting(region(block, "capm")).count()]
    island = [piece for piece in met3 if not kdb.Region(piece).interacting(region(block, "capm")).count()]
    via2 = region(block, "via2")
    assert via2.interacting(pins["cb"]).interacting(kdb.Region(bottom[0])).count() > 0
    assert via2.interacting(pins["ct"]).interacting(kdb.Region(island[0])).count() > 0
    assert region(block, "via3").interacting(kdb.Region(island[0])).interacting(region(block, "met4")).count() > 0


@pytest.mark.parametrize("series", [1, 2, 3])
def test_res_pins(series):
    block = make_res(w=5.73, l=0.51, series=series, parallel=2)
    assert sorted(pin.net for pin in block.pins) == ["ra", "rb"]
    for pin in block.pins:
        assert pin.layer == "met1"
        assert (kdb.Region(pin.box) - region(block, "met1")).is_empty()


def test_res_model_names():
    assert model_name(5.73) == "sky130_fd_pr__res_xhigh_po_5p73"
    assert model_name(0.35) == "sky130_fd_pr__res_xhigh_po_0p35"


# limits
@pytest.mark.parametrize("w,l", [(2.0, 2.0), (30.0, 30.0), (2.0, 30.0)])
def test_cap_sizes_at_limits(w, l):
    assert count(make_cap(w=w, l=l, parallel=1), "capm") == 1


@pytest.mark.parametrize("w,l", [(1.995, 2.0), (2.0, 1.995), (30.005, 30.0), (30.0, 30.005), (10.001, 10.0)])
def test_cap_sizes_past_limits(w, l):
    with pytest.raises(ValueError) as error:
        make_cap(w=w, l=l, parallel=1)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("w", [0.34, 0.36, 0.5, 5.74, 6.0])
def test_res_width_not_in_kit(w):
    with pytest.raises(ValueError) as error:
        make_res(w=w)
    assert "\n" not in str(error.value)


def test_res_length_at_and_past_limit():
    assert region(make_res(l=0.51), "poly_res").count() == 1
    with pytest.raises(ValueError) as error:
        make_res(l=0.505)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("keywords", [{"series": 0}, {"parallel": 0}, {"series": -1}, {"parallel": 1.5}])
def test_res_count_refused(keywords):
    with pytest.raises(ValueError) as error:
        make_res(**keywords)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("parallel", [0, -2, 2.0, True])
def test_cap_count_refused(parallel):
    with pytest.raises(ValueError) as error:
        make_cap(parallel=parallel)
    assert "\n" not in str(error.value)


# garbled input
def test_garbled_input_refused():
    layout = kdb.Layout()
    for call in (
        lambda: mim_cap(layout, "a", "30", 30.0, 1, CAP_NETS),
        lambda: mim_cap(layout, "b", 30.0, 30.0, 1, {"top": "ct"}),
        lambda: mim_cap(layout, "f", 30.0, 30.0, 1, None),
        lambda: xhigh_po(layout, "c", None, 1.0, 1, 1, RES_NETS),
        lambda: xhigh_po(layout, "d", 0.35, float("nan"), 1, 1, RES_NETS),
        lambda: xhigh_po(layout, "e", 0.35, 1.0, 1, 1, {"plus": "ra", "n": "rb"}),
    ):
        with pytest.raises(ValueError) as error:
            call()
        assert "\n" not in str(error.value)


# other kits
def test_nokit_devices_refused():
    with pytest.raises(ValueError) as error:
        make_cap(model="nokit__cap_mim_m3_1")
    assert "\n" not in str(error.value)
    with pytest.raises(ValueError) as error:
        make_res(w=5.73, model="nokit__res_xhigh_po_5p73")
    assert "\n" not in str(error.value)


def test_res_model_must_match_width():
    with pytest.raises(ValueError):
        make_res(w=0.35, model="sky130_fd_pr__res_xhigh_po_5p73")
    assert region(make_res(w=0.35, model="sky130_fd_pr__res_xhigh_po_0p35"), "poly_res").count() == 1


# narrow resistors
@pytest.mark.parametrize("w,series,parallel", [(0.35, 1, 1), (0.35, 2, 1), (0.35, 20, 1), (0.35, 1, 2), (0.69, 1, 1),
                                               (0.69, 5, 1)])
def test_res_narrow_pins_take_a_strap(w, series, parallel):
    block = make_res(w=w, l=35.0, series=series, parallel=parallel)
    met1 = region(block, "met1")
    pins = {pin.net: pin.box for pin in block.pins}
    for net, box in pins.items():
        print(f"w {w} series {series} parallel {parallel}: pin {net} {box.width() * DBU:.3f} um wide")
        assert box.width() >= um(PIN_WIDTH_MIN)
        assert (kdb.Region(box) - met1).is_empty()
    assert met1.space_check(um(MET1_SPACE)).is_empty()
    assert segments_between_pins(block) == pytest.approx(series / parallel)
    if series == 1:
        for own, other in (("ra", "rb"), ("rb", "ra")):
            box, shared = pins[own], pins[other]
            alone = max(min(box.right, shared.left) - box.left, box.right - max(box.left, shared.right))
            print(f"pin {own} has {alone * DBU:.3f} um of x that pin {other} lacks")
            assert alone >= um(PIN_WIDTH_MIN)


def test_res_long_chain_compact():
    chain = make_res(w=0.35, l=35.0, series=20).bbox()
    print(f"20 segments of 35 um: {chain.width() * DBU:.2f} x {chain.height() * DBU:.2f} um")
    assert chain.width() == um(20 * 0.35 + 19 * POLY_RESISTOR_SPACING + 2 * URPM_ENCLOSURE_POLY)
    assert chain.height() == um(35.0 + 2 * HEAD_LENGTH + 2 * URPM_ENCLOSURE_POLY)
    single = make_res(w=0.35, l=70.0).bbox()
    print(f"one segment of 70 um: {single.width() * DBU:.2f} x {single.height() * DBU:.2f} um")
    assert single.width() <= um(0.35 + 2 * PIN_WIDTH_MIN)
    assert single.height() == um(70.0 + 2 * HEAD_LENGTH + 2 * URPM_ENCLOSURE_POLY)


# small capacitors
@pytest.mark.parametrize("w,l,parallel", [(2.0, 2.0, 1), (2.0, 30.0, 1), (30.0, 2.0, 1), (2.0, 2.0, 3)])
def test_cap_small_units_keep_met3_clear(w, l, parallel):
    block = make_cap(w=w, l=l, parallel=parallel)
    capm = region(block, "capm")
    met3 = region(block, "met3")
    island = met3.not_interacting(capm)
    pads = sorted((pin.box for pin in block.pins), key=lambda box: box.left)
    print(f"{w} x {l} um, {parallel} units: block {block.bbox()}, pads {pads}")
    assert met3.interacting(capm).count() == 1 and island.count() == 1
    assert capm.sized(um(CAPM_ENCLOSURE_MET3)).separation_check(island, um(MET3_KEEPOUT)).is_empty()
    assert capm.separation_check(island, um(CAPM_MET3_SPACE)).is_empty()
    assert pads[1].left - pads[0].right >= um(TAB_CLEARANCE)
    assert region(block, "met4").count() == 1
