"""Top cell of the regulator"""

import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from icecap import design as design_record
from icecap.design import DesignError
from icecap.layout import route, tech
from icecap.layout.block import Block, Pin
from icecap.layout.mim_cap import MET3_KEEPOUT

MOS = ("pfet_01v8", "nfet_01v8")
GROUND = "VSS"
POWER = ("VIN", "VOUT")

# placement, um
EDGE = 1.0
BLOCK_SPACE = 2.0
ROW_MARGIN = 0.6
MIN_CHANNEL = 2.0
CAP_CLEARANCE = 1.5

# routing, um
STRAP_WIDTH = 0.4
STRAP_SPACE = 0.3
WIDE_STRAP_WIDTH = 1.0
VIA_REACH = 2.0
TRUNK_WIDTH = 0.8
TRUNK_SPACE = 0.5
POWER_TRUNK_WIDTH = 5.0
SPINE_WIDTH = 0.6
SPINE_SPACE = 0.4
PORT_PIN_LENGTH = 1.0
ISLAND_CLEARANCE = 1.0
GRID_UNITS = round(tech.GRID / tech.DBU)


@dataclass
class Part:
    """A placed block: its lower left corner sits at (x, y) of the top cell, rotated by 90 degrees if turned."""

    name: str
    block: Block
    x: int = 0
    y: int = 0
    own_pins: int = None
    turned: bool = False

    def turn(self):
        return kdb.Trans.R90 if self.turned else kdb.Trans.R0

    def bbox(self):
        return self.block.bbox().transformed(self.turn())

    @property
    def width(self):
        return self.bbox().width()

    @property
    def height(self):
        return self.bbox().height()

    def trans(self):
        box = self.bbox()
        return kdb.Trans(self.x - box.left, self.y - box.bottom) * self.turn()

    def pins(self):
        trans = self.trans()
        return [Pin(pin.net, pin.layer, pin.box.transformed(trans)) for pin in self.block.pins]

    def device_pins(self):
        """Pins of the device itself, without those of its guard ring."""
        return self.pins()[:self.own_pins]


@dataclass
class Channel:
    """A horizontal band of met3 trunks below a row; trunks maps a net to its box."""

    nets: list
    wide: set = field(default_factory=set)
    clearance: float = ROW_MARGIN
    trunks: dict = field(default_factory=dict)
    bottom: int = 0

    def width_of(self, net):
        return tech.um(POWER_TRUNK_WIDTH if net in self.wide else TRUNK_WIDTH)

    def height(self, margin_below):
        tracks = sum(self.width_of(net) for net in self.nets) + tech.um(TRUNK_SPACE) * (len(self.nets) - 1)
        return max(tech.um(MIN_CHANNEL), tracks + tech.um(self.clearance) + margin_below)


def _primitives():
    from icecap.layout.guard_ring import guard_ring
    from icecap.layout.mim_cap import mim_cap
    from icecap.layout.mirror import mirror
    from icecap.layout.mos_array import mos_array
    from icecap.layout.xhigh_po import xhigh_po
    return mos_array, mirror, guard_ring, mim_cap, xhigh_po


def _wrap(layout, name, block, ring):
    cell = layout.create_cell(name)
    cell.insert(kdb.CellInstArray(block.cell.cell_index(), kdb.Trans()))
    cell.insert(kdb.CellInstArray(ring.cell.cell_index(), kdb.Trans()))
    return Block(cell, list(block.pins) + list(ring.pins))


def _side_by_side(layout, name, blocks):
    """Blocks in one cell, left to right and bottom aligned, BLOCK_SPACE apart."""
    cell = layout.create_cell(name)
    pins = []
    x = 0
    for block in blocks:
        box = block.bbox()
        trans = kdb.Trans(x - box.left, -box.bottom)
        cell.insert(kdb.CellInstArray(block.cell.cell_index(), trans))
        pins += [Pin(pin.net, pin.layer, pin.box.transformed(trans)) for pin in block.pins]
        x += box.width() + tech.um(BLOCK_SPACE)
    return Block(cell, pins)


def _is_pass(device):
    return device.kind in MOS and {device.pins["d"], device.pins["s"]} == set(POWER)


def _body(design, devices):
    bodies = {device.pins["b"] for device in devices}
    if len(bodies) > 1:
        raise DesignError(f"{design.path}: devices {', '.join(d.name for d in devices)} share a block "
                          f"but not a body net")
    body = bodies.pop()
    if devices[0].kind == "nfet_01v8" and body != GROUND:
        raise DesignError(f"{design.path}: nfet {devices[0].name} has its body on {body}, "
                          f"but only {GROUND} taps the substrate")
    return body


def _group(design, devices):
    first = devices[0]
    for device in devices[1:]:
        same = (device.kind == first.kind and device.w == first.w and device.l == first.l
                and device.pins["g"] == first.pins["g"] and device.pins["s"] == first.pins["s"])
        if not same:
            raise DesignError(f"{design.path}: group {first.group} mixes {first.name} and {device.name}, "
                              f"which differ in kind, w, l, gate or source")
    return first


def make_parts(layout, design):
    """Draw every device of the design; returns the pass, pfet, nfet, resistor and capacitor parts."""
    mos_array, mirror, guard_ring, mim_cap, xhigh_po = _primitives()
    prefix = design.name
    passes, pfets, nfets, resistors, caps = [], [], [], [], []
    groups = {}
    for device in design.devices:
        if device.kind in MOS and device.group:
            groups.setdefault(device.group, []).append(device)

    # Ungrouped MOS devices of one kind and body net share one ring, because every ring adds its own mesh of taps
    # to the extracted body net. The pass device keeps a ring of its own.
    ungrouped = {}
    for device in design.devices:
        if device.kind in MOS and not device.group and not _is_pass(device):
            ungrouped.setdefault((device.kind, device.pins["b"]), []).append(device)
    sharing = {member.name: members for members in ungrouped.values() if len(members) > 1 for member in members}

    def ringed(name, block, devices):
        body = _body(design, devices)
        kind = "n" if devices[0].kind == "pfet_01v8" else "p"
        ring = guard_ring(layout, f"{prefix}_{name}_ring", block.bbox(), kind, body)
        return _wrap(layout, f"{prefix}_{name}_ringed", block, ring)

    done = set()
    for device in design.devices:
        try:
            if device.kind in MOS and device.group:
                if device.group in done:
                    continue
                done.add(device.group)
                members = groups[device.group]
                first = _group(design, members)
                units = [(member.name, dict(member.pins), member.nf) for member in members]
                block = mirror(layout, f"{prefix}_{device.group}", first.kind, first.w, first.l, units)
                part = Part(device.group, ringed(device.group, block, members), own_pins=len(block.pins))
            elif device.name in sharing:
                members = sharing[device.name]
                if device is not members[0]:
                    continue
                name = f"{device.kind}_{device.pins['b']}_shared"
                arrays = [mos_array(layout, f"{prefix}_{member.name}", member.kind, member.w, member.l, member.nf,
                                    dict(member.pins)) for member in members]
                block = _side_by_side(layout, f"{prefix}_{name}", arrays)
                part = Part(name, ringed(name, block, members), own_pins=len(block.pins))
            elif device.kind in MOS:
                block = mos_array(layout, f"{prefix}_{device.name}", device.kind, device.w, device.l, device.nf,
                                  dict(device.pins))
                part = Part(device.name, ringed(device.name, block, [device]), own_pins=len(block.pins))
            elif device.kind == "res_xhigh_po":
                block = xhigh_po(layout, f"{prefix}_{device.name}", device.w, device.l, device.series,
                                 device.parallel, dict(device.pins))
                part = Part(device.name, block)
            else:
                block = mim_cap(layout, f"{prefix}_{device.name}", device.w, device.l, device.parallel,
                                dict(device.pins))
                part = Part(device.name, block)
        except ValueError as error:
            raise DesignError(f"{design.path}: {device.group or device.name} can't be drawn ({error})") from None

        if _is_pass(device) and not device.group:
            passes.append(part)
        elif device.kind == "pfet_01v8":
            pfets.append(part)
        elif device.kind == "nfet_01v8":
            nfets.append(part)
        elif device.kind == "res_xhigh_po":
            resistors.append(part)
        else:
            caps.append(part)
    return passes, pfets, nfets, resistors, caps


def _rows(passes, pfets, nfets, resistors, caps):
    """Rows of parts, bottom first, and the indices of the rows of the analog core; turns tall resistors."""
    space = tech.um(BLOCK_SPACE)

    def span(parts):
        return sum(part.width for part in parts) + space * max(0, len(parts) - 1)

    # lay a resistor on its side where it would stand taller than every capacitor
    tallest = max((part.height for part in caps), default=0)
    for part in resistors:
        part.turned = part.height > tallest and part.width < part.height

    everything = passes + pfets + nfets + resistors + caps
    area = sum(part.width * part.height for part in everything)
    limit = max([span(passes), round(area ** 0.5)] + [part.width for part in everything])

    # Fill rows first fit, tallest part first, so that a long resistor shares its row with other tall parts
    # rather than stretching a row of short ones.
    def wrap(parts):
        rows = []
        for part in sorted(parts, key=lambda part: (-part.height, -part.width)):
            for row in rows:
                if span(row + [part]) <= limit:
                    row.append(part)
                    break
            else:
                rows.append([part])
        return rows

    core = wrap(pfets) + wrap(nfets)
    rows = [row for row in [passes] + core + wrap(resistors + caps) if row]
    first = 1 if passes else 0
    return rows, list(range(first, first + len(core)))


def _ordered(nets, design, first=()):
    order = list(first) + [net for net in design.nets() if net not in first]
    return sorted(set(nets), key=order.index)


def _clusters(boxes, width):
    """Pins of one net gathered where a single strap of the width can pass over all of them."""
    clusters = []
    for box in sorted(boxes, key=lambda box: (box.left, box.bottom)):
        for cluster in clusters:
            low = max(cluster[0], box.left)
            high = min(cluster[1], box.right)
            if high - low >= width:
                cluster[0], cluster[1] = low, high
                cluster[2].append(box)
                break
        else:
            clusters.append([box.left, box.right, [box]])
    return clusters


def _requests(part, wide):
    """Straps for every pin of a part; the widest pin of each power net also gets wide optional straps."""
    width = tech.um(STRAP_WIDTH)
    pins = {}
    for pin in part.pins():
        if pin.layer not in ("met1", "met2"):
            raise ValueError(f"pin {pin.net} of {part.name} is on {pin.layer}, not met1 or met2")
        if pin.box.width() < width:
            raise ValueError(f"pin {pin.net} of {part.name} is {pin.box.width() * tech.DBU:.3f} um wide, "
                             f"narrower than a {STRAP_WIDTH} um strap")
        pins.setdefault((pin.net, pin.layer), []).append(pin.box)

    requests = []
    for (net, layer), boxes in pins.items():
        for low, high, cluster in _clusters(boxes, width):
            requests.append(route.Request(net, low, high, width, cluster, layer))

    # split each power pin of the device into segments with room for one wide strap of either net, and land
    # the wide straps on every pin of the net below the device's own, so that its ring is tied on the way
    wide_width = tech.um(WIDE_STRAP_WIDTH)
    segment = 2 * (wide_width + tech.um(STRAP_SPACE))
    own = [pin for pin in part.device_pins() if pin.net in wide]
    for net in sorted({pin.net for pin in own}):
        box = max((pin.box for pin in own if pin.net == net), key=lambda box: (box.width(), -box.bottom))
        layer = next(pin.layer for pin in own if pin.box == box)
        landings = [pin.box for pin in part.pins() if pin.net == net and pin.layer == layer
                    and pin.box.bottom <= box.bottom]
        count = box.width() // segment
        for index in range(count):
            low = box.left + index * box.width() // count
            high = box.left + (index + 1) * box.width() // count
            requests.append(route.Request(net, -(-low // GRID_UNITS) * GRID_UNITS, high // GRID_UNITS * GRID_UNITS,
                                          wide_width, landings, layer, optional=True))
    return requests


def _ring_thickness(guard_ring):
    """Width of a guard ring's band outside its inner box, measured on a scratch layout."""
    scratch = kdb.Layout()
    scratch.dbu = tech.DBU
    inner = tech.box(0, 0, 10, 10)
    ring = guard_ring(scratch, "probe", inner, "p", GROUND).bbox()
    return max(inner.left - ring.left, inner.bottom - ring.bottom, ring.right - inner.right, ring.top - inner.top)


def _check_pads(design, strap, pads, bottom):
    """Stop where a strap would run over or beside a met2 pin of another net."""
    top = max(pin.top for pin in strap.request.pins)
    reach = kdb.Box(strap.x1, bottom, strap.x2, top).enlarged(tech.um(STRAP_SPACE), 0)
    for pad in pads:
        if pad.net != strap.net and reach.overlaps(pad.box):
            raise DesignError(f"{design.path}: a strap of net {strap.net} would touch the met2 pin of net {pad.net} "
                              f"at x = {pad.box.left * tech.DBU:.3f} um")


def _draw_strap(top, layout, strap, trunk):
    """A met2 strap from its pins down to its trunk, with vias at both ends."""
    landings = []
    for pin in sorted(strap.request.pins, key=lambda box: (box.bottom, box.left)):
        if pin.left > strap.x1 or pin.right < strap.x2:
            continue
        area = pin & kdb.Box(strap.x1, pin.bottom, strap.x2, min(pin.top, pin.bottom + tech.um(VIA_REACH)))
        if not any(area.overlaps(landing) for landing in landings):
            landings.append(area)
    top.shapes(tech.layer(layout, "met2")).insert(
        kdb.Box(strap.x1, trunk.bottom, strap.x2, max(box.top for box in landings)))
    if strap.request.layer == "met1":
        for box in landings:
            route.via(top, layout, "met1", "met2", box)
    route.via(top, layout, "met2", "met3", kdb.Box(strap.x1, trunk.bottom, strap.x2, trunk.top))


def build(design):
    """Draw, place and wire every device of a design into a klayout.db.Layout with the top cell design.name."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(design.name)
    passes, pfets, nfets, resistors, caps = make_parts(layout, design)
    rows, core = _rows(passes, pfets, nfets, resistors, caps)
    guard_ring = _primitives()[2]

    # collect nets per channel, one channel below every row
    cap_ids = {id(part) for part in caps}
    channels = []
    for index, row in enumerate(rows):
        nets = {pin.net for part in row for pin in part.block.pins}
        if core and index == core[0]:
            nets.add(GROUND)
        unknown = nets - set(design.nets())
        if unknown:
            raise DesignError(f"{design.path}: a primitive returned a pin on net {sorted(unknown)[0]}, "
                              f"which no device names")
        wide = set(POWER) & nets if row is passes else set()
        first = POWER if row is passes else ()
        clearance = CAP_CLEARANCE if any(id(part) in cap_ids for part in row) else ROW_MARGIN
        channels.append(Channel(_ordered(nets, design, first), wide, clearance))

    # give a spine to every net that appears in more than one channel
    spanning = [net for net in design.nets() if sum(net in channel.nets for channel in channels) > 1]
    spine_pitch = tech.um(SPINE_WIDTH + SPINE_SPACE)
    spines = {net: tech.um(EDGE) + index * spine_pitch for index, net in enumerate(spanning)}
    left = tech.um(EDGE) + len(spanning) * spine_pitch + tech.um(BLOCK_SPACE)
    reserve = _ring_thickness(guard_ring) + tech.um(ISLAND_CLEARANCE) if core else 0

    # Stack channels and rows upwards, leaving room for the island ring around the core rows. The trunks of a
    # channel above a capacitor row keep the capacitor's met3 clearance from its bottom plates.
    y = 0
    for index, (row, channel) in enumerate(zip(rows, channels)):
        channel.bottom = y
        below = 0
        if index:
            holds_cap = any(id(part) in cap_ids for part in rows[index - 1])
            below = tech.um(MET3_KEEPOUT if holds_cap else ROW_MARGIN)
        y += channel.height(below)
        track = y - tech.um(channel.clearance)
        for net in channel.nets:
            width = channel.width_of(net)
            channel.trunks[net] = kdb.Box(0, track - width, 0, track)
            track -= width + tech.um(TRUNK_SPACE)
        if core and index == core[0]:
            y += reserve
        x = left + (reserve if index in core else 0)
        for part in row:
            part.x, part.y = x, y
            x += part.width + tech.um(BLOCK_SPACE)
        y += max(part.height for part in row)
        if core and index == core[-1]:
            y += reserve
    height = y + tech.um(EDGE)

    # place the blocks and the island ring
    for row in rows:
        for part in row:
            top.insert(kdb.CellInstArray(part.block.cell.cell_index(), part.trans()))
    island = None
    if core:
        inner = kdb.Box()
        for index in core:
            for part in rows[index]:
                inner += kdb.Box(part.x, part.y, part.x + part.width, part.y + part.height)
        inner = inner.enlarged(tech.um(ISLAND_CLEARANCE), tech.um(ISLAND_CLEARANCE))
        try:
            ring = guard_ring(layout, f"{design.name}_island", inner, "p", GROUND)
        except ValueError as error:
            raise DesignError(f"{design.path}: the island ring can't be drawn ({error})") from None
        island = Part("island", ring, ring.bbox().left, ring.bbox().bottom)
        top.insert(kdb.CellInstArray(ring.cell.cell_index(), kdb.Trans()))

    # allocate and draw straps
    extents = {}
    for index, (row, channel) in enumerate(zip(rows, channels)):
        parts = row + ([island] if island and index == core[0] else [])
        requests = []
        try:
            for part in parts:
                requests += _requests(part, channel.wide)
            straps = route.allocate(requests, tech.um(STRAP_SPACE))
        except ValueError as error:
            raise DesignError(f"{design.path}: {error}") from None
        pads = [pin for part in parts for pin in part.pins() if pin.layer == "met2"]
        for strap in straps:
            _check_pads(design, strap, pads, channel.trunks[strap.net].bottom)
            try:
                _draw_strap(top, layout, strap, channel.trunks[strap.net])
            except ValueError as error:
                raise DesignError(f"{design.path}: a strap of net {strap.net} can't land ({error})") from None
            low, high = extents.get((index, strap.net), (strap.x1, strap.x2))
            extents[(index, strap.net)] = (min(low, strap.x1), max(high, strap.x2))

    # stretch trunks to the spines and to the port pins on the left edge
    ports = {}
    for index, channel in enumerate(channels):
        for net in channel.nets:
            low, high = extents[(index, net)]
            if net in spines:
                low = min(low, spines[net])
                high = max(high, spines[net] + tech.um(SPINE_WIDTH))
            if net in design.ports and net not in ports:
                ports[net] = channel
                if net not in POWER:
                    low = 0
            trunk = channel.trunks[net]
            channel.trunks[net] = kdb.Box(low, trunk.bottom, high, trunk.top)
            top.shapes(tech.layer(layout, "met3")).insert(channel.trunks[net])

    # draw spines
    for net, x in spines.items():
        trunks = [channel.trunks[net] for channel in channels if net in channel.nets]
        spine = kdb.Box(x, min(trunk.bottom for trunk in trunks), x + tech.um(SPINE_WIDTH),
                        max(trunk.top for trunk in trunks))
        top.shapes(tech.layer(layout, "met2")).insert(spine)
        for trunk in trunks:
            route.via(top, layout, "met2", "met3", kdb.Box(spine.left, trunk.bottom, spine.right, trunk.top))

    # label the ports
    for net in design.ports:
        if net not in ports:
            raise DesignError(f"{design.path}: port {net} reaches no device")
        trunk = ports[net].trunks[net]
        if net in POWER:
            pin = trunk
        else:
            pin = kdb.Box(trunk.left, trunk.bottom, trunk.left + tech.um(PORT_PIN_LENGTH), trunk.top)
        centre = kdb.Trans(pin.center().x // GRID_UNITS * GRID_UNITS, pin.center().y // GRID_UNITS * GRID_UNITS)
        top.shapes(tech.layer(layout, "met3", tech.PINS["met3"][1])).insert(pin)
        top.shapes(tech.layer(layout, "met3", tech.LABELS["met3"][1])).insert(kdb.Text(net, centre))

    # mark the cell boundary
    right = max(part.x + part.width for row in rows for part in row)
    if island:
        right = max(right, island.x + island.width)
    top.shapes(tech.layer(layout, "prboundary")).insert(kdb.Box(0, 0, right + tech.um(EDGE), height))
    return layout


def write(layout, path):
    """Write GDS through a temporary file in the same folder, without time stamps."""
    path = Path(path)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    try:
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".gds")
    except OSError as error:
        raise DesignError(f"{path}: can't be written ({error.strerror})") from None
    os.close(handle)
    try:
        layout.write(temporary, options)
        os.replace(temporary, path)
    except (OSError, RuntimeError) as error:
        Path(temporary).unlink(missing_ok=True)
        raise DesignError(f"{path}: can't be written ({str(error).splitlines()[0]})") from None
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def main(args):
    folder = Path(args.folder)
    design = design_record.load(folder / "sizes.toml")
    layout = build(design)
    path = folder / f"{design.name}.gds"
    write(layout, path)
    box = layout.top_cell().dbbox()
    print(f"icecap layout: {path} ({box.width():.2f} x {box.height():.2f} um)")
    from icecap.layout import lef
    abstract = folder / f"{design.name}.lef"
    lef.write(layout.top_cell(), abstract, f"icecap layout {folder.as_posix()}")
    print(f"icecap layout: {abstract}")
    return 0
