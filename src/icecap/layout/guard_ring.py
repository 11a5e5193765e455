"""Tap guard rings"""

import klayout.db as kdb

from icecap.layout import tech
from icecap.layout.block import Block, Pin
from icecap.layout.mos_array import new_cell

RING_WIDTH = 0.5  # tap, li1 and met1 alike
CLEARANCE = 0.34  # inner box to the tap

# Contact the tap every 3 um rather than at the least pitch. Magic's resistance extraction joins every tap contact
# to the substrate sheet, and at the least pitch the rings put thousands of resistors on the extracted body nets,
# which slowed every extracted run. The tap from a contact to the midpoint between two is about 600 ohm, against
# 4.4 kohm a square of substrate.
CONTACT_PITCH = 3.0


def _frame(outer, width):
    """Four overlapping sides of a closed ring whose outer edge is outer."""
    x1, y1, x2, y2 = outer.left, outer.bottom, outer.right, outer.top
    return [
        kdb.Box(x1, y1, x2, y1 + width),
        kdb.Box(x1, y2 - width, x2, y2),
        kdb.Box(x1, y1, x1 + width, y2),
        kdb.Box(x2 - width, y1, x2, y2),
    ]


def guard_ring(layout, name, inner, kind, net):
    """A closed, contacted tap ring around inner (database units): p+ in the substrate, or n+ in an nwell over inner."""
    if kind not in ("p", "n"):
        raise ValueError(f"guard ring kind must be 'p' or 'n', got {kind!r}")
    if not isinstance(inner, kdb.Box) or inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise ValueError(f"guard ring needs a non-empty inner box, got {inner!r}")
    step = tech.um(tech.GRID)
    if any(value % step for value in (inner.left, inner.bottom, inner.right, inner.top)):
        raise ValueError(f"guard ring inner box {inner} is off the {tech.GRID} um grid")
    if not isinstance(net, str) or not net or any(char.isspace() for char in net):
        raise ValueError(f"guard ring net must be a name without spaces, got {net!r}")
    cell = new_cell(layout, name)

    def put(layer_name, region):
        cell.shapes(tech.layer(layout, layer_name)).insert(region)

    width = tech.um(RING_WIDTH)
    outer = inner.enlarged(tech.um(CLEARANCE) + width, tech.um(CLEARANCE) + width)
    sides = _frame(outer, width)
    ring = kdb.Region(sides).merged()

    # Draw the tap, its implant and well
    put("tap", ring)
    implant = tech.um(tech.IMPLANT_ENCLOSURE)
    put("psdm" if kind == "p" else "nsdm", ring.sized(implant))
    if kind == "n":
        well = tech.um(tech.NWELL_ENCLOSURE)
        put("nwell", kdb.Region(outer.enlarged(well, well)))

    # Contact it all round
    put("li1", ring)
    put("met1", ring)
    for size, least, layer_name in ((tech.LICON_SIZE, tech.LICON_SPACE, "licon1"),
                                    (tech.MCON_SIZE, tech.MCON_SPACE, "mcon")):
        size, least, space = tech.um(size), tech.um(least), tech.um(CONTACT_PITCH - size)
        offset = (width - size) // 10 * 5
        cuts = kdb.Region()
        for y in (outer.bottom + offset, outer.top - width + offset):
            for x in tech.cuts(outer.left + offset, outer.right - offset, size, space):
                cuts.insert(kdb.Box(x, y, x + size, y + size))

        # Keep the side cuts the least spacing clear of the cut rows of the top and bottom, so that a side shorter
        # than two pitches still takes one.
        for x in (outer.left + offset, outer.right - width + offset):
            low = outer.bottom + offset + size + least
            for y in tech.cuts(low, outer.top - offset - size - least, size, space):
                cuts.insert(kdb.Box(x, y, x + size, y + size))
        put(layer_name, cuts)

    pins = [Pin(net, "met1", side) for side in sides]
    return Block(cell, pins)
