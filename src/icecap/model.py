"""Small-signal model of the regulator core"""

import json
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from icecap import lut, spice

MOS = lut.DEVICES

# rails of the cell: fixed in the bias, AC ground or VIN in the small-signal circuit
GROUND = "VSS"
SUPPLY = "VIN"
VREF_V = 1.2
IBIAS_A = 2e-6

# Keep the gates of the bias mirrors as nodes, because holding vbp on VIN misses 2.8 dB of PSRR at ss_cold, where
# MB10 has left saturation and MB6 no longer sits on a high-impedance feed.
AC_RAILS = {"VSS": GROUND, "VREF": GROUND, "VIN": SUPPLY}

# starting point of the bias search, as offsets from VIN where the net hangs from it
START = {"VOUT": 1.2, "vg": -0.8, "va": 0.3, "vset": 0.4, "vcn": 0.9, "vbp": -0.9, "vbn": 0.3, "IBIAS": 0.6,
         "vx": 0.6, "vy": 0.9, "vxf": 0.9, "vt": 0.3, "vd2": -0.8, "vd5": -0.8, "vb3": 0.6}
FROM_SUPPLY = ("vg", "vbp", "vd2", "vd5")

# passives by kind, and the two that the compensation and its faults name
RESISTOR = "res_xhigh_po"
CAPACITOR = "cap_mim_m3_1"
RC_NAME, CC_NAME = "Rc", "Cc"

# frequency grid of the loop and psrr testbenches
LOOP_FREQUENCIES = np.logspace(0, 10, 201)
PSRR_FREQUENCIES = (1e4, 1e6)

NEWTON_STEPS = 100
NEWTON_TOLERANCE_A = 1e-13
DIFFERENCE_V = 1e-6
LARGEST_STEP_V = 0.1

# two poles count as apart when they are at least this far apart, the assumption of expressions 5 to 8
APART = 10.0


class ModelError(Exception):
    """A model that can't be built; the message is one line."""


@dataclass
class Point:
    """Operating point of one device: currents and conductances in A and S, capacitances in F, whole device."""
    name: str
    kind: str
    pins: dict
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    gmbs: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    csb: float

    QUANTITIES = ("id", "gm", "gds", "gmbs", "cgs", "cgd", "cgb", "cdb", "csb")

    def check(self):
        for quantity in self.QUANTITIES:
            value = getattr(self, quantity)
            if not math.isfinite(value):
                raise ModelError(f"{self.name}: {quantity} is {value!r}, not a number")
            if quantity in ("id", "gm", "gds") and value <= 0:
                raise ModelError(f"{self.name}: {quantity} is {value:g}, not positive")
            if quantity in ("cgs", "cgd", "cgb", "cdb", "csb", "gmbs") and value < 0:
                raise ModelError(f"{self.name}: {quantity} is {value:g}, below zero")
        return self


@dataclass
class Passive:
    """Kit value of one resistor (ohm) or capacitor (F) at a corner, whole device, and a resistor's capacitance
    to its body in F."""
    name: str
    kind: str
    pins: dict
    value: float
    body: float = 0.0


@dataclass
class Bias:
    """DC solution of the cell from the device tables."""
    voltages: dict
    points: dict
    iload: float
    vin: float
    steps: int


# Device tables

class Tables:
    """The tables of one process corner, one Table for each device kind at the temperature of a corner."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.table = lut.load(corner.process, folder)
        if not any(abs(temp - corner.temp) < 1e-9 for temp in self.table.grid.temps):
            raise ModelError(f"{self.table.path}: no table at {corner.temp:g} C for corner {corner.name} "
                             f"(it has {', '.join(f'{temp:g}' for temp in self.table.grid.temps)} C)")

    def figure(self, device, quantity, vgs, vds, vsb):
        return self.table.value(device.kind, quantity, device.l, device.w, self.corner.temp, vgs, vds, vsb)


def _clip(value, axis):
    return min(max(value, axis[0]), axis[-1])


def _terminals(device, voltages):
    """VGS, VDS and VSB as magnitudes in the sense of the device, and the sign of its drain current."""
    volts = {pin: voltages[net] for pin, net in device.pins.items()}
    sign = 1.0 if device.kind == "nfet_01v8" else -1.0
    vgs = sign * (volts["g"] - volts["s"])
    vds = sign * (volts["d"] - volts["s"])
    vsb = sign * (volts["s"] - volts["b"])
    return vgs, vds, vsb, sign


def _current(tables, device, voltages, strict=False):
    """Drain current of a device, positive into its drain for an nfet and out of it for a pfet."""
    vgs, vds, vsb, sign = _terminals(device, voltages)
    grid = tables.table.grid

    # swap drain and source where the search passes through VDS below zero
    flip = 1.0
    if vds < 0:
        vgs, vds, vsb, flip = vgs - vds, -vds, vsb + vds, -1.0
    if strict:
        return sign * flip * tables.figure(device, "id", vgs, vds, vsb) * device.w * device.nf
    point = (_clip(vgs, grid.vgs), _clip(vds, grid.vds), _clip(vsb, grid.vsb))
    return sign * flip * tables.figure(device, "id", *point) * device.w * device.nf


# Bias

def _mos(design):
    devices = [device for device in design.devices if device.kind in MOS]
    if not devices:
        raise ModelError(f"{design.path}: no transistors")
    return devices


def _resistors(design):
    return [device for device in design.devices if device.kind == RESISTOR]


def _dc_net(net):
    return "VOUT" if net == "VSNS" else net


def _unknown_nets(design):
    """Nets whose voltage the bias search finds; VSNS is strapped to VOUT."""
    fixed = {GROUND, SUPPLY, "VREF", "VSNS"}
    nets = []
    for device in _mos(design) + _resistors(design):
        for net in device.pins.values():
            if net not in fixed and net not in nets:
                nets.append(net)

    # refuse a net on gates and capacitors alone, which has no DC solution
    driven = {_dc_net(device.pins[pin]) for device in _mos(design) for pin in ("d", "s")}
    driven |= {_dc_net(net) for device in _resistors(design) for net in device.pins.values()}
    floating = [net for net in nets if net not in driven]
    if floating:
        raise ModelError(f"{design.path}: net {floating[0]} has no DC path, only gates and capacitors")
    return nets


def _conductances(design, resistors):
    """Conductance of every resistor of the design in S, from {name: ohm}; a missing value raises ModelError."""
    found = {}
    for device in _resistors(design):
        value = (resistors or {}).get(device.name)
        if value is None:
            raise ModelError(f"{design.path}: the bias search has no value for resistor {device.name}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ModelError(f"{design.path}: resistor {device.name} is {value!r} ohm, not a positive number")
        found[device.name] = 1 / value
    return found


def _residuals(design, tables, nets, voltages, iload, strict=False, conductances=None):
    """Current leaving each unknown net through the devices, the resistors and the sources, in A."""
    leaving = dict.fromkeys(nets, 0.0)
    branches = [(device.pins["d"], device.pins["s"], _current(tables, device, voltages, strict))
                for device in _mos(design)]
    for device in _resistors(design):
        plus, minus = device.pins["p"], device.pins["n"]
        branches.append((plus, minus, (voltages[plus] - voltages[minus]) * conductances[device.name]))
    for plus, minus, current in branches:
        plus, minus = _dc_net(plus), _dc_net(minus)
        if plus in leaving:
            leaving[plus] += current
        if minus in leaving:
            leaving[minus] -= current
    if "VOUT" in leaving:
        leaving["VOUT"] += iload
    if "IBIAS" in leaving:
        leaving["IBIAS"] -= IBIAS_A
    return np.array([leaving[net] for net in nets])


def _starts(design, nets, vin, start):
    """Starting voltage of each unknown net; a net without one takes that of a net it reaches by a resistor."""
    guess = dict(START, **(start or {}))
    values = {net: vin + guess[net] if net in FROM_SUPPLY and not start else guess[net] for net in nets if net in guess}
    known = {GROUND: 0.0, SUPPLY: vin, "VREF": VREF_V, **values}
    changed = True
    while changed:
        changed = False
        for device in _resistors(design):
            plus, minus = device.pins["p"], device.pins["n"]
            for here, there in ((plus, minus), (minus, plus)):
                if here in nets and here not in known and there in known:
                    known[here] = values[here] = known[there]
                    changed = True
    missing = [net for net in nets if net not in values]
    if missing:
        raise ModelError(f"{design.path}: no starting voltage for net {missing[0]}")
    return np.array([values[net] for net in nets])


def solve_bias(design, tables, iload, vin=None, start=None, resistors=None):
    """Node voltages and device operating points of the closed regulator at a load current, from the tables.

    `resistors` gives every resistor of the design in ohm, {name: value}. Damped Newton steps on the node
    currents, with a Jacobian of finite differences. A search that does not meet the tolerance within
    NEWTON_STEPS steps raises ModelError.
    """
    vin = tables.corner.vdd if vin is None else vin
    nets = _unknown_nets(design)
    conductances = _conductances(design, resistors)
    values = _starts(design, nets, vin, start)

    def voltages_of(vector):
        found = {GROUND: 0.0, SUPPLY: vin, "VREF": VREF_V}
        found.update(zip(nets, vector))
        found["VSNS"] = found["VOUT"]
        return found

    def residual(vector):
        return _residuals(design, tables, nets, voltages_of(vector), iload, conductances=conductances)

    current = residual(values)
    for step in range(NEWTON_STEPS):
        if np.max(np.abs(current)) < NEWTON_TOLERANCE_A:
            break
        jacobian = np.empty((len(nets), len(nets)))
        for column in range(len(nets)):
            moved = values.copy()
            moved[column] += DIFFERENCE_V
            jacobian[:, column] = (residual(moved) - current) / DIFFERENCE_V
        try:
            change = np.linalg.solve(jacobian, -current)
        except np.linalg.LinAlgError:
            raise ModelError(f"{design.path}: the bias search met a singular Jacobian at step {step}") from None
        change *= min(1.0, LARGEST_STEP_V / max(np.max(np.abs(change)), 1e-30))

        # halve the step until the currents fall
        scale = 1.0
        for _ in range(20):
            trial = values + scale * change
            trial_current = residual(trial)
            if np.max(np.abs(trial_current)) < np.max(np.abs(current)):
                break
            scale /= 2
        values, current = trial, trial_current
    else:
        raise ModelError(f"{design.path}: the bias search at {iload * 1e3:g} mA left {np.max(np.abs(current)):.3g} A "
                         f"after {NEWTON_STEPS} steps at corner {tables.corner.name}")

    voltages = voltages_of(values)
    _residuals(design, tables, nets, voltages, iload, strict=True, conductances=conductances)
    points = {device.name: operating_point(tables, device, voltages) for device in _mos(design)}
    return Bias(voltages, points, iload, vin, step)


def operating_point(tables, device, voltages):
    """Conductances and pin capacitances of a whole device at its bias, from the tables."""
    vgs, vds, vsb, _ = _terminals(device, voltages)
    if vds < 0:
        raise ModelError(f"{device.name}: VDS {vds:g} V has the wrong sign at the bias")
    scale = device.w * device.nf
    figure = lambda quantity, at_vds=vds: tables.figure(device, quantity, vgs, at_vds, vsb) * scale
    cgg, cgs, cgd, cdd = (figure(name) for name in ("cgg", "cgs", "cgd", "cdd"))

    # the source junction is read at VDS 0, where the device is symmetric and the drain stands for the source
    csb = figure("cdd", 0.0) - figure("cgd", 0.0)
    values = {"id": figure("id"), "gm": figure("gm"), "gds": figure("gds"), "gmbs": figure("gmbs"), "cgs": cgs,
              "cgd": cgd, "cgb": max(cgg - cgs - cgd, 0.0), "cdb": max(cdd - cgd, 0.0), "csb": max(csb, 0.0)}
    return point(device.name, device.kind, device.pins, (vgs, vds, vsb), values)


def point(name, kind, pins, voltages, values):
    """An operating point from {quantity: value}; a missing or garbled quantity raises ModelError."""
    missing = [quantity for quantity in Point.QUANTITIES if quantity not in values]
    if missing:
        raise ModelError(f"{name}: the operating point has no {missing[0]}")
    garbled = {quantity: values[quantity] for quantity in Point.QUANTITIES
               if isinstance(values[quantity], bool) or not isinstance(values[quantity], (int, float, np.floating))}
    if garbled:
        quantity, value = next(iter(garbled.items()))
        raise ModelError(f"{name}: {quantity} is {value!r}, not a number")
    numbers = {quantity: float(values[quantity]) for quantity in Point.QUANTITIES}
    return Point(name, kind, dict(pins), *voltages, **numbers).check()


# Small-signal circuit

@dataclass
class Element:
    """One branch of the small-signal circuit: a conductance, a capacitance or a transconductance.

    A transconductance drives value * (v(control[0]) - v(control[1])) out of nodes[0] and into nodes[1].
    """
    kind: str
    name: str
    nodes: tuple
    value: float
    control: tuple = ()


def _ac_node(net):
    return AC_RAILS.get(net, net)


def elements(design, bias, rc, cc, cload, rload=math.inf, rename=None, rc_end=None, kit=None):
    """Branches of the small-signal circuit of the cell at a bias, with its passives and the load at VOUT.

    Rc and Cc take the values `rc` and `cc`, and every other resistor and capacitor its value in `kit`,
    {name: Passive}. A resistor's body capacitance is split between its two ends. `rename` moves nets, such as
    VSNS onto VOUT for the closed loop, and `rc_end` moves the VOUT end of Rc onto a node of its own, where the
    probe of the inner loop goes.
    """
    rename = dict(rename or {})
    node = lambda net: rename.get(net, _ac_node(net))
    compensation = _named(design, RC_NAME, RESISTOR)
    _named(design, CC_NAME, CAPACITOR)
    if rc == 0:
        # a shorted Rc joins its two pins, so Cc hangs on VOUT directly
        rename[compensation.pins["n"]] = node(compensation.pins["p"])

    found = []
    for name, point in bias.points.items():
        d, g, s, b = (node(point.pins[pin]) for pin in ("d", "g", "s", "b"))
        found += [
            Element("gm", f"gm_{name}", (d, s), point.gm, (g, s)),
            Element("gm", f"gmb_{name}", (d, s), point.gmbs, (b, s)),
            Element("gm", f"gds_{name}", (d, s), point.gds, (d, s)),
            Element("c", f"Cgs_{name}", (g, s), point.cgs),
            Element("c", f"Cgd_{name}", (g, d), point.cgd),
            Element("c", f"Cgb_{name}", (g, b), point.cgb),
            Element("c", f"Cdb_{name}", (d, b), point.cdb),
            Element("c", f"Csb_{name}", (s, b), point.csb),
        ]

    for device in design.devices:
        if device.kind not in (RESISTOR, CAPACITOR):
            continue
        known = (kit or {}).get(device.name)
        if device.name in (RC_NAME, CC_NAME):
            value, body = (rc if device.name == RC_NAME else cc), known.body if known else 0.0
        elif known is None:
            raise ModelError(f"{design.path}: no kit value for {device.kind} {device.name}")
        else:
            value, body = known.value, known.body
        if device.kind == CAPACITOR:
            found.append(Element("c", f"C_{device.name}", (node(device.pins["top"]), node(device.pins["bottom"])),
                                 value))
            continue
        if device.name == RC_NAME and rc == 0:
            continue
        ends = [node(device.pins[pin]) for pin in ("p", "n")]
        if device.name == RC_NAME and rc_end:
            ends = [rc_end if end == node("VOUT") else end for end in ends]
        found.append(Element("g", f"G_{device.name}", tuple(ends), 1 / value))
        found += [Element("c", f"Cbody_{device.name}_{pin}", (end, GROUND), body / 2) for pin, end in zip("pn", ends)]

    found.append(Element("c", "C_LOAD", (node("VOUT"), GROUND), cload))
    if math.isfinite(rload):
        found.append(Element("g", "G_LOAD", (node("VOUT"), GROUND), 1 / rload))

    # drop branches that a rail or a diode connection shorts out
    return [element for element in found if element.value != 0 and (element.kind == "gm" or element.nodes[0] != element.nodes[1])
            and not (element.kind == "gm" and element.control[0] == element.control[1])]


def stamp(branches, nodes):
    """Conductance and capacitance matrices over `nodes` and the rails, as {row: {column: value}} sums.

    Rows and columns are node names, so a rail's column can be moved to the right-hand side.
    """
    conductance, capacitance = {}, {}

    def add(table, row, column, value):
        if row in nodes:
            table.setdefault(row, {})
            table[row][column] = table[row].get(column, 0.0) + value

    for element in branches:
        a, b = element.nodes
        if element.kind == "gm":
            plus, minus = element.control
            for row, sign in ((a, 1), (b, -1)):
                add(conductance, row, plus, sign * element.value)
                add(conductance, row, minus, -sign * element.value)
            continue
        table = conductance if element.kind == "g" else capacitance
        for row, other in ((a, b), (b, a)):
            add(table, row, row, element.value)
            add(table, row, other, -element.value)
    return conductance, capacitance


# Linear systems

PROBE = "i(probe)"


class Linear:
    """Nodal equations (G + sC) x = b0 + s b1 over the unknown nodes and, with a probe, its branch current.

    The probe is an AC voltage source from `probe[0]` (+) to `probe[1]`, as vprobe of the loop testbench.
    """

    def __init__(self, branches, nodes, probe=None):
        self.branches = branches
        self.nodes = list(nodes)
        self.probe = probe
        self.names = self.nodes + ([PROBE] if probe else [])
        size = len(self.names)
        conductance, capacitance = stamp(branches, set(self.nodes))
        self.rails = {column for table in (conductance, capacitance) for row in table.values() for column in row
                      if column not in self.nodes}
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))
        self.rail_g = {rail: np.zeros(size) for rail in self.rails}
        self.rail_c = {rail: np.zeros(size) for rail in self.rails}
        for table, matrix, rails in ((conductance, self.g, self.rail_g), (capacitance, self.c, self.rail_c)):
            for row, columns in table.items():
                for column, value in columns.items():
                    if column in self.nodes:
                        matrix[self.nodes.index(row), self.nodes.index(column)] += value
                    else:
                        rails[column][self.nodes.index(row)] += value
        if probe:
            plus, minus = (self.nodes.index(node) for node in probe)
            branch = size - 1
            self.g[plus, branch] += 1
            self.g[minus, branch] -= 1
            self.g[branch, plus] = 1
            self.g[branch, minus] = -1

    def excitation(self, probe_voltage=0.0, injected=None, rails=None):
        """Right-hand side (b0, b1): the probe's voltage, currents injected into nodes, and AC on the rails."""
        b0, b1 = np.zeros(len(self.names)), np.zeros(len(self.names))
        if probe_voltage:
            if not self.probe:
                raise ModelError("a probe voltage was given to a circuit without a probe")
            b0[-1] = probe_voltage
        for node, current in (injected or {}).items():
            b0[self.nodes.index(node)] += current
        for rail, volts in (rails or {}).items():
            if rail in self.rails:
                b0 -= self.rail_g[rail] * volts
                b1 -= self.rail_c[rail] * volts
        return b0, b1

    def response(self, frequencies, excitation):
        """Unknowns at each frequency, {name: complex array}."""
        b0, b1 = excitation
        rows = []
        for frequency in frequencies:
            s = 2j * math.pi * frequency
            rows.append(np.linalg.solve(self.g + s * self.c, b0 + s * b1))
        rows = np.array(rows)
        return {name: rows[:, index] for index, name in enumerate(self.names)}

    def polynomial(self, excitation=None, unknown=None):
        """Determinant of G + sC, or with the column of `unknown` replaced by the excitation (Cramer's rule).

        The entries are made exact rationals, so the polynomials can be divided and their common factors removed
        without rounding. Each row is scaled to whole numbers first and the determinant divided by the scales
        after, because the elimination runs several times faster on integers than on fractions.
        """
        import sympy
        from fractions import Fraction
        from sympy.polys.matrices import DomainMatrix

        s = sympy.Symbol("s")
        ring = sympy.ZZ[s]
        variable = ring.gens[0]
        size = len(self.names)
        columns = [(self.g[:, index], self.c[:, index]) for index in range(size)]
        if unknown is not None:
            columns[self.names.index(unknown)] = excitation

        # scale each row to integers
        entries, scales = [], Fraction(1)
        for row in range(size):
            values = [(Fraction(float(columns[column][0][row])), Fraction(float(columns[column][1][row])))
                      for column in range(size)]
            scale = math.lcm(*(part.denominator for pair in values for part in pair))
            scales *= scale
            entries.append([ring(int(constant * scale)) + ring(int(slope * scale)) * variable
                            for constant, slope in values])
        determinant = DomainMatrix(entries, (size, size), ring).det()
        whole = sympy.Poly.from_list(determinant.to_dense() or [0], s, domain="QQ")
        return whole.quo_ground(sympy.QQ(scales.numerator, scales.denominator))


# Passives

PASSIVE_DECK = """kit values of the resistors and capacitors at one corner
{header}
{lines}
.control
op
{operating}
ac lin 1 1meg 1meg
{alternating}
.endc
.end
"""


def passive_values(design, corner, folder):
    """Every resistor and capacitor of a design at a corner, {name: Passive}, from one run of the kit's models.

    A resistor segment is read with 10 mV across it about 1.2 V, the bias of Rc in the cell, because
    res_xhigh_po reads up to 12 % low with 1 V across a short segment. Its capacitance to the body is read with
    both ends driven together at 1 MHz. A capacitor is read at 1 MHz with its bottom plate grounded, and the
    model has no bottom-plate capacitance to leave out.
    """
    devices = [device for device in design.devices if device.kind in (RESISTOR, CAPACITOR)]
    if not devices:
        raise ModelError(f"{design.path}: no resistor or capacitor to read")
    lines, operating, alternating = [], [], []
    for index, device in enumerate(devices):
        if device.kind == RESISTOR:
            lines += [f"xres{index} rp{index} rn{index} 0 {device.model} L={device.l:g}",
                      f"vresp{index} rp{index} 0 dc 1.205", f"vresn{index} rn{index} 0 dc 1.195",
                      f"xbody{index} rb{index} rb{index} 0 {device.model} L={device.l:g}",
                      f"vbody{index} rb{index} 0 dc 1.2 ac 1"]
            operating.append(f"let value{index} = -0.01/i(vresp{index})")
            operating.append(f"print value{index}")
            alternating.append(f"let body{index} = imag(-i(vbody{index}))/(2*pi*1e6)")
            alternating.append(f"print body{index}")
        else:
            lines += [f"xcap{index} ct{index} 0 {device.model} W={device.w:g} L={device.l:g}",
                      f"vcap{index} ct{index} 0 dc 0 ac 1"]
            alternating.append(f"let value{index} = imag(-i(vcap{index}))/(2*pi*1e6)")
            alternating.append(f"print value{index}")

    # run the deck in a folder of its own
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    deck = PASSIVE_DECK.format(header=spice.header(corner).rstrip("\n"), lines="\n".join(lines),
                               operating="\n".join(operating), alternating="\n".join(alternating))
    (folder / "passives.sp").write_text(deck)
    try:
        log = spice.batch(folder, "passives.sp", f"passives of {design.name} at {corner.name}")
        figures = spice.figures(log, str(folder / "passives.log"))
    except spice.SpiceError as error:
        raise ModelError(str(error)) from None

    # scale one segment or unit to the whole device
    found = {}
    for index, device in enumerate(devices):
        value = figures.get(f"value{index}")
        body = figures.get(f"body{index}", 0.0 if device.kind == CAPACITOR else None)
        if value is None or not math.isfinite(value) or value <= 0:
            raise ModelError(f"{folder / 'passives.log'}: no value for {device.kind} {device.name} in the output")
        if body is None or not math.isfinite(body) or body < 0:
            raise ModelError(f"{folder / 'passives.log'}: no body capacitance for {device.name} in the output")
        if device.kind == RESISTOR:
            found[device.name] = Passive(device.name, device.kind, dict(device.pins),
                                         value * device.series / device.parallel, body * device.series * device.parallel)
        else:
            found[device.name] = Passive(device.name, device.kind, dict(device.pins), value * device.parallel)
    return found


def passives(design, corner, folder):
    """Rc in ohm and Cc in F of a design at a corner, from the kit's models by an operating point and an AC point."""
    _named(design, RC_NAME, RESISTOR)
    _named(design, CC_NAME, CAPACITOR)
    found = passive_values(design, corner, folder)
    return found[RC_NAME].value, found[CC_NAME].value


def _named(design, name, kind):
    """The device that keeps a role by its name, such as Rc; a missing one, or one of another kind, raises."""
    found = [device for device in design.devices if device.name == name]
    if not found:
        raise ModelError(f"{design.path}: the model needs a {kind} named {name}, the design has none")
    if found[0].kind != kind:
        raise ModelError(f"{design.path}: {name} is a {found[0].kind}, the model needs a {kind}")
    return found[0]


# Transfer functions

@dataclass
class Transfer:
    """A response over frequency and, when asked for, the rational function it comes from."""
    frequencies: np.ndarray
    values: np.ndarray
    numerator: object = None
    denominator: object = None

    def roots(self):
        """Poles and zeros in rad/s, sorted by magnitude."""
        if self.numerator is None:
            raise ModelError("the transfer was solved without its rational function")
        return _roots(self.denominator), self.zeros()

    def zeros(self):
        """Zeros in rad/s, sorted by magnitude."""
        if self.numerator is None:
            raise ModelError("the transfer was solved without its rational function")
        return _roots(self.numerator)


def _roots(polynomial):
    """Roots of a polynomial in s, sorted by magnitude.

    The variable is stretched first by the power of ten nearest the geometric mean of the roots, because the
    root iteration takes about five times as many steps where the roots span nine decades around 1 rad/s.
    """
    if polynomial.degree() < 1:
        return np.array([], dtype=complex)
    import sympy

    polynomial = polynomial.set_domain(sympy.QQ)
    coefficients = polynomial.all_coeffs()
    degree = len(coefficients) - 1
    scale = sympy.Integer(10) ** _decade(coefficients)
    stretched = sympy.Poly.from_list([value * scale ** (degree - index) for index, value in enumerate(coefficients)],
                                     polynomial.gens[0], domain=polynomial.domain)
    found = np.array([complex(root) * float(scale) for root in stretched.nroots(n=15, maxsteps=500)])
    return found[np.argsort(np.abs(found))]


def _decade(coefficients):
    """Power of ten nearest the geometric mean of the magnitudes of the nonzero roots, from the outer nonzero
    coefficients, read exactly because they can lie beyond the range of a float."""
    nonzero = [index for index, value in enumerate(coefficients) if value != 0]
    if len(nonzero) < 2:
        return 0

    def log10(value):
        value = abs(value)
        return math.log10(value.numerator) - math.log10(value.denominator)

    first, last = nonzero[0], nonzero[-1]
    return round((log10(coefficients[last]) - log10(coefficients[first])) / (last - first))


def _unknowns(branches):
    return sorted({node for element in branches for node in element.nodes + element.control}
                  - {GROUND, SUPPLY})


def _tian(linear, sense, drive, frequencies, exact):
    """Loop gain of Tian's probe from `sense` (+) to `drive`, as the loop testbench combines its two runs."""
    from icecap.measure import tian_gain

    voltage = linear.excitation(probe_voltage=1.0)
    current = linear.excitation(injected={drive: 1.0})
    voltage_run = linear.response(frequencies, voltage)
    current_run = linear.response(frequencies, current)
    values = tian_gain({"v(vout)": voltage_run[drive], "v(vsns)": voltage_run[sense]},
                       {"i(vprobe)": current_run[PROBE]})
    if not exact:
        return Transfer(np.asarray(frequencies), values)

    # the same combination on the polynomials of Cramer's rule, over the common determinant
    import sympy
    drive_part = linear.polynomial(voltage, drive)
    sense_part = linear.polynomial(voltage, sense)
    into_sense = -linear.polynomial(current, PROBE)
    determinant = linear.polynomial()
    numerator = -drive_part * (determinant - into_sense) - sense_part * into_sense
    denominator = -drive_part * into_sense + sense_part * determinant + sense_part * into_sense
    common = sympy.gcd(numerator, denominator)
    numerator, denominator = sympy.div(numerator, common)[0], sympy.div(denominator, common)[0]
    return Transfer(np.asarray(frequencies), values, numerator, denominator)


def _scaled(branches, scale):
    """The branches with named ones multiplied, such as {"C_Cc": 1.01}; a name that matches none raises."""
    scale = scale or {}
    unknown = sorted(set(scale) - {element.name for element in branches})
    if unknown:
        raise ModelError(f"no branch {unknown[0]} in the small-signal circuit to scale")
    for element in branches:
        element.value *= scale.get(element.name, 1.0)
    return branches


def loop_gain(design, bias, rc, cc, cload, rload=math.inf, frequencies=LOOP_FREQUENCIES, exact=True, scale=None,
              kit=None):
    """Loop gain broken at VSNS by the probe of the loop testbench, with the Miller loop closed.

    `scale` multiplies named branches, such as {"C_Cc": 1.01}, to find which roots a branch moves.
    """
    branches = _scaled(elements(design, bias, rc, cc, cload, rload, kit=kit), scale)
    linear = Linear(branches, _unknowns(branches), probe=("VSNS", "VOUT"))
    return _tian(linear, "VSNS", "VOUT", frequencies, exact)


def inner_loop_gain(design, bias, rc, cc, cload, rload=math.inf, frequencies=LOOP_FREQUENCIES, exact=True,
                    scale=None, kit=None):
    """Gain of the Miller loop through Rc and Cc, probed between VOUT and Rc, with VSNS held at AC ground."""
    branches = _scaled(elements(design, bias, rc, cc, cload, rload, rename={"VSNS": GROUND}, rc_end="vrc", kit=kit),
                       scale)
    if not any(element.name == f"G_{RC_NAME}" for element in branches):
        raise ModelError("the inner loop has no Rc to probe")
    linear = Linear(branches, _unknowns(branches), probe=("vrc", "VOUT"))
    return _tian(linear, "vrc", "VOUT", frequencies, exact)


def supply_gain(design, bias, rc, cc, cload, rload=math.inf, frequencies=PSRR_FREQUENCIES, scale=None, kit=None):
    """VOUT over VIN with the loop closed, as the psrr testbench measures it."""
    branches = _scaled(elements(design, bias, rc, cc, cload, rload, rename={"VSNS": "VOUT"}, kit=kit), scale)
    linear = Linear(branches, _unknowns(branches))
    run = linear.response(frequencies, linear.excitation(rails={SUPPLY: 1.0}))
    return Transfer(np.asarray(frequencies), run["VOUT"])


def margins(frequencies, gain):
    """Unity-gain frequency and phase margin of a loop whose gain may start below 1, or (None, None).

    The margin at each crossing is the distance of the phase from -180 deg; the smallest over all crossings is
    taken, and the highest crossing gives the frequency.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
        raise ModelError("a loop gain needs rising frequencies")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise ModelError("a loop gain is zero or not finite at a point")
    level = np.log(np.abs(gain))
    found = []
    for index in range(len(frequencies) - 1):
        low, high = level[index], level[index + 1]
        if (low >= 0) == (high >= 0):
            continue
        share = low / (low - high)
        at = math.exp(math.log(frequencies[index]) + share * math.log(frequencies[index + 1] / frequencies[index]))
        value = gain[index] * (gain[index + 1] / gain[index]) ** share
        found.append((at, 180 - abs(math.degrees(np.angle(value)))))
    if not found:
        return None, None
    return found[-1][0], min(margin for _, margin in found)


# Poles and zeros

def _distinct(roots):
    """Roots by rising magnitude, with a complex pair counted once."""
    return sorted((root for root in roots if root.imag >= 0), key=abs)


def pick(poles, zeros, cancel=0.1):
    """p1, p2 and p3 of a loop gain, in rad/s as complex roots, or None where there is none.

    The doublets are dropped first, then the poles are taken by rising magnitude, a complex pair once.
    """
    from icecap.poles import Fit, significant

    kept = significant(Fit(np.asarray(poles, dtype=complex), np.asarray(zeros, dtype=complex), 0.0, 0.0), cancel)
    poles = _distinct(kept.poles)
    return {f"p{index + 1}": poles[index] if index < len(poles) else None for index in range(3)}


def nearest(roots, target):
    """The root whose magnitude is closest to that of `target` on a log scale, or None."""
    roots = [root for root in roots if root != 0]
    if target is None or not roots:
        return None
    return min(roots, key=lambda root: abs(math.log(abs(root) / abs(target))))


def owner(zeros, moved, step, taken=()):
    """The zero whose magnitude falls as 1/C when a capacitance C rises by `step`, or None.

    `moved` are the zeros after the change. The zero of an RC branch or of a feedforward capacitance scales
    exactly so; a zero is taken when its sensitivity lies within 0.5 of -1.
    """
    best, distance = None, 0.5
    for zero in zeros:
        if not len(moved) or zero == 0 or zero.imag < 0 or any(zero == other for other in taken):
            continue
        after = moved[np.argmin(np.abs(np.asarray(moved) - zero))]
        sensitivity = math.log(abs(after) / abs(zero)) / math.log(1 + step)
        if abs(sensitivity + 1) < distance:
            best, distance = zero, abs(sensitivity + 1)
    return best


def sensitivities(roots, moved, step):
    """d ln|root| / d ln x of each root when a quantity x rises by `step`, as [(root, sensitivity)].

    Each root is paired with the nearest of `moved`, the roots after the change. A complex pair is listed once.
    """
    if not math.isfinite(step) or step <= -1 or step == 0:
        raise ModelError(f"a change of {step!r} of a quantity gives no sensitivity")
    moved = np.asarray(moved, dtype=complex)
    found = []
    for root in roots:
        if root == 0 or root.imag < 0 or not len(moved):
            continue
        after = moved[np.argmin(np.abs(moved - root))]
        found.append((root, math.log(abs(after) / abs(root)) / math.log(1 + step)))
    return found


def moved_roots(before, after, step, least=0.5):
    """Poles and zeros of the transfer `before` that a change of ln(1 + step) moves by at least `least` times as
    much in magnitude, as (poles, zeros), each a list of (root, sensitivity) by rising magnitude."""
    found = []
    for roots, moved in zip(before.roots(), after.roots()):
        found.append([(root, value) for root, value in sensitivities(roots, moved, step) if abs(value) >= least])
    return tuple(found)


def capacitances_of(branches, device):
    """Names of the capacitance branches of one device: a capacitor, a transistor's pin capacitances or the
    body capacitance of a resistor."""
    names = []
    for element in branches:
        if element.kind != "c":
            continue
        if element.name.split("_", 1)[1] == device or element.name.startswith(f"Cbody_{device}_"):
            names.append(element.name)
    if not names:
        raise ModelError(f"no capacitance of {device} in the small-signal circuit")
    return names


def hertz(root):
    """Magnitude of a root in Hz, or None."""
    return None if root is None else abs(root) / (2 * math.pi)


# Predictions

LOADS = (1e-4, 1e-3, 1e-2)
CLOADS = (0.0, 100e-12)
AGREEMENT = 0.2


def _role(design, role):
    found = [device for device in design.devices if device.role == role]
    if len(found) != 1:
        raise ModelError(f"{design.path}: the model needs one device with role {role!r}, the design has {len(found)}")
    return found[0].name


def paper_figures(design, bias, rc, cc, cload, rload=math.inf):
    """Expressions 5 to 8 of the paper with the operating points of the bias, in rad/s (p1 as printed, negative)."""
    from icecap import paper

    point = lambda role: bias.points[_role(design, role)]
    m1, m2, m3 = point("pass"), point("error"), point("cascode")
    rb1, rb2, rb3 = (1 / point(role).gds for role in ("ibias1", "ibias2", "ibias3"))
    ro1, ro2, ro3 = 1 / m1.gds, 1 / m2.gds, 1 / m3.gds
    return {
        "z1": paper.expression_5(m1.gm, m1.cgd),
        "z2": paper.expression_6(rc, cc),
        "p1": paper.expression_7(rb1, rb2, rb3, ro1, ro2, ro3, m1.gm, m2.gm, m3.gm, m1.cgs, m1.cgb, m1.cgd, m3.cdb,
                                 m3.cgd, cc),
        "p2": paper.expression_8(ro1, rload, ro2, rb1, rb2, ro3, rb3, m2.gm, m3.gm, cload, m1.cgs, m1.cgb, m1.cgd,
                                 m1.cdb),
    }


def agreement(paper_value, model_root):
    """Relative difference of the magnitudes of an expression and the model's root, or None without a root."""
    if model_root is None:
        return None
    return abs(paper_value) / abs(model_root) - 1


class Model:
    """The model of one design over corners, with its tables, passives and bias points kept once found."""

    def __init__(self, design, corners, tables, work):
        self.design = design
        self.corners = corners
        self.tables_folder = Path(tables)
        self.work = Path(work)
        self._tables, self._kits, self._biases = {}, {}, {}

    def tables(self, corner):
        if corner.name not in self._tables:
            self._tables[corner.name] = Tables(corner, self.tables_folder)
        return self._tables[corner.name]

    def kit(self, corner):
        """Every resistor and capacitor of the design at a corner, {name: Passive}."""
        if corner.name not in self._kits:
            self._kits[corner.name] = passive_values(self.design, corner, self.work / "passives" / corner.name)
        return self._kits[corner.name]

    def passives(self, corner):
        """Rc in ohm and Cc in F at a corner."""
        _named(self.design, RC_NAME, RESISTOR)
        _named(self.design, CC_NAME, CAPACITOR)
        found = self.kit(corner)
        return found[RC_NAME].value, found[CC_NAME].value

    def bias(self, corner, iload, design=None):
        design = design or self.design
        key = (corner.name, iload, id(design))
        if key not in self._biases:
            resistors = {name: passive.value for name, passive in self.kit(corner).items() if passive.kind == RESISTOR}
            self._biases[key] = (design, solve_bias(design, self.tables(corner), iload, resistors=resistors))
        return self._biases[key][1]

    def predict(self, corner, iload, cload, rc=None, design=None, exact=True, scale=None):
        """Figures of the loop, the inner loop and supply rejection at one corner, load and CLOAD.

        `scale` multiplies named branches of the small-signal circuit, such as {"C_C2": 0} to leave C2 out.
        """
        design = design or self.design
        bias = self.bias(corner, iload, design)
        nominal_rc, cc = self.passives(corner)
        rc = nominal_rc if rc is None else rc
        kit = self.kit(corner)

        loop = loop_gain(design, bias, rc, cc, cload, exact=exact, scale=scale, kit=kit)
        from icecap.measure import MeasureError, loop_figures
        try:
            figures = loop_figures(loop.frequencies, loop.values)
        except MeasureError as error:
            raise ModelError(f"loop gain at {corner.name}, {iload * 1e3:g} mA, {cload * 1e12:g} pF: {error}") from None
        inner = inner_loop_gain(design, bias, rc, cc, cload, exact=False, scale=scale, kit=kit) if rc > 0 else None
        inner_ugf, inner_pm = margins(inner.frequencies, inner.values) if inner else (None, None)
        supply = supply_gain(design, bias, rc, cc, cload, scale=scale, kit=kit)
        found = {
            "corner": corner.name, "iload_ma": iload * 1e3, "cload_pf": cload * 1e12, "rc_ohm": rc, "cc_pf": cc * 1e12,
            "vout_v": bias.voltages["VOUT"], "a0_db": figures["gain_db"], "ugf_hz": figures["ugf_hz"],
            "pm_deg": float(figures["pm_deg"]), "inner_ugf_hz": inner_ugf, "inner_pm_deg": inner_pm,
            "psrr_10k_db": -20 * math.log10(abs(supply.values[0])),
            "psrr_1meg_db": -20 * math.log10(abs(supply.values[1])),
        }
        if not exact:
            return found

        # name the zeros by the capacitance that sets them: z1 by Cgd of M1, z2 by Cc
        poles, zeros = loop.roots()
        roots = pick(poles, zeros)
        roots["z2"] = None
        step = 0.01
        for name, branch in (("z2", f"C_{CC_NAME}"), ("z1", f"Cgd_{_role(design, 'pass')}")):
            nudged = dict(scale or {})
            nudged[branch] = nudged.get(branch, 1.0) * (1 + step)
            moved = loop_gain(design, bias, rc, cc, cload, scale=nudged, kit=kit).zeros()
            roots[name] = owner(zeros, moved, step, taken=[roots["z2"]] if name == "z1" else [])
        found.update({f"{name}_hz": hertz(root) for name, root in roots.items()})
        found["z1_right_half"] = bool(roots["z1"] is not None and roots["z1"].real > 0)
        found["z2_right_half"] = bool(roots["z2"] is not None and roots["z2"].real > 0)
        p1, p2, p3 = (abs(roots[name]) if roots[name] is not None else None for name in ("p1", "p2", "p3"))
        found["apart"] = bool(p1 and p2 and p3 and p2 / p1 >= APART and p3 / p2 >= APART)

        # the paper's expressions with the same operating points
        from icecap import paper
        printed = paper_figures(design, bias, rc, cc, cload)
        found.update({f"paper_{name}_hz": abs(value) / (2 * math.pi) for name, value in printed.items()})
        found.update({f"paper_{name}_error": agreement(value, roots[name]) for name, value in printed.items()})
        if roots["p2"] is not None and roots["z2"] is not None:
            found["paper_pm_deg"] = paper.expression_3(figures["ugf_hz"], hertz(roots["p2"]), hertz(roots["z2"]))
            found["paper_gain_at_ugf"] = abs(paper.expression_4(
                2j * math.pi * figures["ugf_hz"], 10 ** (figures["gain_db"] / 20), abs(roots["z1"] or math.inf),
                abs(roots["z2"]), abs(roots["p2"])))
        return found

    def load_regulation(self, corner, design=None):
        """VOUT change from 0.1 mA to 10 mA over 9.9 mA, in mV/mA, from two bias points."""
        low, high = (self.bias(corner, load, design) for load in (1e-4, 1e-2))
        return abs(high.voltages["VOUT"] - low.voltages["VOUT"]) * 1e3 / 9.9

    def faults(self, corner, reference):
        """Phase margin at 0.1 mA, worst over CLOAD, for the design and each planted fault, and load regulation.

        `reference` is the tt corner, where the faulty sizer would have evaluated expression 2.
        """
        nominal_rc, _ = self.passives(corner)
        gm_max_load = self.bias(reference, 1e-2).points[_role(self.design, "pass")].gm
        max_load_rc = nominal_rc * (1 / gm_max_load) / self.passives(reference)[0]
        half = halved_pass(self.design)

        worst = lambda **options: min(self.predict(corner, 1e-4, cload, exact=False, **options)["pm_deg"] for cload in CLOADS)
        return {
            "corner": corner.name,
            "pm_deg": worst(),
            "rc_max_load_pm_deg": worst(rc=max_load_rc),
            "rc_max_load_ohm": max_load_rc,
            "rc_short_pm_deg": worst(rc=0.0),
            "half_pass_pm_deg": worst(design=half),
            "load_reg_mv_per_ma": self.load_regulation(corner),
            "half_pass_load_reg_mv_per_ma": self.load_regulation(corner, half),
        }


def halved_pass(design):
    """A copy of the design with the pass device at half its fingers, as the half_pass fault draws it."""
    name = _role(design, "pass")
    devices = [replace(device, nf=device.nf // 2) if device.name == name else device for device in design.devices]
    return replace(design, devices=devices)


# Agreement with simulation

# each kind of prediction against the simulated figure: an absolute difference or a relative one
TOLERANCES = {
    "pm_deg": ("difference", 10.0),
    "a0_db": ("difference", 3.0),
    "psrr_10k_db": ("difference", 3.0),
    "ugf_hz": ("ratio", 0.3),
    "p2_hz": ("ratio", 0.3),
    "z2_hz": ("ratio", 0.3),
}
FIT_ORDER = 12


def within(kind, predicted, simulated):
    """The error of a prediction and whether it lies within the tolerance of its kind; a missing value fails."""
    if kind not in TOLERANCES:
        raise ModelError(f"no tolerance for {kind} (there are {', '.join(TOLERANCES)})")
    if predicted is None or simulated is None or not math.isfinite(predicted) or not math.isfinite(simulated):
        return None, False
    form, tolerance = TOLERANCES[kind]
    if form == "difference":
        error = predicted - simulated
    else:
        if simulated <= 0:
            raise ModelError(f"{kind}: simulated value {simulated:g} is not positive")
        error = predicted / simulated - 1
    return error, abs(error) <= tolerance


def simulated_roots(folder, p2=None, z2=None):
    """The pole and the zero of a loop testbench run nearest to the model's p2 and z2, in Hz.

    The two injections are combined as the testbench does and fitted with a rational function. Roots are paired
    by nearness, not by the doublet rule of `pick`: at tt, 0.1 mA and 100 pF a complex pole pair and a complex zero
    pair near 3 MHz lie 9.6 % apart in the model and 10.1 % apart in the fit, so the same rule takes p2 from the
    pair in one and from the real pole above it in the other.
    """
    from icecap.measure import MeasureError, read_table, tian_gain
    from icecap.poles import PoleError, fit

    folder = Path(folder)
    names = ["v(vout)", "v(vsns)", "i(vprobe)"]
    try:
        voltage_run = read_table(folder / "loop_voltage.txt", names)
        current_run = read_table(folder / "loop_current.txt", names)
        fitted = fit(voltage_run["_scale"].real, tian_gain(voltage_run, current_run), order=FIT_ORDER)
    except (MeasureError, PoleError) as error:
        raise ModelError(f"{folder}: {error}") from None
    target = lambda hz: None if hz is None else 2 * math.pi * hz
    return {"p2_hz": hertz(nearest(fitted.poles, target(p2))),
            "p2_rule_hz": hertz(pick(fitted.poles, fitted.zeros)["p2"]),
            "z2_hz": hertz(nearest(fitted.zeros, target(z2))),
            "fit_error": fitted.error}


# Command line

def predictions(model, corners, progress=None, loads=LOADS, cloads=CLOADS):
    """Every load and CLOAD at every corner, the faults at every corner, as lists of dicts."""
    cases, faults = [], []
    reference = model.corners["tt"]
    for corner in corners:
        for iload in loads:
            for cload in cloads:
                cases.append(model.predict(corner, iload, cload))
                if progress:
                    progress(f"{corner.name} {iload * 1e3:g} mA {cload * 1e12:g} pF")
        faults.append(model.faults(corner, reference))
    return cases, faults


def _number(value, digits=3):
    if value is None:
        return "-"
    if isinstance(value, (bool, np.bool_)):
        return "yes" if value else "no"
    return f"{value:.{digits}g}"


def case_table(cases):
    header = ("corner", "iload_ma", "cload_pf", "a0_db", "ugf_hz", "pm_deg", "p1_hz", "p2_hz", "z1_hz", "z2_hz",
              "psrr_10k_db", "psrr_1meg_db", "inner_pm_deg")
    lines = ["  ".join(f"{name:>12}" for name in header)]
    for case in cases:
        lines.append("  ".join(f"{_number(case[name]) if name != 'corner' else case[name]:>12}" for name in header))
    return "\n".join(lines)


def paper_table(cases):
    """Expressions 5 to 8 against the model, case by case, and which of the two the tool uses."""
    names = ("z1", "z2", "p1", "p2")
    header = ("corner", "iload_ma", "cload_pf") + tuple(f"{name} (paper/model)" for name in names) + ("used",)
    lines = ["  ".join(f"{name:>18}" for name in header)]
    for case in cases:
        cells = [case["corner"], _number(case["iload_ma"]), _number(case["cload_pf"])]
        for name in names:
            error = case.get(f"paper_{name}_error")
            cells.append("-" if error is None else f"{error:+.0%}")
        if not case["apart"]:
            cells.append("model: poles not 10 times apart")
        elif any(case.get(f"paper_{name}_error") is None or abs(case[f"paper_{name}_error"]) > AGREEMENT
                 for name in names):
            cells.append(f"model: an expression misses it by over {AGREEMENT:.0%}")
        else:
            cells.append(f"expressions: within {AGREEMENT:.0%} of the model")
        lines.append("  ".join(f"{cell:>18}" for cell in cells))
    return "\n".join(lines)


def main(args):
    """`icecap model`: the predictions of the small-signal model for a design folder."""
    from icecap import design as record
    from icecap.design import write_atomic

    design = record.load(args.folder)
    known = spice.corners()
    names = [name.strip() for name in args.corners.split(",") if name.strip()] if args.corners else list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ModelError(f"corner {unknown[0]} is not in the corner table (it has {', '.join(known)})")
    tables = args.tables or str(lut.FOLDER / design.name)
    model = Model(design, known, tables, Path(args.folder) / "model")
    cases, faults = predictions(model, [known[name] for name in names],
                                progress=lambda text: print(f"model: {text}", file=sys.stderr, flush=True))

    print(case_table(cases))
    print()
    print("expressions 5 to 8 of the paper against the model, as the paper's figure over the model's less one")
    print(paper_table(cases))
    print()
    for fault in faults:
        print(f"{fault['corner']:>8}: pm at 0.1 mA {fault['pm_deg']:.1f} deg; Rc at the maximum load "
              f"{fault['rc_max_load_pm_deg']:.1f}, Rc shorted {fault['rc_short_pm_deg']:.1f}, half the pass fingers "
              f"{fault['half_pass_pm_deg']:.1f}; load regulation {fault['load_reg_mv_per_ma']:.4f} mV/mA, "
              f"{fault['half_pass_load_reg_mv_per_ma']:.4f} with half the pass fingers")
    path = Path(args.folder) / "model.json"
    write_atomic(path, json.dumps({"design": str(design.path), "tables": tables, "cases": cases, "faults": faults},
                                  indent=1, default=_plain) + "\n")
    print(f"model: wrote {path}", file=sys.stderr)


def _plain(value):
    if isinstance(value, (np.floating, np.bool_)):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not JSON")


def equations(design, bias, rc, cc, cload, kit=None):
    """Nodal equations of the closed loop in symbols, one line a node, with VIN as the supply's input."""
    import sympy

    branches = elements(design, bias, rc, cc, cload, rename={"VSNS": "VOUT"}, kit=kit)
    symbolic = [replace(element, value=sympy.Symbol(element.name)) for element in branches]
    nodes = _unknowns(branches)
    conductance, capacitance = stamp(symbolic, set(nodes))
    s = sympy.Symbol("s")
    lines = []
    for node in nodes:
        terms = []
        for column in nodes + [SUPPLY]:
            admittance = sympy.simplify(conductance.get(node, {}).get(column, 0) + s * capacitance.get(node, {}).get(column, 0))
            if admittance != 0:
                terms.append(f"({sympy.sstr(admittance)}) v({column})")
        lines.append(f"{node}: " + " + ".join(terms) + " = 0")
    return lines
