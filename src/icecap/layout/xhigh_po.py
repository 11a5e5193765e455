"""Precision poly resistor"""

import math

import klayout.db as kdb

from icecap.layout.block import Block, Pin
from icecap.layout.tech import DBU, GRID, cut_array, layer, um

XHIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
# The kit's PCell allows 0.5 um, but Magic measures the body without the 0.08 um contact surround at
# each end and wants 0.35 um of it (P+ poly.1a), so a shorter segment fails its full rules.
XHIGH_PO_MIN_LENGTH = 0.51
GENERIC_MODEL = "sky130_fd_pr__res_xhigh_po"

# resistor head rules
LICON_SLOT_WIDTH = 0.19
LICON_SLOT_LENGTH = 2.0
LICON_SLOT_SPACING = 0.52
POLY_ENCLOSURE_LICON_SLOT = 0.08
LI_ENCLOSURE_LICON = 0.08
MCON_SIZE = 0.17
MCON_SPACING = 0.19
MET1_ENCLOSURE_MCON = 0.06

# A terminal narrower than this gets a wider met1 landing, so that a strap and its vias fit on it. Between two
# segments a landing can grow by at most 0.17 um a side, half the resistor spacing less m1.2.
PIN_WIDTH_MIN = 0.5

# implant and marker rules
POLY_RESISTOR_SPACING = 0.48
URPM_ENCLOSURE_POLY = 0.2
URPM_MIN_WIDTH = 1.27
PSDM_ENCLOSURE_POLY = 0.11
NPC_ENCLOSURE_POLY = 0.095

# Magic takes the head as the poly outside the poly_res marker, grown 0.08 um back into the body, and asks for
# 2.16 um of it, so the head runs 2.08 um past the marker and the slot starts at the marker's edge.
HEAD_LENGTH = LICON_SLOT_LENGTH + POLY_ENCLOSURE_LICON_SLOT


def model_name(w):
    """The kit's subcircuit for a res_xhigh_po of width w um."""
    check_width(w)
    return f"{GENERIC_MODEL}_{w:.2f}".replace(".", "p")


def check_width(w):
    """Stop on a width that is not one of the kit's."""
    if not isinstance(w, (int, float)) or isinstance(w, bool) or math.isnan(w):
        raise ValueError(f"res_xhigh_po w {w!r} is not a number")
    if not any(abs(w - width) < 1e-9 for width in XHIGH_PO_WIDTHS):
        widths = ", ".join(f"{width}" for width in XHIGH_PO_WIDTHS)
        raise ValueError(f"res_xhigh_po w = {w} um is not a kit width ({widths} um)")


def check_length(l):
    """Stop on a segment length the kit does not allow."""
    if not isinstance(l, (int, float)) or isinstance(l, bool) or math.isnan(l):
        raise ValueError(f"res_xhigh_po l {l!r} is not a number")
    if l < XHIGH_PO_MIN_LENGTH:
        raise ValueError(f"res_xhigh_po l = {l} um is below the kit's {XHIGH_PO_MIN_LENGTH} um")
    try:
        um(l)
    except ValueError:
        raise ValueError(f"res_xhigh_po l = {l} um is off the {GRID} um grid") from None


def check_count(value, what):
    """Stop on a segment count that is not a positive integer."""
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise ValueError(f"res_xhigh_po {what} = {value!r} must be a whole number of segments, 1 or more")


def slots(width):
    """Left and right edges of the licon slots across a head `width` wide (database units)."""
    size, step = um(LICON_SLOT_WIDTH), um(LICON_SLOT_WIDTH + LICON_SLOT_SPACING)
    border = um(POLY_ENCLOSURE_LICON_SLOT)
    count = (width - 2 * border - size) // step + 1
    grid = round(GRID / DBU)
    left = ((width - (count - 1) * step - size) // 2) // grid * grid
    return [(left + index * step, left + index * step + size) for index in range(count)]


def mcons(area):
    """Mcon cuts centred in the head box `area`, with met1 enclosure on every side."""
    return cut_array(area, um(MCON_SIZE), um(MCON_SPACING), um(MET1_ENCLOSURE_MCON))


def xhigh_po(layout, name, w, l, series, parallel, nets, model=None):
    """res_xhigh_po of `series` x `parallel` straight segments, each w x l um, running along y.

    Banks of `parallel` segments side by side are joined at both heads in met1, and the banks are chained
    head to head in met1. The p terminal is the lower strap of the first bank, n the free strap of the last.
    """
    check_width(w)
    expected = model_name(w)
    if model is not None and model not in (expected, GENERIC_MODEL):
        raise ValueError(f"device {model!r} is not {expected}, the kit's res_xhigh_po of width {w} um")
    check_length(l)
    check_count(series, "series")
    check_count(parallel, "parallel")
    if not isinstance(nets, dict) or set(nets) != {"p", "n"}:
        raise ValueError(f"res_xhigh_po nets must name p and n, not {nets!r}")

    cell = layout.create_cell(name)
    width, length, head = um(w), um(l), um(HEAD_LENGTH)
    pitch = width + um(POLY_RESISTOR_SPACING)
    count = series * parallel
    span = (count - 1) * pitch + width
    total = 2 * head + length

    def draw(layer_name, shape):
        cell.shapes(layer(layout, layer_name)).insert(shape)

    # widen urpm to its minimum width over a narrow resistor
    grid = round(GRID / DBU)
    margin_x = max(um(URPM_ENCLOSURE_POLY), -(-(um(URPM_MIN_WIDTH) - span) // (2 * grid)) * grid)
    margin_y = um(URPM_ENCLOSURE_POLY)

    # draw segments with their heads
    contact = um(LI_ENCLOSURE_LICON)
    lower_heads, upper_heads = [], []
    for index in range(count):
        left = margin_x + index * pitch
        bottom = margin_y
        draw("poly", kdb.Box(left, bottom, left + width, bottom + total))
        draw("poly_res", kdb.Box(left, bottom + head, left + width, bottom + head + length))
        lower = kdb.Box(left, bottom, left + width, bottom + head + contact)
        upper = kdb.Box(left, bottom + head + length - contact, left + width, bottom + total)
        slot = um(LICON_SLOT_LENGTH)
        for start, end in slots(width):
            draw("licon1", kdb.Box(left + start, bottom + head - slot, left + end, bottom + head))
            draw("licon1", kdb.Box(left + start, bottom + head + length, left + end, bottom + head + length + slot))
        for box in (lower, upper):
            draw("li1", box)
            for cut in mcons(box):
                draw("mcon", cut)
        lower_heads.append(lower)
        upper_heads.append(upper)

    # draw implants over the whole array
    poly_area = kdb.Box(margin_x, margin_y, margin_x + span, margin_y + total)
    draw("urpm", poly_area.enlarged(margin_x, margin_y))
    draw("psdm", poly_area.enlarged(um(PSDM_ENCLOSURE_POLY), um(PSDM_ENCLOSURE_POLY)))
    draw("npc", poly_area.enlarged(um(NPC_ENCLOSURE_POLY), um(NPC_ENCLOSURE_POLY)))

    # join banks in met1, chaining them at alternate ends
    def strap(heads, first, last):
        box = heads[first] + heads[last]
        draw("met1", box)
        return box

    banks = [(bank * parallel, bank * parallel + parallel - 1) for bank in range(series)]
    p_box = strap(lower_heads, *banks[0])
    for bank, (first, last) in enumerate(banks):
        reach = banks[bank + 1][1] if bank + 1 < series else last
        n_box = strap(upper_heads if bank % 2 == 0 else lower_heads, first, reach)

    # Widen narrow terminals into landing pads. A single bank has both terminals over the same span, so there
    # each pad reaches out to its own side by a whole pad width, and the two straps need not share the span.
    pad = um(PIN_WIDTH_MIN)

    def landing(box, side):
        if series == 1:
            left, right = (pad, 0) if side < 0 else (0, pad)
            box = kdb.Box(box.left - left, box.bottom, box.right + right, box.top)
        elif box.width() < pad:
            grow = -(-(pad - box.width()) // (2 * grid)) * grid
            box = box.enlarged(grow, 0)
        else:
            return box
        draw("met1", box)
        return box

    return Block(cell, [Pin(nets["p"], "met1", landing(p_box, -1)), Pin(nets["n"], "met1", landing(n_box, 1))])
