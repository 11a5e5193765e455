"""Sizing of the regulator core"""

import json
import math
import os
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from icecap import design as record
from icecap import lut, paper, spec as specification, spice
from icecap.design import Design, DesignError, Device

# Choices of the [sizing] table of a specification: currents in uA, lengths and widths in um, gm/ID in 1/V
CHOICES = {
    "pm_margin_deg": "phase margin sized above the limit",
    "headroom_v": "least VDS above vdsat of every biasing device",
    "unit_ua": "current of one finger of the core and the mirrors",
    "error_ua": "M2",
    "cascode_ua": "M3",
    "ibias3_ua": "IBIAS3",
    "replica_ua": "MR",
    "feed_ua": "M13, the feed of the pfet mirror",
    "cascode_bias_ua": "bias of vcn, fed from VREF through RB1",
    "bleeder_ua": "bleeder on VOUT",
    "pass_l": "length of M1",
    "pass_max_w": "widest finger of M1 and of every other device",
    "gate_low_v": "lowest vg that M3 and IBIAS1 pull to at dropout",
    "error_l": "length of M2 and MR",
    "error_gm_id": "gm/ID of M2 and MR",
    "cascode_l": "length of M3",
    "cascode_gm_id": "gm/ID of M3",
    "nmirror_l": "length of the nfet mirror",
    "nmirror_gm_id": "gm/ID of the nfet mirror",
    "pmirror_l": "length of the pfet mirror",
    "pmirror_gm_id": "gm/ID of the pfet mirror",
    "bias_l": "length of MB9 and MB10",
    "tail_ua": "tail of the differential amplifier of IBIAS3",
    "pair_l": "length of M26 and M27",
    "pair_gm_id": "gm/ID of M26 and M27",
    "load_l": "length of M22, M23 and M25",
    "load_gm_id": "gm/ID of M22, M23 and M25",
    "boost_share": "share of the current that slews Cc and Cgd of M1 with the line step, added to IBIAS2",
    "ibias3_boost_share": "share of the same current added to IBIAS3 during the falling line step",
    "coupling_kohm": "R1 and R2",
    "coupling_ratio": "C2 over C1 and C4 over C3",
    "filter_kohm": "R3",
    "filter_tau_us": "R3 C5",
    "segment_um": "longest res_xhigh_po segment of R1 to R3 and RB1",
    "bias_gm_id": "gm/ID of MB9",
    "cc_unit_um": "side of the largest cap_mim_m3_1 unit",
    "cc_miller_share": "share of the Cc of expression 3 drawn from vc to vg",
    "cc_cascode_share": "share of the Cc of expression 3 drawn from vc to va, the source of M3",
    "rc_w": "width of the res_xhigh_po segments of Rc",
}

# sizing point and limits
SIZING_CORNER = "tt"
PASS_FINGERS = 128
DROPOUT_FRACTION = 0.02
WIDTH_STEP_UM = 0.05
LENGTH_STEP_UM = 0.01
MIN_WIDTH_UM = 0.42
RC_MIN_LENGTH_UM = 0.51
MIRROR_VDS_V = 0.3
CASCODE_VDS_V = 0.5
ERROR_VDS_V = 0.9
BISECTIONS = 50
SETTLE_STEPS = 4
PASS_STEPS = 8

# schematic of the cell: name, kind, pins, group and role of each device
TOPOLOGY = [
    ("M1", "pfet_01v8", {"d": "VOUT", "g": "vg", "s": "VIN", "b": "VIN"}, "", "pass"),
    ("M2", "pfet_01v8", {"d": "va", "g": "vset", "s": "VSNS", "b": "VSNS"}, "", "error"),
    ("MR", "pfet_01v8", {"d": "vset", "g": "vset", "s": "VREF", "b": "VREF"}, "", "replica"),
    ("M3", "nfet_01v8", {"d": "vg", "g": "vcn", "s": "va", "b": "VSS"}, "", "cascode"),
    ("MB1", "nfet_01v8", {"d": "IBIAS", "g": "IBIAS", "s": "VSS", "b": "VSS"}, "nmirror", "reference"),
    ("MB2", "nfet_01v8", {"d": "va", "g": "IBIAS", "s": "VSS", "b": "VSS"}, "nmirror", "ibias1"),
    ("MB5", "nfet_01v8", {"d": "vset", "g": "IBIAS", "s": "VSS", "b": "VSS"}, "nmirror", "replica sink"),
    ("MB11", "nfet_01v8", {"d": "VOUT", "g": "IBIAS", "s": "VSS", "b": "VSS"}, "nmirror", "output bleeder"),
    ("M21", "nfet_01v8", {"d": "vt", "g": "IBIAS", "s": "VSS", "b": "VSS"}, "nmirror", "differential amplifier tail"),
    ("MB6", "pfet_01v8", {"d": "vbp", "g": "vbp", "s": "VIN", "b": "VIN"}, "pmirror", "pfet mirror reference"),
    ("MB7", "pfet_01v8", {"d": "vg", "g": "vbp", "s": "VIN", "b": "VIN"}, "pmirror", "ibias2"),
    ("MB9", "nfet_01v8", {"d": "vcn", "g": "vcn", "s": "VSS", "b": "VSS"}, "", "cascode bias diode"),
    ("M13", "nfet_01v8", {"d": "vbn", "g": "vx", "s": "VSS", "b": "VSS"}, "", "IBIAS2 drive"),
    ("MB10", "nfet_01v8", {"d": "vbp", "g": "vcn", "s": "vbn", "b": "VSS"}, "", "pfet mirror feed cascode"),
    ("M26", "nfet_01v8", {"d": "vd2", "g": "vxf", "s": "vt", "b": "VSS"}, "", "differential pair, reference side"),
    ("M27", "nfet_01v8", {"d": "vd5", "g": "vy", "s": "vt", "b": "VSS"}, "", "differential pair, input side"),
    ("M22", "pfet_01v8", {"d": "vd2", "g": "vd2", "s": "VIN", "b": "VIN"}, "dpload", "load of M26"),
    ("M23", "pfet_01v8", {"d": "vb3", "g": "vd2", "s": "VIN", "b": "VIN"}, "dpload", "IBIAS3 drive"),
    ("M25", "pfet_01v8", {"d": "vd5", "g": "vd5", "s": "VIN", "b": "VIN"}, "", "load of M27"),
    ("M24", "nfet_01v8", {"d": "vb3", "g": "vb3", "s": "VSS", "b": "VSS"}, "ibias3", "IBIAS3 reference"),
    ("MB3", "nfet_01v8", {"d": "vg", "g": "vb3", "s": "VSS", "b": "VSS"}, "ibias3", "ibias3"),
    ("RB1", "res_xhigh_po", {"p": "VREF", "n": "vcn"}, "", "cascode bias feed"),
    ("R1", "res_xhigh_po", {"p": "IBIAS", "n": "vx"}, "", "DC of vx"),
    ("C1", "cap_mim_m3_1", {"top": "vx", "bottom": "VIN"}, "", "VIN to vx"),
    ("C2", "cap_mim_m3_1", {"top": "vx", "bottom": "VOUT"}, "", "VOUT to vx"),
    ("R2", "res_xhigh_po", {"p": "vcn", "n": "vy"}, "", "DC of vy"),
    ("C3", "cap_mim_m3_1", {"top": "vy", "bottom": "VIN"}, "", "VIN to vy"),
    ("C4", "cap_mim_m3_1", {"top": "vy", "bottom": "VOUT"}, "", "VOUT to vy"),
    ("R3", "res_xhigh_po", {"p": "vcn", "n": "vxf"}, "", "filter of the reference vxf"),
    ("C5", "cap_mim_m3_1", {"top": "vxf", "bottom": "VSS"}, "", "filter of the reference vxf"),
    ("Rc", "res_xhigh_po", {"p": "VOUT", "n": "vc"}, "", ""),
    ("Cc", "cap_mim_m3_1", {"top": "vg", "bottom": "vc"}, "", ""),
    ("Ca", "cap_mim_m3_1", {"top": "va", "bottom": "vc"}, "", "cascode compensation"),
]

# the cell before the dynamic biasing: IBIAS3 and the pfet-mirror feed mirrored from IBIAS, vcn fed by MB8, and
# MB10's gate on VREF
DYNAMIC = {entry[0]: entry for entry in TOPOLOGY}
STATIC_TOPOLOGY = [DYNAMIC[entry] if isinstance(entry, str) else entry for entry in (
    "M1", "M2", "MR", "M3", "MB1", "MB2",
    ("MB3", "nfet_01v8", {"d": "vg", "g": "IBIAS", "s": "VSS", "b": "VSS"}, "nmirror", "ibias3"),
    ("MB4", "nfet_01v8", {"d": "vbn", "g": "IBIAS", "s": "VSS", "b": "VSS"}, "nmirror", "pfet mirror feed"),
    "MB5", "MB11", "MB6", "MB7",
    ("MB8", "pfet_01v8", {"d": "vcn", "g": "vbp", "s": "VIN", "b": "VIN"}, "pmirror", "cascode bias feed"),
    "MB9",
    ("MB10", "nfet_01v8", {"d": "vbp", "g": "VREF", "s": "vbn", "b": "VSS"}, "", "pfet mirror feed cascode"),
    "Rc", "Cc", "Ca",
)]
TOPOLOGIES = {"dynamic": TOPOLOGY, "static": STATIC_TOPOLOGY}
MOS_KINDS = ("pfet_01v8", "nfet_01v8")
COMMENTS = {"M1": "Core", "MB1": "Bias mirrors from IBIAS, one unit current a finger", "MB9": "Cascode bias",
            "M13": "Dynamic biasing of IBIAS2 (Fig. 2a)", "M26": "Dynamic biasing of IBIAS3 (Fig. 2b)",
            "RB1": "Coupling and bias resistors and capacitors of the dynamic biasing", "Rc": "Miller compensation, to vg and to the cascode source va"}

# MB10 of the static mirrors has at most vbp - VREF + Vth above its vdsat whatever its size, so its headroom is
# printed and does not stop
UNBOUNDED = {"dynamic": (), "static": ("MB10 at vbp",)}

# line step that expression 1 sizes C1 and C3 for, the edge of the line-step testbench
LINE_EDGE_S = 1e-6
PAIR_VDS_V = 0.3
COUPLING_W_UM = 0.35
MIM_LEAST_UM = 2.0


class SizingError(Exception):
    """A specification that the sizer cannot meet or read; the message is one line."""


# Specification

def choices(spec):
    """The [sizing] table of a specification, each choice a positive number."""
    table = spec.sizing
    if not table:
        raise SizingError(f"{spec.path}: no [sizing] table")
    unknown = sorted(set(table) - set(CHOICES))
    if unknown:
        raise SizingError(f"{spec.path}: [sizing] has unknown key {unknown[0]}")
    for key in CHOICES:
        if key not in table:
            raise SizingError(f"{spec.path}: [sizing] has no {key} ({CHOICES[key]})")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise SizingError(f"{spec.path}: sizing.{key} must be a positive number, not {value!r}")
    return {key: float(table[key]) for key in CHOICES}


def condition(spec, key, count=None):
    value = spec.conditions.get(key)
    values = value if isinstance(value, list) else [value]
    if value is None or not all(isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
                                for item in values) \
            or (count and len(values) != count) or (not count and isinstance(value, list)):
        shape = f"a list of {count} finite numbers" if count else "a finite number"
        raise SizingError(f"{spec.path}: conditions.{key} must be {shape}, not {value!r}")
    return [float(item) for item in values] if count else float(value)


def limit(spec, name, side):
    """A limit of a row of the specification."""
    try:
        row = spec.row(name)
    except DesignError as error:
        raise SizingError(str(error)) from None
    value = getattr(row, side)
    if value is None:
        raise SizingError(f"{spec.path}: row {name} has no {side}")
    return float(value)


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text, where):
    """A SPICE value such as 100p, 0.1m or 100pF; letters after the scale are a unit, as ngspice reads them."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", str(text).strip().lower())
    if not match:
        raise SizingError(f"{where}: {text!r} is not a SPICE value")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


# ranges of [conditions]: the scale of the values each row gives, and the words of the printed table
RANGES = {"vin_v": (1.0, "VIN", "V"), "iload_ma": (1e-3, "ILOAD", "mA"), "cload_pf": (1e-12, "CLOAD", "pF"),
          "temp_c": (1.0, "temperature", "C")}
ROW_CONDITIONS = {"iload": "iload_ma", "cload": "cload_pf"}


def ranges(spec):
    """The least and greatest value of each range of [conditions]; a range given backwards stops."""
    found = {}
    for key in RANGES:
        low, high = condition(spec, key, 2)
        if low > high:
            raise SizingError(f"{spec.path}: conditions.{key} = [{low:g}, {high:g}] runs backwards; give the least "
                              "value first")
        found[key] = (low, high)
    for key, low, words in (("iload_ma", found["iload_ma"][0] <= 0, "load must be above 0 mA"),
                            ("cload_pf", found["cload_pf"][0] < 0, "CLOAD must be at least 0 pF")):
        if low:
            raise SizingError(f"{spec.path}: conditions.{key} = [{found[key][0]:g}, {found[key][1]:g}]: the least "
                              f"{words}")
    return found


def _merged(values):
    """Values in rising order, with those equal within 1e-9 of each other taken once."""
    kept = []
    for value in sorted(values):
        if not kept or not math.isclose(value, kept[-1], rel_tol=1e-9, abs_tol=1e-30):
            kept.append(value)
    return kept


def row_points(spec, row, name):
    """The values in SI units that a row gives to the condition `name` (iload or cload), each inside its range."""
    scale, label, unit = RANGES[ROW_CONDITIONS[name]]
    low, high = ranges(spec)[ROW_CONDITIONS[name]]
    points = [spice_number(value, f"{spec.path}: row {row.name}") for value in row.at.get(name, [])]
    for point in points:
        if not low * scale * (1 - 1e-9) <= point <= high * scale * (1 + 1e-9):
            raise SizingError(f"{spec.path}: row {row.name} asks for {name} {point / scale:g} {unit}, outside "
                              f"conditions.{ROW_CONDITIONS[name]} = [{low:g}, {high:g}]")
    return points


def loop_cases(spec):
    """Loads in A and CLOAD values in F at which the loop is designed: the points of the binding phase-margin rows,
    and the ends of the ranges of ILOAD and CLOAD."""
    loads, cloads = [], []
    for row in spec.rows:
        if row.figure == "loop.pm_deg" and not row.stretch:
            loads += row_points(spec, row, "iload")
            cloads += row_points(spec, row, "cload")
    if not loads or not cloads:
        raise SizingError(f"{spec.path}: no binding loop.pm_deg row with iload and cload")
    span = ranges(spec)
    loads += [value * RANGES["iload_ma"][0] for value in span["iload_ma"]]
    cloads += [value * RANGES["cload_pf"][0] for value in span["cload_pf"]]
    return _merged(loads), _merged(cloads)


def check_conditions(spec, corners, biasing="dynamic"):
    """The rows' loads and CLOAD values against their ranges, and the VIN and temperature ranges against the corner
    table, at whose supplies and temperatures the sizer designs.

    A range wider than the corners stops, because the corners are those of the locked limits. Lines of notes are
    returned for a range that the corners hold with room to spare.
    """
    span = ranges(spec)
    if load_step_rows(spec):
        load_step_ends(spec)
    low, high = span["vin_v"]
    if not low < high:
        sized = "that C1 and C3 are sized for" if biasing == "dynamic" else "that the sizer runs"
        raise SizingError(f"{spec.path}: conditions.vin_v = [{low:g}, {high:g}] holds one supply, so the line step "
                          f"{sized} has no step")
    for row in spec.rows:
        for name in ROW_CONDITIONS:
            row_points(spec, row, name)
    notes = []
    for key, values in (("vin_v", [corner.vdd for corner in corners.values()]),
                        ("temp_c", [corner.temp for corner in corners.values()])):
        low, high = span[key]
        _, label, unit = RANGES[key]
        least, greatest = min(values), max(values)
        if low < least - 1e-9 or high > greatest + 1e-9:
            raise SizingError(f"{spec.path}: conditions.{key} = [{low:g}, {high:g}] reaches beyond the corner table's "
                              f"{label} of {least:g} to {greatest:g} {unit}, the only {label} the sizer can design at")
        if low > least + 1e-9 or high < greatest - 1e-9:
            notes.append(f"{label} {low:g} to {high:g} {unit} lies inside the corners' {least:g} to {greatest:g} "
                         f"{unit}, at which the design is checked")
    return notes


# Device tables

class Tables:
    """The tables of every process of the corner table, read at any finger width.

    A table holds figures per um at finger widths of 1 and 8 um. The sizer reads them at other widths by
    interpolating linearly in 1/W, which follows the narrow-width part of the threshold and the edge capacitances
    within a model bin of the kit, and can be tens of millivolts of VGS off across bins at narrow fingers.
    """

    def __init__(self, folder, corners, lengths):
        self.folder = Path(folder)
        self.tables = {}
        self.gates = {}
        for corner in corners.values():
            if corner.process not in self.tables:
                self.tables[corner.process] = lut.load(corner.process, self.folder)
            table = self.tables[corner.process]
            if not any(abs(temp - corner.temp) < 1e-9 for temp in table.grid.temps):
                raise SizingError(f"{table.path}: no table at {corner.temp:g} C for corner {corner.name}")
            for length in lengths:
                if not any(abs(known - length) < 1e-9 for known in table.grid.lengths):
                    raise SizingError(f"{table.path}: no table at L {length:g} um (it has "
                                      f"{', '.join(f'{known:g}' for known in table.grid.lengths)} um); run icecap lut "
                                      f"--L with it")
            for kind in ("nfet_01v8", "pfet_01v8"):
                if kind not in table.grid.devices:
                    raise SizingError(f"{table.path}: no table of {kind}")

    def figure(self, corner, kind, quantity, length, width, vgs, vds, vsb=0.0):
        """A figure per um of width (or vth, vdsat) of one finger `width` um wide."""
        table = self.tables[corner.process]
        narrow, wide = min(table.grid.widths), max(table.grid.widths)
        read = lambda at: table.value(kind, quantity, length, at, corner.temp, vgs, vds, vsb)
        if narrow == wide:
            return read(narrow)
        share = (1 / width - 1 / wide) / (1 / narrow - 1 / wide)
        return read(wide) + share * (read(narrow) - read(wide))

    def vgs(self, corner, kind, length, width, density, vds, vsb=0.0, diode=False):
        """VGS at which a finger carries `density` A/um; a diode has VDS equal to VGS."""
        # Keep each bisection once found, because the feed of the pfet mirror asks again for the same diodes at
        # every width of MB10 that it tries.
        key = (repr(corner), kind, length, width, density, vds, vsb, diode)
        if key not in self.gates:
            self.gates[key] = self.bisect_vgs(corner, kind, length, width, density, vds, vsb, diode)
        return self.gates[key]

    def bisect_vgs(self, corner, kind, length, width, density, vds, vsb, diode):
        """VGS by bisection of the drain current read from the tables."""
        grid = self.tables[corner.process].grid
        low, high = grid.vgs[0], grid.vgs[-1]
        current = lambda gate: self.figure(corner, kind, "id", length, width, gate, gate if diode else vds, vsb)
        if not current(low) < density < current(high):
            raise SizingError(f"{self.folder}: {density * 1e6:.3g} uA/um is outside what {kind} L {length:g} um "
                              f"carries at corner {corner.name}")
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            low, high = (middle, high) if current(middle) < density else (low, middle)
        return (low + high) / 2

    def width_for(self, corner, kind, length, current, gm_id, vds, vsb=0.0):
        """Width of one finger that carries `current` A at a target gm/ID."""
        width = 8.0
        for _ in range(SETTLE_STEPS):
            ratio = lambda gate: (self.figure(corner, kind, "gm", length, width, gate, vds, vsb)
                                  / self.figure(corner, kind, "id", length, width, gate, vds, vsb))
            grid = self.tables[corner.process].grid
            low, high = grid.vgs[1], grid.vgs[-1]
            if not ratio(high) < gm_id < ratio(low):
                raise SizingError(f"gm/ID {gm_id:g} /V is outside what {kind} L {length:g} um reaches at corner "
                                  f"{corner.name} ({ratio(high):.1f} to {ratio(low):.1f} /V)")
            for _ in range(BISECTIONS):
                middle = (low + high) / 2
                low, high = (middle, high) if ratio(middle) > gm_id else (low, middle)
            gate = (low + high) / 2
            width = max(current / self.figure(corner, kind, "id", length, width, gate, vds, vsb), MIN_WIDTH_UM)
        return width


def step(value, grid=WIDTH_STEP_UM):
    """A width on the sizing grid, the nearest step."""
    return round(round(value / grid) * grid, 6)


def step_up(value, grid=WIDTH_STEP_UM):
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


def finger(value):
    """A finger width on the sizing grid, never below the kit's least width."""
    return max(step(value), step_up(MIN_WIDTH_UM))


def coupling(path, name, gate, swing, ramp, ohm, edge=LINE_EDGE_S, ratio=0.0, fixed=0.0):
    """C of an RC coupling network by the ramp form of expression 1, beside the printed form and the slow-ramp
    limit; a swing that no C gives stops the sizer."""
    try:
        farad = paper.ramp_capacitance(swing, ramp, edge, ohm, ratio, fixed)
    except ValueError as error:
        raise SizingError(f"{path}: expression 1 for {name} at the gate of {gate}: {error}") from None
    return {"gate": gate, "swing_v": swing, "r_ohm": ohm, "c_f": farad, "printed": paper.expression_1(ohm, edge, swing, ramp),
            "slow_ramp_f": swing * edge / (ramp * ohm)}


# Result

@dataclass
class Check:
    """One figure of a device at its worst corner against its limit."""
    what: str
    value: float
    limit: float
    corner: str
    unit: str
    higher: bool = True
    stops: bool = True

    @property
    def margin(self):
        return self.value - self.limit if self.higher else self.limit - self.value


@dataclass
class Sizing:
    design: Design
    currents: dict
    choices: dict
    checks: list = field(default_factory=list)


def worst(values, lowest=True):
    """The (corner, value) with the lowest or highest value; the first of equal values."""
    if not values:
        raise SizingError("no corner to pick a worst value from")
    pick = min if lowest else max
    found = pick(values.values())
    return next((corner, value) for corner, value in values.items() if value == found)


def _device(name, topology=TOPOLOGY, **sizes):
    for entry in topology:
        if entry[0] == name:
            _, kind, pins, group, role = entry
            return Device(name, kind, dict(pins), group=group, role=role, **sizes)
    raise SizingError(f"no device {name} in the core")


# Sizing steps

class Sizer:
    def __init__(self, spec, tables, corners, work, biasing="dynamic"):
        if biasing not in TOPOLOGIES:
            raise SizingError(f"biasing must be {' or '.join(TOPOLOGIES)}, not {biasing!r}")
        self.biasing = biasing
        self.topology = TOPOLOGIES[biasing]
        self.sink = "M13" if biasing == "dynamic" else "MB4"
        self.dynamic = None
        self.spec = spec
        self.tables = tables
        self.corners = corners
        self.work = Path(work)
        self.choice = choices(spec)
        self.typical = corners[SIZING_CORNER] if SIZING_CORNER in corners else next(iter(corners.values()))
        self.vout = condition(spec, "vout_v")
        self.vref = condition(spec, "vref_v")
        self.ibias = condition(spec, "ibias_ua") * 1e-6
        self.loads = [value * RANGES["iload_ma"][0] for value in ranges(spec)["iload_ma"]]
        self.reached = {}
        self.kit_values = {}

    def device(self, name, **sizes):
        return _device(name, self.topology, **sizes)

    def settled(self, names, kind, length, width, current, gm_id, vds, vsb=0.0):
        """A stepped finger width, stopped when it is too wide or misses its gm/ID by more than 10 %."""
        corner, tables = self.typical, self.tables
        if width > self.choice["pass_max_w"]:
            raise SizingError(f"{self.spec.path}: {names} at gm/ID {gm_id:g} /V need fingers {width:g} um wide, above "
                              f"{self.choice['pass_max_w']:g} um; choose a lower gm/ID or a shorter L")
        vgs = tables.vgs(corner, kind, length, width, current / width, vds, vsb)
        reached = (tables.figure(corner, kind, "gm", length, width, vgs, vds, vsb)
                   / tables.figure(corner, kind, "id", length, width, vgs, vds, vsb))
        if abs(reached / gm_id - 1) > lut.SIZE_TOLERANCE:
            hint = "a longer L or less current a finger" if reached > gm_id else "a shorter L or more current a finger"
            raise SizingError(f"{self.spec.path}: {names} reach gm/ID {reached:.1f} /V at fingers {width:g} um wide, "
                              f"against the {gm_id:g} /V chosen; choose {hint}")
        for name in names.split(", "):
            self.reached[name] = reached
        return width

    def unit_width(self, names, kind, length, current, gm_id):
        """Finger width of a mirror that carries `current` a finger at `gm_id`."""
        width = self.tables.width_for(self.typical, kind, length, current, gm_id, MIRROR_VDS_V)
        return self.settled(names, kind, length, finger(width), current, gm_id, MIRROR_VDS_V)

    def fingers(self, current_ua, what):
        unit = self.choice["unit_ua"]
        count = current_ua / unit
        if abs(count - round(count)) > 1e-9 or round(count) < 1:
            raise SizingError(f"{self.spec.path}: {what} of {current_ua:g} uA is not a whole number of "
                              f"{unit:g} uA fingers")
        return int(round(count))

    def currents(self):
        """Branch currents in uA and the quiescent current against the iq row."""
        c = self.choice
        found = {"ibias": self.ibias * 1e6, "ibias1": c["error_ua"] + c["cascode_ua"],
                 "ibias2": c["cascode_ua"] + c["ibias3_ua"], "ibias3": c["ibias3_ua"], "error": c["error_ua"],
                 "cascode": c["cascode_ua"], "replica": c["replica_ua"], "feed": c["feed_ua"],
                 "cascode_bias": c["cascode_bias_ua"], "bleeder": c["bleeder_ua"]}
        dynamic = self.biasing == "dynamic"
        if dynamic:
            found.update({"tail": c["tail_ua"], "ibias3_drive": c["tail_ua"] / 2})

        # IBIAS2 and the M2 current end in IBIAS1 or IBIAS3, and IBIAS3 comes from IBIAS2, so none is counted again
        found["iq"] = (found["ibias"] + found["ibias1"] + found["ibias3"] + found["feed"] + found["cascode_bias"]
                       + found["bleeder"] + found["replica"])
        if dynamic:
            found["iq"] = found["iq"] + found["tail"] + found["ibias3_drive"]
        ceiling = limit(self.spec, "iq", "max")
        if found["iq"] > ceiling:
            raise SizingError(f"{self.spec.path}: the bias needs {found['iq']:g} uA of quiescent current, above the "
                              f"iq limit of {ceiling:g} uA")

        # the static mirrors feed vcn from MB8, so only MR draws from VREF
        drawn = found["replica"] + (found["cascode_bias"] if dynamic else 0.0)
        if drawn > condition(self.spec, "vref_max_ua"):
            raise SizingError(f"{self.spec.path}: {'MR and RB1 draw' if dynamic else 'MR draws'} {drawn:g} uA from "
                              f"VREF, above conditions.vref_max_ua = {condition(self.spec, 'vref_max_ua'):g}")
        if not dynamic:
            return found
        share = found["ibias3"] / found["ibias3_drive"]
        if abs(share - round(share)) > 1e-9 or round(share) < 1:
            raise SizingError(f"{self.spec.path}: IBIAS3 of {found['ibias3']:g} uA is not a whole number of M24's "
                              f"{found['ibias3_drive']:g} uA, half the tail")
        return found

    def size(self):
        c, tt, tables = self.choice, self.typical, self.tables
        currents = self.currents()
        unit = c["unit_ua"] * 1e-6
        devices = {}

        # mirrors: one unit a finger at their gm/ID
        if self.biasing == "dynamic":
            nfets = (("MB1", "ibias"), ("MB2", "ibias1"), ("M13", "feed"), ("MB5", "replica"), ("MB11", "bleeder"),
                     ("M21", "tail"))
            names = "MB1, MB2, MB5, MB11, M21, M13", "MB6, MB7"
        else:
            nfets = (("MB1", "ibias"), ("MB2", "ibias1"), ("MB3", "ibias3"), ("MB4", "feed"), ("MB5", "replica"),
                     ("MB11", "bleeder"))
            names = "MB1, MB2, MB3, MB4, MB5, MB11", "MB6, MB7, MB8"
        nw = self.unit_width(names[0], "nfet_01v8", c["nmirror_l"], unit, c["nmirror_gm_id"])
        pw = self.unit_width(names[1], "pfet_01v8", c["pmirror_l"], unit, c["pmirror_gm_id"])
        for name, current in nfets:
            devices[name] = self.device(name, w=nw, l=c["nmirror_l"], nf=self.fingers(currents[current], name))
        for name, current in (("MB6", "feed"), ("MB7", "ibias2")):
            devices[name] = self.device(name, w=pw, l=c["pmirror_l"], nf=self.fingers(currents[current], name))
        if self.biasing == "static":
            devices["MB8"] = self.bias_feed(currents["cascode_bias"], pw)

        # error transistor and its replica at one current density
        ew = self.settled("M2, MR", "pfet_01v8", c["error_l"],
                          finger(tables.width_for(tt, "pfet_01v8", c["error_l"], unit, c["error_gm_id"], ERROR_VDS_V)),
                          unit, c["error_gm_id"], ERROR_VDS_V)
        devices["M2"] = _device("M2", w=ew, l=c["error_l"], nf=self.fingers(c["error_ua"], "M2"))
        devices["MR"] = _device("MR", w=ew, l=c["error_l"], nf=self.fingers(c["replica_ua"], "MR"))

        # cascode bias diode, then the cascode at the va it sets
        bias_current = c["cascode_bias_ua"] * 1e-6
        bw = finger(tables.width_for(tt, "nfet_01v8", c["bias_l"], bias_current, c["bias_gm_id"], 1.0))
        vgs9 = tables.vgs(tt, "nfet_01v8", c["bias_l"], bw, bias_current / bw, 0, diode=True)
        bw = self.settled("MB9", "nfet_01v8", c["bias_l"], bw, bias_current, c["bias_gm_id"], vgs9)
        devices["MB9"] = _device("MB9", w=bw, l=c["bias_l"], nf=1)
        vcn = tables.vgs(tt, "nfet_01v8", c["bias_l"], bw, bias_current / bw, 0, diode=True)
        va = vcn / 3
        for _ in range(SETTLE_STEPS):
            cw = tables.width_for(tt, "nfet_01v8", c["cascode_l"], unit, c["cascode_gm_id"], CASCODE_VDS_V, va)
            va = vcn - tables.vgs(tt, "nfet_01v8", c["cascode_l"], cw, unit / cw, CASCODE_VDS_V, va)
        cw = self.settled("M3", "nfet_01v8", c["cascode_l"], finger(cw), unit, c["cascode_gm_id"], CASCODE_VDS_V, va)
        devices["M3"] = _device("M3", w=cw, l=c["cascode_l"], nf=self.fingers(c["cascode_ua"], "M3"))

        if self.biasing == "dynamic":
            devices.update(self.amplifier(currents, vcn))
        devices["MB10"] = self.device("MB10", w=self.feed_cascode(devices), l=c["bias_l"], nf=1)
        devices["M1"] = self.pass_device()
        design = Design("placeholder", record.PORTS,
                        [devices[entry[0]] for entry in self.topology if entry[1] in MOS_KINDS], biasing=self.biasing)
        return design, currents

    def bias_feed(self, current_ua, width):
        """MB8 of the static mirrors, which carries the bias of vcn from the pfet mirror.

        A bias that is not a whole number of unit fingers (0.6 uA in the default specification, chosen for RB1 of
        the dynamic biasing) is carried by fewer, narrower fingers of the mirror's length. Those cannot share the
        mirror's interdigitated block, so MB8 is then drawn on its own.
        """
        c = self.choice
        count = max(1, math.ceil(current_ua / c["unit_ua"] - 1e-9))
        feed = self.device("MB8", w=width, l=c["pmirror_l"], nf=count)
        if abs(count * c["unit_ua"] - current_ua) < 1e-9:
            return feed
        share = finger(width * current_ua / (c["unit_ua"] * count))
        return replace(feed, w=share, group="")

    # differential amplifier of IBIAS3

    def amplifier(self, currents, vcn):
        """M26 and M27 at half the tail with their gates at vcn, the pfet loads M22, M23 and M25, and the IBIAS3
        mirror M24 and MB3 at the same half tail a finger."""
        c, tt, tables = self.choice, self.typical, self.tables
        half = currents["tail"] / 2 * 1e-6
        vt = vcn / 3
        for _ in range(SETTLE_STEPS):
            pw = tables.width_for(tt, "nfet_01v8", c["pair_l"], half, c["pair_gm_id"], PAIR_VDS_V, vt)
            vt = vcn - tables.vgs(tt, "nfet_01v8", c["pair_l"], pw, half / pw, PAIR_VDS_V, vt)
        pw = self.settled("M26, M27", "nfet_01v8", c["pair_l"], finger(pw), half, c["pair_gm_id"], PAIR_VDS_V, vt)
        lw = self.unit_width("M22, M23, M25", "pfet_01v8", c["load_l"], half, c["load_gm_id"])
        mw = self.unit_width("M24, MB3", "nfet_01v8", c["nmirror_l"], half, c["nmirror_gm_id"])
        found = {name: _device(name, w=pw, l=c["pair_l"], nf=1) for name in ("M26", "M27")}
        found.update({name: _device(name, w=lw, l=c["load_l"], nf=1) for name in ("M22", "M23", "M25")})
        found["M24"] = _device("M24", w=mw, l=c["nmirror_l"], nf=1)
        found["MB3"] = _device("MB3", w=mw, l=c["nmirror_l"], nf=int(round(currents["ibias3"] / currents["ibias3_drive"])))
        return found

    # cascode of the pfet mirror feed

    def vcn(self, corner, mb9):
        """Gate of the cascode M3 and of MB10, the diode MB9 at the bias current from VREF."""
        current = self.choice["cascode_bias_ua"] * 1e-6
        return self.tables.vgs(corner, "nfet_01v8", mb9.l, mb9.w, current / mb9.total_width, 0, diode=True)

    def feed_nodes(self, corner, devices, width):
        """vbp, vbn and the headroom of MB10 and of the sink below it (M13, or MB4 of the static mirrors) above
        their vdsat at one corner."""
        c, tables = self.choice, self.tables
        feed = c["feed_ua"] * 1e-6
        mb6, sink = devices["MB6"], devices[self.sink]
        vsg6 = tables.vgs(corner, "pfet_01v8", mb6.l, mb6.w, feed / mb6.total_width, 0, diode=True)
        vbp = corner.vdd - vsg6
        gate = self.vcn(corner, devices["MB9"]) if self.biasing == "dynamic" else self.vref
        vbn = 0.2
        for _ in range(SETTLE_STEPS):
            vgs10 = tables.vgs(corner, "nfet_01v8", c["bias_l"], width, feed / width, max(vbp - vbn, 0.05), vbn)
            vbn = min(max(gate - vgs10, 0.0), 0.9)
        vdsat10 = tables.figure(corner, "nfet_01v8", "vdsat", c["bias_l"], width, vgs10, max(vbp - vbn, 0.05), vbn)
        vgs_sink = tables.vgs(corner, "nfet_01v8", sink.l, sink.w, feed / sink.total_width, 0, diode=True)
        vdsat_sink = tables.figure(corner, "nfet_01v8", "vdsat", sink.l, sink.w, vgs_sink, max(vbn, 0.05))
        return vbp, vbn, vbp - vbn - vdsat10, vbn - vdsat_sink

    def feed_cascode(self, devices):
        """Width of MB10 that shares vbp between M13 and MB10, the least headroom of each over the corners equal.

        A narrower MB10 needs more VGS, so vbn falls and M13 gives MB10 the rest of vbp. Its gate is on vcn, not on
        VREF, so both keep room at the slow cold corner, where the pfet diode MB6 leaves vbp near 0.45 V.
        """
        def balance(width):
            found = [self.feed_nodes(corner, devices, width) for corner in self.corners.values()]
            return min(nodes[3] for nodes in found) - min(nodes[2] for nodes in found)

        # With its gate on VREF, MB10 leaves MB4 headroom_v above its vdsat at every corner and takes the rest.
        if self.biasing == "static":
            balance = lambda width: (min(self.feed_nodes(corner, devices, width)[3] for corner in self.corners.values())
                                     - self.choice["headroom_v"])

        # Stop once both ends round up to one step, because every later width lies between them and rounds the same.
        low_width, high_width = MIN_WIDTH_UM, 40.0
        for _ in range(30):
            if step_up(low_width) == step_up(high_width):
                break
            middle = math.sqrt(low_width * high_width)
            low_width, high_width = (middle, high_width) if balance(middle) < 0 else (low_width, middle)
        return step_up(high_width)

    # pass device

    def pass_device(self):
        """M1 for the greatest load at the dropout limit at the slowest corner, in at most 128 fingers."""
        c, tables = self.choice, self.tables
        dropout = limit(self.spec, "dropout", "max") * 1e-3
        current = self.loads[1] + (c["bleeder_ua"] + c["error_ua"]) * 1e-6
        vin = self.vout * (1 - DROPOUT_FRACTION) + dropout
        vsg = vin - c["gate_low_v"]
        needed = {name: current / tables.figure(corner, "pfet_01v8", "id", c["pass_l"], 8.0, vsg, dropout)
                  for name, corner in self.corners.items()}
        slowest, total = worst(needed, lowest=False)

        # the finger width follows from the count, then the per-um figure at that width
        width = step_up(total / PASS_FINGERS)
        for _ in range(SETTLE_STEPS):
            total = current / tables.figure(self.corners[slowest], "pfet_01v8", "id", c["pass_l"], width, vsg, dropout)
            width = step_up(total / PASS_FINGERS)

        # Set the width again from one finger's operating point, then widen it until a finger carries its share,
        # because the tables are read past their widest finger here and can be a few tenths of a percent off.
        carried = self.finger_current(self.corners[slowest], width, vsg, dropout)
        width = step_up(current * width / carried / PASS_FINGERS)
        for _ in range(PASS_STEPS):
            carried = self.finger_current(self.corners[slowest], width, vsg, dropout)
            if PASS_FINGERS * carried >= current or width > c["pass_max_w"]:
                break
            width = round(width + WIDTH_STEP_UM, 6)
        else:
            raise SizingError(f"{self.spec.path}: M1 does not carry {current * 1e3:g} mA at {slowest} after "
                              f"{PASS_STEPS} widenings of its fingers")
        total = current * width / carried
        fingers = math.ceil(total / width - 1e-9)
        if width > c["pass_max_w"]:
            raise SizingError(f"{self.spec.path}: the dropout limit of {dropout * 1e3:g} mV needs M1 {total:.0f} um "
                              f"wide at {slowest}, above {PASS_FINGERS} fingers of {c['pass_max_w']:g} um")
        self.notes_pass = {"corner": slowest, "total_um": total, "vsg_v": vsg, "vsd_v": dropout, "current_a": current,
                           "finger_a": carried}
        return _device("M1", w=width, l=c["pass_l"], nf=fingers)

    def finger_current(self, corner, width, vsg, vsd):
        """Drain current of one finger of M1, as extraction writes it, from an operating point at a corner."""
        from icecap import lut_check
        folder = self.work / "pass" / f"{corner.name}-{width:g}"
        folder.mkdir(parents=True, exist_ok=True)
        lines = ["one finger of M1", spice.header(corner).rstrip("\n"), spice.ITERATIONS,
                 f"vs s 0 {corner.vdd:g}", f"vg g 0 {corner.vdd - vsg:.9g}", f"vd d 0 {corner.vdd - vsd:.9g}",
                 lut_check.instance("xm1", "d g s s", "pfet_01v8", self.choice["pass_l"], width),
                 ".control", "op", "let finger_a = -i(vs)", "print finger_a", ".endc", ".end"]
        (folder / ".spiceinit").write_text(spice.SPICEINIT)
        (folder / "finger.sp").write_text("\n".join(lines) + "\n")
        found = spice.figures(spice.batch(folder, "finger.sp", f"M1 finger at {corner.name}"), str(folder))
        if not found.get("finger_a", 0) > 0:
            raise SizingError(f"{folder}: one finger of M1 carries no current at {corner.name}")
        return found["finger_a"]

    # operating points read from the tables at nominal currents

    def vsg_pass(self, corner, device, current):
        return self.tables.vgs(corner, "pfet_01v8", device.l, device.w, current / device.total_width,
                               corner.vdd - self.vout)

    def gm_pass(self, corner, device, load):
        """gm of M1 at a load current, with the bleeder and M2 current it also carries."""
        current = load + (self.choice["bleeder_ua"] + self.choice["error_ua"]) * 1e-6
        vsg = self.vsg_pass(corner, device, current)
        return self.tables.figure(corner, "pfet_01v8", "gm", device.l, device.w, vsg, corner.vdd - self.vout) \
            * device.total_width

    def nodes(self, corner, design):
        """Bias voltages of one corner and the headroom of each biasing device above its vdsat."""
        c, tables, unit = self.choice, self.tables, self.choice["unit_ua"] * 1e-6
        get = design.device
        figure = lambda device, quantity, vgs, vds, vsb=0.0: tables.figure(
            corner, device.kind, quantity, device.l, device.w, vgs, vds, vsb)
        density = lambda device, current: current / device.total_width

        # cascode bias and va
        mb9, m3 = get("MB9"), get("M3")
        vcn = self.vcn(corner, mb9)
        va = vcn / 3
        for _ in range(SETTLE_STEPS):
            vgs3 = tables.vgs(corner, "nfet_01v8", m3.l, m3.w, density(m3, c["cascode_ua"] * 1e-6), CASCODE_VDS_V, va)
            va = max(vcn - vgs3, 0.0)

        # replica, error transistor and the VOUT they set
        mr, m2 = get("MR"), get("M2")
        vsg_replica = tables.vgs(corner, "pfet_01v8", mr.l, mr.w, density(mr, c["replica_ua"] * 1e-6), 0, diode=True)
        vset = self.vref - vsg_replica
        vsg_error = tables.vgs(corner, "pfet_01v8", m2.l, m2.w, density(m2, c["error_ua"] * 1e-6), self.vout - va)
        vout = vset + vsg_error

        # gate of M1 at the two loads
        m1 = get("M1")
        extra = (c["bleeder_ua"] + c["error_ua"]) * 1e-6
        vg = {load: corner.vdd - self.vsg_pass(corner, m1, load + extra) for load in self.loads}

        # mirror fingers at one unit
        mb1, mb6 = get("MB1"), get("MB6")
        vgs_n = tables.vgs(corner, "nfet_01v8", mb1.l, mb1.w, unit / mb1.w, 0, diode=True)
        vsg_p = tables.vgs(corner, "pfet_01v8", mb6.l, mb6.w, unit / mb6.w, 0, diode=True)
        vdsat_n = lambda vds: figure(mb1, "vdsat", vgs_n, max(vds, 0.05))
        vdsat_p = lambda vds: figure(mb6, "vdsat", vsg_p, max(vds, 0.05))
        vdsat3 = figure(m3, "vdsat", vgs3, max(vg[self.loads[1]] - va, 0.05), va)
        vbp, vbn, own, below = self.feed_nodes(corner, {"MB6": mb6, self.sink: get(self.sink), "MB9": mb9},
                                               get("MB10").w)
        headroom = {
            "MB2 at va": va - vdsat_n(va),
            "MB5 at vset": vset - vdsat_n(vset),
            "M3 at full load": vg[self.loads[1]] - va - vdsat3,
            "MB3 at full load": vg[self.loads[1]] - vdsat_n(vg[self.loads[1]]),
            "MB7 at the least load": corner.vdd - vg[self.loads[0]] - vdsat_p(corner.vdd - vg[self.loads[0]]),
            f"{self.sink} at vbn": below,
            "MB10 at vbp": own,
        }
        voltages = {"vcn": vcn, "va": va, "vset": vset, "vout": vout, "vbp": vbp, "vbn": vbn}
        if self.biasing == "static":
            voltages.update({"vg_least_load": vg[self.loads[0]], "vg_full_load": vg[self.loads[1]]})
            return voltages, headroom

        # differential amplifier: tail, pair and the IBIAS3 drive
        half = c["tail_ua"] / 2 * 1e-6
        m26, m22, m23, m24 = get("M26"), get("M22"), get("M23"), get("M24")
        vt = vcn / 3
        for _ in range(SETTLE_STEPS):
            vgs26 = tables.vgs(corner, "nfet_01v8", m26.l, m26.w, density(m26, half), PAIR_VDS_V, vt)
            vt = max(vcn - vgs26, 0.0)
        vd2 = corner.vdd - tables.vgs(corner, "pfet_01v8", m22.l, m22.w, density(m22, half), 0, diode=True)
        vb3 = tables.vgs(corner, "nfet_01v8", m24.l, m24.w, density(m24, half), 0, diode=True)
        vsg23 = corner.vdd - vd2
        vdsat26 = figure(m26, "vdsat", vgs26, max(vd2 - vt, 0.05), vt)
        vdsat23 = figure(m23, "vdsat", vsg23, max(corner.vdd - vb3, 0.05))

        headroom.update({
            "M21 at vt": vt - vdsat_n(vt),
            "M26 at vd2": vd2 - vt - vdsat26,
            "M23 at vb3": corner.vdd - vb3 - vdsat23,
        })
        voltages.update({"vt": vt, "vd2": vd2, "vb3": vb3,
                         "vg_least_load": vg[self.loads[0]], "vg_full_load": vg[self.loads[1]]})
        return voltages, headroom

    def bias_checks(self, design):
        """Headroom of every biasing device and VOUT at each corner, with the worst corner of each."""
        found = {name: self.nodes(corner, design) for name, corner in self.corners.items()}
        checks = []
        for what in next(iter(found.values()))[1]:
            corner, value = worst({name: found[name][1][what] for name in found})
            checks.append(Check(f"headroom of {what}", value, self.choice["headroom_v"], corner, "V",
                                stops=what not in UNBOUNDED[self.biasing]))
        vout = {name: found[name][0]["vout"] for name in found}
        for lowest in (True, False):
            corner, value = worst(vout, lowest)
            band = self.vout * (1 - 0.01) if lowest else self.vout * (1 + 0.01)
            checks.append(Check("VOUT, lowest" if lowest else "VOUT, highest", value, band, corner, "V", lowest))
        return checks, {name: dict(found[name][0], **{f"headroom {key}": value for key, value in found[name][1].items()})
                        for name in found}

    # Miller compensation

    def passive_values(self, corner, rc, cc):
        """Rc in ohm and Cc in F at a corner, from the kit's models, each set of sizes read once."""
        from icecap import model
        key = (corner.name, rc.w, rc.l, rc.series, rc.parallel, cc.w, cc.l, cc.parallel)
        if key not in self.kit_values:
            trial = Design("passives", record.PORTS, [rc, cc], Path(self.spec.path))
            folder = self.work / "passives" / f"{corner.name}-{rc.w:g}-{rc.l:g}-{rc.series}-{rc.parallel}-{cc.w:g}-" \
                f"{cc.l:g}-{cc.parallel}"
            try:
                self.kit_values[key] = model.passives(trial, corner, folder)
            except model.ModelError as error:
                raise SizingError(str(error)) from None
        return self.kit_values[key]

    def rc_device(self, resistance):
        """Rc drawn as parallel res_xhigh_po segments of one length, the fewest that reach the kit's least length."""
        tt, width = self.typical, self.choice["rc_w"]
        if not any(abs(width - known) < 1e-9 for known in record.XHIGH_PO_WIDTHS):
            raise SizingError(f"{self.spec.path}: sizing.rc_w = {width:g} um is not a res_xhigh_po width")
        probe = lambda length: self.passive_values(tt, _device("Rc", w=width, l=length),
                                                   _device("Cc", w=self.choice["cc_unit_um"], l=self.choice["cc_unit_um"]))[0]
        short, long = probe(1.0), probe(3.0)
        per_um = (long - short) / 2.0
        heads = short - per_um
        parallel = 1
        while heads + per_um * RC_MIN_LENGTH_UM > parallel * resistance:
            parallel += 1
        length = max(step((parallel * resistance - heads) / per_um, LENGTH_STEP_UM), RC_MIN_LENGTH_UM)
        return _device("Rc", w=width, l=length, parallel=parallel)

    def cc_device(self, design, target):
        """Cc by expression 3 with no credit for z2: UGF = gm2/(2 pi Cc), p2 = gm1/(2 pi (CLOAD + Cout)).

        Its Miller share is drawn from vc to vg and its cascode share from vc to va (Ca), where the current of Cc
        reaches vg through M3. The part on va takes the VIN ripple on vg out of the loop's path at 1 MHz, and the part
        on vg damps the pole pair that va alone would leave near 30 MHz.
        """
        c, tables = self.choice, self.tables
        m1, m2, mb11 = design.device("M1"), design.device("M2"), design.device("MB11")
        loads, cloads = loop_cases(self.spec)
        ratio = math.tan(math.radians(90 - target))
        side = c["cc_unit_um"]
        unit = _device("Cc", w=side, l=side)
        resistor = design.device("Rc")

        needed = {}
        for name, corner in self.corners.items():
            unit_farad = self.passive_values(corner, resistor, unit)[1]
            density = c["error_ua"] * 1e-6 / m2.total_width
            vsg2 = tables.vgs(corner, "pfet_01v8", m2.l, m2.w, density, ERROR_VDS_V)
            gm2 = tables.figure(corner, "pfet_01v8", "gm", m2.l, m2.w, vsg2, ERROR_VDS_V) * m2.total_width
            for load in loads:
                gm1 = self.gm_pass(corner, m1, load)
                vsg1 = self.vsg_pass(corner, m1, load + (c["bleeder_ua"] + c["error_ua"]) * 1e-6)
                cdd1 = tables.figure(corner, "pfet_01v8", "cdd", m1.l, m1.w, vsg1, corner.vdd - self.vout)
                vgs11 = tables.vgs(corner, "nfet_01v8", mb11.l, mb11.w, c["unit_ua"] * 1e-6 / mb11.w, 0, diode=True)
                cdd11 = tables.figure(corner, "nfet_01v8", "cdd", mb11.l, mb11.w, vgs11, self.vout)
                output = cdd1 * m1.total_width + cdd11 * mb11.total_width
                for cload in cloads:
                    needed[(name, load, cload)] = (gm2 * (cload + output) / (ratio * gm1), unit_farad)

        (corner_name, load, cload), (farad, unit_farad) = max(needed.items(), key=lambda item: item[1][0] / item[1][1])
        self.cc_need = {"corner": corner_name, "iload_a": load, "cload_f": cload, "farad": farad,
                        "units_needed": farad / unit_farad}

        # the Miller part to vg and the cascode part to va, each a share of the need at every corner
        parts = []
        for name, share in (("Cc", c["cc_miller_share"]), ("Ca", c["cc_cascode_share"])):
            part = {key: (farad * share, unit_farad) for key, (farad, unit_farad) in needed.items()}
            units = self.mim_units(part, resistor)
            parts.append(_device(name, w=units.w, l=units.l, parallel=units.parallel))
        return parts

    def mim_units(self, needed, resistor):
        """Whole units of the largest side, then the side that reaches the need at every corner."""
        c = self.choice
        _, (farad, unit_farad) = max(needed.items(), key=lambda item: item[1][0] / item[1][1])
        count = math.ceil(farad / unit_farad - 1e-9)
        side = step_up(c["cc_unit_um"] * math.sqrt(farad / unit_farad / count), 0.1)
        while True:
            trial = _device("Cc", w=side, l=side, parallel=count)
            short = [key for key, (farad, _) in needed.items()
                     if self.passive_values(self.corners[key[0]], resistor, trial)[1] < farad]
            if not short:
                return trial
            if side >= c["cc_unit_um"]:
                count, side = count + 1, step_up(c["cc_unit_um"] * math.sqrt(farad / unit_farad / (count + 1)), 0.1)
            else:
                side = round(side + 0.1, 6)

    # dynamic biasing: coupling, filter and bias networks

    def resistor(self, name, ohm):
        """A res_xhigh_po of the narrowest width in equal series segments no longer than segment_um."""
        tt, width = self.typical, COUPLING_W_UM
        unit = _device("Cc", w=MIM_LEAST_UM, l=MIM_LEAST_UM)
        probe = lambda length: self.passive_values(tt, _device("Rc", w=width, l=length), unit)[0]
        short, long = probe(10.0), probe(30.0)
        per_um = (long - short) / 20.0
        heads = short - 10.0 * per_um
        total = ohm / per_um
        series = max(1, math.ceil(total / self.choice["segment_um"] - 1e-9))
        length = step((ohm / series - heads) / per_um, LENGTH_STEP_UM)
        if length < RC_MIN_LENGTH_UM:
            raise SizingError(f"{self.spec.path}: {name} of {ohm / 1e3:g} kohm needs res_xhigh_po segments "
                              f"{length:g} um long, below {RC_MIN_LENGTH_UM:g} um")
        return _device(name, w=width, l=length, series=series)

    def capacitor(self, name, farad):
        """Square cap_mim_m3_1 units of one side, the fewest no wider than cc_unit_um, from the kit's model at tt."""
        tt, largest = self.typical, self.choice["cc_unit_um"]
        resistor = _device("Rc", w=COUPLING_W_UM, l=10.0)
        value = lambda side, count=1: self.passive_values(tt, resistor, _device("Cc", w=side, l=side, parallel=count))[1]

        # area and edge terms from two sides, then the side that reaches the need
        small, large = value(5.0), value(10.0)
        area = (large - 2 * small) / 50.0
        edge = (small - 25.0 * area) / 5.0
        count = 0
        side = math.inf
        while side > largest:
            count += 1
            side = (-edge + math.sqrt(edge * edge + 4 * area * farad / count)) / (2 * area)
        side = max(step_up(side, 0.01), MIM_LEAST_UM)
        while value(side, count) < farad:
            side = round(side + 0.01, 6)
        return _device(name, w=side, l=side, parallel=count)

    def couple(self, design):
        """R1 to R3, C1 to C5 and RB1 of the dynamic biasing of Fig. 2.

        C1 and C3 come from the ramp form of expression 1: the swing that the RC high-pass gives the gate of M13 or
        M27 at the end of the line step's 1 us edge, solved for the swing that raises IBIAS2 by the share of the
        current that slews Cc and Cgd of M1 with VIN, and IBIAS3 by ibias3_boost_ua.
        """
        c, tt, tables = self.choice, self.typical, self.tables
        get = design.device
        low, high = ranges(self.spec)["vin_v"]
        ramp = high - low
        slope = ramp / LINE_EDGE_S
        m1, m13, m26 = get("M1"), get("M13"), get("M26")
        rc, cc = get("Rc"), get("Cc")

        # current that moves vg with VIN across Cc and Cgd of M1
        cc_farad = self.passive_values(tt, rc, cc)[1]
        load = self.loads[1] + (c["bleeder_ua"] + c["error_ua"]) * 1e-6
        vsg1 = self.vsg_pass(tt, m1, load)
        cgd1 = tables.figure(tt, "pfet_01v8", "cgd", m1.l, m1.w, vsg1, tt.vdd - self.vout) * m1.total_width
        slew = (cc_farad + cgd1) * slope

        # gate swing of M13 for its share of the IBIAS2 rise
        feed = c["feed_ua"] * 1e-6
        rise2 = c["boost_share"] * slew
        rise13 = rise2 * get("MB6").nf / get("MB7").nf
        vbn = self.feed_nodes(tt, {"MB6": get("MB6"), "M13": m13, "MB9": get("MB9")}, get("MB10").w)[1]
        vgs13 = lambda current: tables.vgs(tt, "nfet_01v8", m13.l, m13.w, current / m13.total_width, vbn)
        swing13 = vgs13(feed + rise13) - vgs13(feed)

        # differential input of the pair for the IBIAS3 rise
        half = c["tail_ua"] / 2 * 1e-6
        rise3 = c["ibias3_boost_share"] * slew
        rise26 = rise3 * get("M24").nf / get("MB3").nf
        if rise26 >= half:
            raise SizingError(f"{self.spec.path}: IBIAS3 can rise by less than {half * get('MB3').nf / get('M24').nf * 1e6:g} "
                              f"uA with a tail of {c['tail_ua']:g} uA, not by the {rise3 * 1e6:.3g} uA that "
                              f"sizing.ibias3_boost_share = {c['ibias3_boost_share']:g} asks")
        vt = self.nodes(tt, design)[0]["vt"]
        vgs26 = lambda current: tables.vgs(tt, "nfet_01v8", m26.l, m26.w, current / m26.total_width, PAIR_VDS_V, vt)
        swing27 = vgs26(half + rise26) - vgs26(half - rise26)

        # resistors first, so that C is solved with the kit's R
        r1, r2 = (self.resistor(name, c["coupling_kohm"] * 1e3) for name in ("R1", "R2"))
        r1_ohm = self.passive_values(tt, replace(r1, name="Rc"), _device("Cc", w=MIM_LEAST_UM, l=MIM_LEAST_UM))[0]
        r2_ohm = self.passive_values(tt, replace(r2, name="Rc"), _device("Cc", w=MIM_LEAST_UM, l=MIM_LEAST_UM))[0]
        found = {}
        gates = {name: tables.figure(tt, "nfet_01v8", "cgg", device.l, device.w, vgs, vds, vsb) * device.total_width
                 for name, device, vgs, vds, vsb in (("M13", m13, vgs13(feed), vbn, 0.0),
                                                     ("M27", get("M27"), vgs26(half), PAIR_VDS_V, vt))}
        for gate, swing, ohm, rise, names in (("M13", swing13, r1_ohm, rise2, ("C1", "C2")),
                                              ("M27", swing27, r2_ohm, rise3, ("C3", "C4"))):
            found[names[0]] = dict(coupling(self.spec.path, names[0], gate, swing, ramp, ohm,
                                            ratio=c["coupling_ratio"], fixed=gates[gate]), rise_a=rise, gate_f=gates[gate])
        coupled = {"C1": self.capacitor("C1", found["C1"]["c_f"]),
                   "C3": self.capacitor("C3", found["C3"]["c_f"])}
        coupled["C2"] = self.capacitor("C2", found["C1"]["c_f"] * c["coupling_ratio"])
        coupled["C4"] = self.capacitor("C4", found["C3"]["c_f"] * c["coupling_ratio"])

        # reference filter
        r3 = self.resistor("R3", c["filter_kohm"] * 1e3)
        r3_ohm = self.passive_values(tt, replace(r3, name="Rc"), _device("Cc", w=MIM_LEAST_UM, l=MIM_LEAST_UM))[0]
        c5 = self.capacitor("C5", c["filter_tau_us"] * 1e-6 / r3_ohm)

        # bias of vcn from VREF
        bias = c["cascode_bias_ua"] * 1e-6
        rb1 = self.resistor("RB1", (self.vref - self.vcn(tt, get("MB9"))) / bias)
        self.dynamic = {"ramp_v": ramp, "edge_s": LINE_EDGE_S, "slew_a": slew, "cc_f": cc_farad, "cgd1_f": cgd1,
                        "coupling": found, "r3_ohm": r3_ohm, "filter_tau_s": c["filter_tau_us"] * 1e-6}
        devices = {"R1": r1, "R2": r2, "R3": r3, "C5": c5, "RB1": rb1, **coupled}
        placed = {device.name: device for device in design.devices}
        placed.update(devices)
        return replace(design, devices=[placed[entry[0]] for entry in TOPOLOGY if entry[0] in placed])

    def vref_check(self, design):
        """VREF current of MR and RB1 at every corner against conditions.vref_max_ua."""
        rb1, mb9 = design.device("RB1"), design.device("MB9")
        unit = _device("Cc", w=MIM_LEAST_UM, l=MIM_LEAST_UM)
        drawn = {}
        for name, corner in self.corners.items():
            ohm = self.passive_values(corner, replace(rb1, name="Rc"), unit)[0]
            drawn[name] = (self.choice["replica_ua"] * 1e-6 + (self.vref - self.vcn(corner, mb9)) / ohm) * 1e6
        corner, value = worst(drawn, lowest=False)
        return Check("VREF current of MR and RB1", value, condition(self.spec, "vref_max_ua"), corner, "uA", higher=False)

    def pm_limit(self):
        found = [row.min for row in self.spec.rows if row.figure == "loop.pm_deg" and not row.stretch and row.min is not None]
        if not found:
            raise SizingError(f"{self.spec.path}: no binding loop.pm_deg row with a min")
        return float(max(found))

    def compensate(self, design):
        """Rc by expression 2 at the least load, and Cc by expression 3 at the phase-margin target."""
        m1 = design.device("M1")
        gm1 = self.gm_pass(self.typical, m1, self.loads[0])
        resistance = paper.expression_2(gm1)
        self.rc_target = {"gm1_s": gm1, "rc_ohm": resistance}
        devices = [device for device in design.devices if device.kind in ("pfet_01v8", "nfet_01v8")]
        with_rc = replace(design, devices=devices + [self.rc_device(resistance), _device("Cc", w=1.0, l=1.0)])
        target = self.pm_limit() + self.choice["pm_margin_deg"]
        if target >= 90:
            raise SizingError(f"{self.spec.path}: a phase-margin target of {target:g} deg (the limit and "
                              "sizing.pm_margin_deg) is not below the 90 deg of expression 3")
        return replace(with_rc, devices=devices + [with_rc.device("Rc")] + self.cc_device(with_rc, target))


# Predictions of the small-signal model

def _predict_corner(task):
    """Every loop case of one corner from the model, run in a worker process."""
    from icecap.model import Model, ModelError, predictions
    design, corner, corners, tables, work, loads, cloads = task
    try:
        cases, faults = predictions(Model(design, corners, tables, work), [corner], loads=loads, cloads=cloads)
    except ModelError as error:
        raise SizingError(f"model at {corner.name}: {error}") from None
    return cases, faults[0]


def predict(design, corners, tables, work, loads, cloads, jobs):
    """Model predictions at every corner, load and CLOAD, and the planted faults' phase margins."""
    from concurrent.futures import ProcessPoolExecutor
    import multiprocessing

    tasks = [(design, corner, corners, tables, Path(work) / "model", loads, cloads) for corner in corners.values()]
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(tasks))),
                             mp_context=multiprocessing.get_context("fork")) as pool:
        results = list(pool.map(_predict_corner, tasks))
    cases = [case for found, _ in results for case in found]
    faults = [fault for _, fault in results]
    return cases, faults


def gain_needed_db(spec, gm1):
    """Loop gain at which the closed-loop output resistance 1/(gm1 (1 + A0)) equals the load-regulation limit."""
    ohms = limit(spec, "load_regulation", "max")
    return 20 * math.log10(max(1 / (gm1 * ohms) - 1, 1e-30))


def case_rows(cases, pm_limit, gain_needed):
    """For each load and CLOAD, each figure at its worst corner with its margin."""
    rows = []
    keys = sorted({(case["iload_ma"], case["cload_pf"]) for case in cases})
    for load, cload in keys:
        here = [case for case in cases if (case["iload_ma"], case["cload_pf"]) == (load, cload)]
        by = lambda figure: {case["corner"]: case for case in here if case.get(figure) is not None}

        def pick(figure, score, lowest=True):
            found = by(figure)
            if not found:
                return None
            corner, _ = worst({name: score(case) for name, case in found.items()}, lowest)
            return found[corner]

        entries = []
        case = pick("a0_db", lambda case: case["a0_db"] - gain_needed[(case["corner"], load)])
        entries.append(("A0", "dB", case, "a0_db", None, case["a0_db"] - gain_needed[(case["corner"], load)],
                        f"dB over the {gain_needed[(case['corner'], load)]:.1f} dB that load regulation needs"))
        case = pick("z1_hz", lambda case: case["z1_hz"])
        entries.append(("z1", "Hz", case, "z1_hz", "paper_z1_hz", None, "expression 5"))
        case = pick("z2_hz", lambda case: case["z2_hz"] / case["p2_hz"] if case.get("p2_hz") else math.inf, lowest=False)
        entries.append(("z2", "Hz", case, "z2_hz", "paper_z2_hz",
                        case and case["z2_hz"] / case["p2_hz"] if case and case.get("p2_hz") else None,
                        "times p2 (expression 6)"))
        case = pick("p1_hz", lambda case: case["p1_hz"])
        entries.append(("p1", "Hz", case, "p1_hz", "paper_p1_hz", None, "expression 7"))
        case = pick("p2_hz", lambda case: case["p2_hz"] / case["ugf_hz"])
        entries.append(("p2", "Hz", case, "p2_hz", "paper_p2_hz", case and case["p2_hz"] / case["ugf_hz"],
                        "times the UGF (expression 8)"))
        case = pick("ugf_hz", lambda case: case["ugf_hz"], lowest=False)
        entries.append(("UGF", "Hz", case, "ugf_hz", None, None, "highest"))
        case = pick("pm_deg", lambda case: case["pm_deg"])
        entries.append(("PM", "deg", case, "pm_deg", "paper_pm_deg", case["pm_deg"] - pm_limit,
                        f"deg over the {pm_limit:g} deg limit (paper: expression 3)"))
        rows.append(((load, cload), entries))
    return rows


def _si(value, unit):
    if value is None:
        return "-"
    if unit == "Hz":
        for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u")):
            if abs(value) >= scale:
                return f"{value / scale:.3g} {prefix}Hz"
        return f"{value:.3g} Hz"
    return f"{value:.1f} {unit}"


# Outputs

HEADER = [
    "Sizes of {name}",
    "Written by icecap size from {spec}; the tool rewrites this file, so change the specification instead.",
    "Widths and lengths in um, w is the width of one finger.",
]


def spec_label(spec_path):
    """The specification's path as the project names it, so that sizes.toml does not depend on how it was typed."""
    from icecap import netlist
    path = Path(spec_path).resolve()
    try:
        return str(path.relative_to(netlist.ROOT))
    except ValueError:
        return str(path)


def write_outputs(sizing, folder, label, named):
    """sizes.toml, the parameter file and the netlist in `folder`, each through a temporary file.

    `named` is where sizes.toml will finally stand, which the netlist's title names.
    """
    from icecap import netlist, pdk
    folder = Path(folder)
    name = sizing.design.name
    header = [line.format(name=name, spec=label) for line in HEADER]
    if sizing.design.biasing != "dynamic":
        header[0] += f", with the {sizing.design.biasing} bias mirrors of the cell before the dynamic biasing"
    record.write_atomic(folder / "sizes.toml", record.text(sizing.design, header, COMMENTS))
    written = record.load(folder / "sizes.toml")
    if written.devices != sizing.design.devices:
        raise SizingError(f"{folder / 'sizes.toml'}: reads back differently from the sizes written")
    schematic = netlist.schematic_of(written)
    record.write_atomic(folder / "params.spice", netlist.params_text(replace(written, path=named)))
    raw = netlist.run_xschem(schematic, folder, name, pdk.tech("xschem", "xschemrc"))
    record.write_atomic(folder / f"{name}.spice", netlist.netlist_text(replace(written, path=named), raw, schematic))
    return written


def design_tables(folder, tables, corners, jobs):
    """Tables at the lengths and widths of the sized design, for the model."""
    from icecap import lut_build
    processes = sorted({corner.process for corner in corners.values()})
    lut_build.design_tables(folder, processes, tables, jobs)


def psrr_checks(spec, cases):
    """The model's PSRR at each binding psrr row's loads and CLOAD values, worst corner first."""
    found = []
    for row in spec.rows:
        if not row.figure.startswith("psrr.") or row.stretch or row.min is None:
            continue
        key = row.figure.split(".", 1)[1]
        loads = {spice_number(value, f"{spec.path}: row {row.name}") * 1e3 for value in row.at.get("iload", [])}
        cloads = {spice_number(value, f"{spec.path}: row {row.name}") * 1e12 for value in row.at.get("cload", [])}
        here = [case for case in cases if (not loads or any(math.isclose(case["iload_ma"], load) for load in loads))
                and (not cloads or any(math.isclose(case["cload_pf"], cload) for cload in cloads))]
        if not here:
            raise SizingError(f"{spec.path}: the model has no case at the loads and CLOAD of row {row.name}")
        case = min(here, key=lambda case: case[key])
        found.append(Check(f"{row.name} (model)", case[key], float(row.min), case["corner"], "dB"))
    return found


def load_step_rows(spec):
    return [row for row in spec.rows if row.figure.startswith("load_step.") and not row.stretch and row.max is not None]


def load_step_ends(spec):
    """The least and greatest load in A, between which the load steps."""
    low, high = ranges(spec)["iload_ma"]
    if not low < high:
        raise SizingError(f"{spec.path}: conditions.iload_ma = [{low:g}, {high:g}] holds one load, so the load-step "
                          "rows have no step to judge")
    return low * RANGES["iload_ma"][0], high * RANGES["iload_ma"][0]


def load_step_checks(spec, netlist_path, corners, work, jobs):
    """The load-step rows on the written netlist at every corner and CLOAD, from the project's testbench.

    The load steps between the ends of the ILOAD range, and runs at the rows' CLOAD values and the ends of the
    CLOAD range.
    """
    from concurrent.futures import ThreadPoolExecutor
    from icecap import netlist

    rows = load_step_rows(spec)
    cloads = _merged([point for row in rows for point in row_points(spec, row, "cload")]
                     + [value * RANGES["cload_pf"][0] for value in ranges(spec)["cload_pf"]])
    low, high = load_step_ends(spec)
    deck = netlist.ROOT / "benches" / "load_step.sp"
    post = ["python3", "-m", "icecap.measure", "load_step", "--step", f"{low!r},{high!r}"]
    expect = [row.figure.split(".", 1)[1] for row in rows]
    tasks = [(corner, cload) for corner in corners.values() for cload in cloads]

    def simulate(task):
        corner, cload = task
        folder = Path(work) / "load_step" / f"{corner.name}_cload_{cload * 1e12:g}p"
        params = {"cload": f"{cload!r}", "step_low": f"{low!r}", "step_high": f"{high!r}"}
        return spice.run(deck, netlist_path, corner, folder, params, post=post, expect=expect)

    print(f"icecap size: load step from {low * 1e3:g} to {high * 1e3:g} mA on the schematic netlist at "
          f"{len(corners)} corners and CLOAD {', '.join(f'{cload * 1e12:g}' for cload in cloads)} pF")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(simulate, tasks))
    found = []
    for row in rows:
        key = row.figure.split(".", 1)[1]
        corner, value = worst({f"{task[0].name} {task[1] * 1e12:g}pF": result[key]
                               for task, result in zip(tasks, results)}, lowest=False)
        found.append(Check(f"{row.name} (schematic)", value, float(row.max), corner, "mV", higher=False))
    return found


def ring_limit(spec):
    """The ring_excess limit of the sign-off configuration named after the specification, or None without one."""
    from icecap import netlist
    path = netlist.ROOT / "signoff" / f"{spec.name}.toml"
    if not path.is_file():
        return None
    table = record.read_toml(path, SizingError)
    found = [entry.get("max") for entry in table.get("spec", []) if entry.get("name") == "ring_excess"]
    if len(found) != 1 or isinstance(found[0], bool) or not isinstance(found[0], (int, float)):
        raise SizingError(f"{path}: no single ring_excess row with a numeric max")
    return float(found[0])


def ring_checks(spec, netlist_path, corners, work, jobs):
    """ring_excess of the written netlist at the least load and the greatest CLOAD at every corner.

    C2 and C4 close loops from VOUT to vg inside the cell, which the probe at VSNS leaves closed, so the ring
    testbench judges them before the layout. The limit is that of the sign-off configuration named after the
    specification; a specification without one is noted and not judged.
    """
    from concurrent.futures import ThreadPoolExecutor
    from icecap import netlist

    ceiling = ring_limit(spec)
    if ceiling is None:
        print(f"icecap size: note: no signoff/{spec.name}.toml, so the ringing of the inner loops is not judged")
        return []
    loads, cloads = loop_cases(spec)
    load, cload = loads[0], cloads[-1]
    deck = netlist.ROOT / "benches" / "ring.sp"
    post = ["python3", "-m", "icecap.measure", "ring"]

    def simulate(corner):
        folder = Path(work) / "ring" / f"{corner.name}_iload_{load * 1e3:g}m_cload_{cload * 1e12:g}p"
        return spice.run(deck, netlist_path, corner, folder, {"iload": f"{load!r}", "cload": f"{cload!r}"},
                         post=post, expect=["ring_excess_pct"])

    print(f"icecap size: ring at {load * 1e3:g} mA and {cload * 1e12:g} pF on the schematic netlist at "
          f"{len(corners)} corners")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(simulate, corners.values()))
    corner, value = worst({name: result["ring_excess_pct"] for name, result in zip(corners, results)}, lowest=False)
    return [Check("ring_excess (schematic)", value, ceiling, corner, "%", higher=False)]


LINE_STEP_FIGURES = ("overshoot_mv", "undershoot_mv")


def line_step_figures(spec, netlist_path, corners, work, jobs):
    """Line-step figures of the written netlist at their worst corner, load and CLOAD, from the project's testbench.

    VIN steps between the ends of its range, at the loads and CLOAD values of the loop cases. The rows that judge
    these figures are the project's own, in the sign-off configuration, so the sizer prints them and stops on none.
    """
    from concurrent.futures import ThreadPoolExecutor
    from icecap import netlist

    loads, cloads = loop_cases(spec)
    loads = [loads[0], loads[-1]]
    low, high = ranges(spec)["vin_v"]
    deck = netlist.ROOT / "benches" / "line_step.sp"
    post = ["python3", "-m", "icecap.measure", "line_step", "--line", f"{low!r},{high!r}"]
    tasks = [(corner, load, cload) for corner in corners.values() for load in loads for cload in cloads]

    def simulate(task):
        corner, load, cload = task
        folder = Path(work) / "line_step" / f"{corner.name}_iload_{load * 1e3:g}m_cload_{cload * 1e12:g}p"
        params = {"iload": f"{load!r}", "cload": f"{cload!r}", "line_low": f"{low!r}", "line_high": f"{high!r}"}
        return spice.run(deck, netlist_path, corner, folder, params, post=post, expect=LINE_STEP_FIGURES)

    print(f"icecap size: line step from {low:g} to {high:g} V on the schematic netlist at {len(corners)} corners, "
          f"ILOAD {', '.join(f'{load * 1e3:g}' for load in loads)} mA and CLOAD "
          f"{', '.join(f'{cload * 1e12:g}' for cload in cloads)} pF")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(simulate, tasks))
    found = {}
    for key in LINE_STEP_FIGURES:
        corner, value = worst({f"{task[0].name} {task[1] * 1e3:g}mA {task[2] * 1e12:g}pF": result[key]
                               for task, result in zip(tasks, results)}, lowest=False)
        found[key] = {"value": value, "where": corner}
    return found


def run(spec_path, out, tables_folder, model_tables, jobs, work=None, biasing="dynamic"):
    import shutil

    spec = specification.load(spec_path)
    corners = spice.corners()
    names = [corner["name"] for corner in spec.corners]
    if names != list(corners):
        raise SizingError(f"{spec_path}: corners {', '.join(names)} differ from the locked table's {', '.join(corners)}")
    chosen = choices(spec)
    lengths = sorted({chosen[key] for key in chosen if key.endswith("_l")})
    out = Path(out)
    work = Path(work) if work else out / "size"
    tables = Tables(tables_folder, corners, lengths)
    sizer = Sizer(spec, tables, corners, work, biasing)

    # the conditions designed at, then the transistors, their bias and the compensation
    print(f"icecap size: {spec.name} from {spec_path} with the tables in {tables_folder}")
    if biasing != "dynamic":
        print(f"icecap size: {biasing} biasing, the bias mirrors of the cell before the dynamic biasing of Fig. 2")
    notes = check_conditions(spec, corners, biasing)
    loads, cloads = loop_cases(spec)
    print_conditions(spec, corners, loads, cloads, notes)
    transistors, currents = sizer.size()
    transistors = replace(transistors, name=spec.name)
    checks, voltages = sizer.bias_checks(transistors)
    sized = sizer.compensate(transistors)
    if biasing == "dynamic":
        sized = sizer.couple(sized)
        checks.append(sizer.vref_check(sized))
    sizing = Sizing(sized, currents, chosen, checks)
    print_sizing(sizer, sizing)
    stop_on(spec_path, checks)

    # write into a staging folder, and move the outputs only once every check has passed
    stage = out / ".staged"
    shutil.rmtree(stage, ignore_errors=True)
    names = ("sizes.toml", "params.spice", f"{spec.name}.spice", "prediction.json")
    try:
        written = write_outputs(sizing, stage, spec_label(spec_path), out / "sizes.toml")
        netlist_path = stage / f"{spec.name}.spice"

        # rows that the schematic netlist judges, first, because its runs take less time than the model
        print("\nRows before layout, at the worst corner")
        ringing = ring_checks(spec, netlist_path, corners, work, jobs)
        print_checks(ringing)
        stop_on(spec_path, ringing)
        stepped = load_step_checks(spec, netlist_path, corners, work, jobs)
        line_step = line_step_figures(spec, netlist_path, corners, work, jobs)
        print_checks(stepped)
        for key, found in line_step.items():
            print(f"  {'line step ' + key.split('_')[0] + ' (schematic)':34s} {found['value']:7.2f} mV  at {found['where']}")
        stop_on(spec_path, stepped)

        # then the model's
        design_tables(stage, model_tables, corners, jobs)
        cases, faults = predict(written, corners, model_tables, work, loads, cloads, jobs)
        pm_limit = sizer.pm_limit()
        gain_needed = {(name, load * 1e3): gain_needed_db(spec, sizer.gm_pass(corner, written.device("M1"), load))
                       for name, corner in corners.items() for load in loads}
        print_predictions(case_rows(cases, pm_limit, gain_needed), faults, pm_limit)
        low = min(cases, key=lambda case: case["pm_deg"])
        late = [Check("phase margin (model)", low["pm_deg"], pm_limit, low["corner"], "deg")]
        late += psrr_checks(spec, cases)
        print("\nRows of the model, at the worst corner")
        print_checks(late)
        stop_on(spec_path, late)
        late = ringing + stepped + late
        target = pm_limit + chosen["pm_margin_deg"]
        if low["pm_deg"] < target:
            print(f"icecap size: note: the model's lowest phase margin, {low['pm_deg']:.1f} deg at {low['corner']}, "
                  f"is below the {target:g} deg target")

        prediction = {
            "design": spec.name, "specification": spec_label(spec_path), "tables": str(tables_folder),
            "model_tables": str(model_tables), "choices": chosen, "currents_ua": currents,
            "conditions": {"iload_a": loads, "cload_f": cloads},
            "pass": sizer.notes_pass, "rc": sizer.rc_target, "cc": sizer.cc_need, "dynamic": sizer.dynamic, "line_step": line_step,
            "gm_id_reached": sizer.reached,
            "checks": [dict(check.__dict__, margin=check.margin) for check in checks + late],
            "bias": voltages, "predictions": cases, "faults": faults,
        }
        record.write_atomic(stage / "prediction.json", json.dumps(prediction, indent=1, default=float) + "\n")
        for name in names:
            os.replace(stage / name, out / name)
    finally:
        shutil.rmtree(stage, ignore_errors=True)
    print(f"icecap size: wrote {', '.join(str(out / name) for name in names)}")
    return 0


def print_checks(checks):
    for check in checks:
        print(f"  {check.what:34s} {check.value:7.2f} {check.unit}  limit {check.limit:g}  margin "
              f"{check.margin:+.2f}  at {check.corner}")


def stop_on(spec_path, checks):
    """Stop on the first check that misses its limit and may stop the sizer."""
    failing = [check for check in checks if check.margin < 0 and check.stops]
    if failing:
        check = failing[0]
        raise SizingError(f"{spec_path}: {check.what} is {check.value:.3f} {check.unit} at {check.corner}, "
                          f"{'below' if check.higher else 'above'} {check.limit:.3f} {check.unit}")


def print_conditions(spec, corners, loads, cloads, notes):
    span = ranges(spec)
    print("\nConditions designed at")
    supplies = sorted({corner.vdd for corner in corners.values()})
    temps = sorted({corner.temp for corner in corners.values()})
    print(f"  {'VIN':12s} {', '.join(f'{value:g}' for value in supplies)} V, the corners' supplies")
    print(f"  {'temperature':12s} {', '.join(f'{value:g}' for value in temps)} C, the corners' temperatures")
    for key, values in (("iload_ma", loads), ("cload_pf", cloads)):
        scale, label, unit = RANGES[key]
        low, high = span[key]
        print(f"  {label:12s} {', '.join(f'{value / scale:g}' for value in values)} {unit}, the rows' points and "
              f"the ends of {low:g} to {high:g} {unit}")
    for note in notes:
        print(f"  note: {note}")


def print_sizing(sizer, sizing):
    c = sizing.choices
    currents = sizing.currents
    print("\nBranch currents (uA)")
    for key in ("ibias", "ibias1", "ibias2", "ibias3", "error", "cascode", "replica", "feed", "cascode_bias", "bleeder",
                "tail", "ibias3_drive"):
        if key in currents:
            print(f"  {key:14s} {currents[key]:6.1f}")
    print(f"  {'quiescent':14s} {currents['iq']:6.1f}  (iq limit {limit(sizer.spec, 'iq', 'max'):g})")

    print("\nDevices")
    print(f"  {'device':6s} {'kind':12s} {'L':>6s} {'w':>7s} {'nf':>4s}  {'gm/ID chosen, reached':>21s}")
    targets = {"M2": "error_gm_id", "MR": "error_gm_id", "M3": "cascode_gm_id", "MB9": "bias_gm_id",
               "M13": "nmirror_gm_id", "M26": "pair_gm_id", "M27": "pair_gm_id", "M25": "load_gm_id",
               "MB8": "pmirror_gm_id"}
    for device in sizing.design.devices:
        if device.kind not in ("pfet_01v8", "nfet_01v8"):
            continue
        key = targets.get(device.name) or {"nmirror": "nmirror_gm_id", "pmirror": "pmirror_gm_id",
                                           "ibias3": "nmirror_gm_id", "dpload": "load_gm_id"}.get(device.group)
        choice = f"{c[key]:10.1f} {sizer.reached[device.name]:10.1f}" if key else f"{'-':>10s} {'-':>10s}"
        reason = {"M1": f"{sizer.loads[1] * 1e3:g} mA at the dropout limit at {sizer.notes_pass['corner']}",
                  "MB10": "vbp shared with M13 at every corner" if sizer.biasing == "dynamic"
                  else "MB4 headroom at every corner"}.get(device.name, "")
        print(f"  {device.name:6s} {device.kind:12s} {device.l:6g} {device.w:7g} {device.nf:4d}  {choice}  {reason}")
    rc, cc = sizing.design.device("Rc"), sizing.design.device("Cc")
    print(f"\nRc {sizer.rc_target['rc_ohm']:.1f} ohm = 1/gm1 at the least load (expression 2, gm1 "
          f"{sizer.rc_target['gm1_s'] * 1e3:.3f} mS at {sizer.typical.name}): {rc.parallel} x res_xhigh_po "
          f"{rc.w:g} x {rc.l:g} um")
    need, ca = sizer.cc_need, sizing.design.device("Ca")
    print(f"Cc {need['farad'] * 1e12:.2f} pF needed (expression 3 with no z2 credit, "
          f"{sizer.pm_limit() + c['pm_margin_deg']:g} deg, at {need['corner']}, {need['iload_a'] * 1e3:g} mA, "
          f"{need['cload_f'] * 1e12:g} pF)")
    print(f"  {c['cc_miller_share']:g} of it from vc to vg (Cc): {cc.parallel} x cap_mim_m3_1 {cc.w:g} x {cc.l:g} um")
    print(f"  {c['cc_cascode_share']:g} of it from vc to va (Ca): {ca.parallel} x cap_mim_m3_1 {ca.w:g} x {ca.l:g} um")

    if sizer.biasing == "dynamic":
        print_coupling(sizer, sizing)

    print("\nBias at the worst corner")
    for check in sizing.checks:
        print(f"  {check.what:34s} {check.value:7.3f} {check.unit}  limit {check.limit:.3f}  margin "
              f"{check.margin:+.3f}  at {check.corner}{'' if check.stops else '  (printed, does not stop)'}")


def print_coupling(sizer, sizing):
    dynamic = sizing.design.device
    found = sizer.dynamic
    print(f"\nDynamic biasing, for a line step of {found['ramp_v']:g} V in {found['edge_s'] * 1e6:g} us: "
          f"Cc and Cgd of M1 ({(found['cc_f'] + found['cgd1_f']) * 1e12:.2f} pF) slew with VIN at "
          f"{found['slew_a'] * 1e6:.2f} uA")
    print(f"  {'C':3s} {'gate':5s} {'rise':>8s} {'swing':>9s} {'R':>10s} {'C, ramp':>9s} {'slow ramp':>10s} "
          f"{'printed':>10s}  drawn")
    for name, entry in found["coupling"].items():
        device = dynamic(name)
        print(f"  {name:3s} {entry['gate']:5s} {entry['rise_a'] * 1e6:6.2f}uA {entry['swing_v'] * 1e3:7.2f}mV "
              f"{entry['r_ohm'] / 1e3:7.0f}kohm {entry['c_f'] * 1e15:7.1f}fF {entry['slow_ramp_f'] * 1e15:8.1f}fF "
              f"{entry['printed']:10.3g}  {device.parallel} x {device.w:g} x {device.l:g} um")
    print("  Expression 1 as printed, C = -(R/dt) ln[1 - dVgate dt/dVin], takes the log of a time, so its value "
          "(in SI units, above) is no capacitance; C is the ramp response dVgate = (dVin/dt) R C (1 - exp(-dt/RC)) "
          "solved for C")
    for name in ("C2", "C4", "C5"):
        device = dynamic(name)
        print(f"  {name}: {device.parallel} x cap_mim_m3_1 {device.w:g} x {device.l:g} um")
    for name in ("R1", "R2", "R3", "RB1"):
        device = dynamic(name)
        print(f"  {name}: {device.series} x res_xhigh_po {device.w:g} x {device.l:g} um in series")


def print_predictions(rows, faults, pm_limit):
    print("\nLoop at the worst corner of each figure (model, and the paper's expressions)")
    print(f"  {'load':>7s} {'CLOAD':>6s}  {'figure':6s} {'model':>11s} {'paper':>11s}  {'corner':8s} margin")
    for (load, cload), entries in rows:
        for figure, unit, case, key, paper_key, margin, words in entries:
            if case is None:
                print(f"  {load:5g}mA {cload:4g}pF  {figure:6s} {'-':>11s}")
                continue
            paper_value = case.get(paper_key) if paper_key else None
            shown = f"{margin:+.1f} {words}" if margin is not None and unit == "dB" or figure == "PM" else (
                f"{margin:.2f} {words}" if margin is not None else words)
            print(f"  {load:5g}mA {cload:4g}pF  {figure:6s} {_si(case[key], unit):>11s} "
                  f"{_si(paper_value, unit) if paper_value is not None else '-':>11s}  {case['corner']:8s} {shown}")
    print("\nPlanted faults in the model (phase margin at 0.1 mA, worst CLOAD)")
    print(f"  {'corner':8s} {'design':>7s} {'Rc at full load':>16s} {'Rc shorted':>11s} {'half M1':>8s}")
    for fault in faults:
        print(f"  {fault['corner']:8s} {fault['pm_deg']:7.1f} {fault['rc_max_load_pm_deg']:16.1f} "
              f"{fault['rc_short_pm_deg']:11.1f} {fault['half_pass_pm_deg']:8.1f}")
    lowest = min(min(fault["rc_max_load_pm_deg"], fault["rc_short_pm_deg"]) for fault in faults)
    print(f"  lowest faulted phase margin {lowest:.1f} deg against the {pm_limit:g} deg limit: "
          f"{'pm_0p1ma can catch a fault' if lowest < pm_limit else 'pm_0p1ma catches neither Rc fault'}")


def main(args):
    """`icecap size`: size the core from a specification."""
    try:
        return run(args.spec, args.out, args.tables, args.model_tables or Path(lut.FOLDER) / Path(args.out).name,
                   args.jobs, biasing=args.biasing)
    except (SizingError, DesignError, lut.LutError, spice.SpiceError) as error:
        print(f"icecap size: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"icecap size: {error.filename or args.out}: {error.strerror or error}", file=sys.stderr)
        return 2
