"""Supply paths of the regulator core"""

import math
from dataclasses import replace

import numpy as np

from icecap import model
from icecap.model import ModelError

# Groups of the terminals on VIN, each on a rail of its own. A selector names a device or one branch of the
# small-signal circuit, and a branch goes to the first group that selects it. M13 has no pin on VIN, so its share
# comes in through C1.
GROUPS = (
    ("M1", ("M1",)),
    ("C1", ("C1",)),
    ("dynamic biasing", ("C3", "M22", "M23", "M25")),
    ("pfet mirror", ("MB6", "MB7")),
)

# the same groups with the gate-source capacitance of M1 apart from the rest of M1
CGS_PATH = "Cgs of M1"
FINE_GROUPS = ((CGS_PATH, ("Cgs_M1",)), ("M1 channel", ("M1",))) + GROUPS[1:]

REST = "the rest"
RAIL = "VIN:"
AGREEMENT = 1e-9
FREQUENCIES = (1e4, 1e6)


def device_of(branch):
    """The device a branch of the small-signal circuit belongs to, from its name (gm_M1, Cbody_R1_p, C_C1)."""
    if branch.startswith("Cbody_"):
        return branch.split("_")[1]
    return branch.split("_", 1)[1] if "_" in branch else branch


def _on_supply(element):
    return model.SUPPLY in element.nodes + element.control


def split(branches, groups=GROUPS):
    """The branches with VIN replaced, in each group's branches, by a rail of that group.

    Returns (branches, {group: rail}). Branches on VIN that no group selects go to REST, which is left out when
    there are none. A group that selects no branch on VIN raises ModelError.
    """
    names = [name for name, _ in groups]
    if len(set(names)) != len(names) or REST in names:
        raise ModelError(f"group names must differ and not be {REST!r}: {', '.join(names)}")
    taken = {name: 0 for name in names}
    moved = []
    for element in branches:
        if not _on_supply(element):
            moved.append(element)
            continue
        group = next((name for name, selectors in groups
                      if element.name in selectors or device_of(element.name) in selectors), REST)
        taken[group] = taken.get(group, 0) + 1
        rail = RAIL + group
        swap = lambda node: rail if node == model.SUPPLY else node
        moved.append(replace(element, nodes=tuple(map(swap, element.nodes)), control=tuple(map(swap, element.control))))
    empty = [name for name in names if not taken[name]]
    if empty:
        raise ModelError(f"group {empty[0]!r} has no terminal on VIN")
    return moved, {name: RAIL + name for name in taken if taken[name]}


def _nodes(branches):
    every = {node for element in branches for node in element.nodes + element.control}
    return sorted(node for node in every if node not in (model.GROUND, model.SUPPLY) and not node.startswith(RAIL))


def _solve(branches, rails, frequencies):
    linear = model.Linear(branches, _nodes(branches))
    return linear.response(frequencies, linear.excitation(rails=rails))


def closed_loop(design, bias, rc, cc, cload, kit, scale=None, extra=()):
    """Branches of the closed loop, as the psrr testbench has it, with named branches scaled and `extra` added."""
    branches = model.elements(design, bias, rc, cc, cload, rename={"VSNS": "VOUT"}, kit=kit)
    return model._scaled(branches, scale) + [replace(element) for element in extra]


def whole(branches, frequencies=FREQUENCIES):
    """Node voltages per unit VIN with every terminal on VIN driven, and the Laplace variable as "_s"."""
    run = _solve(branches, {model.SUPPLY: 1.0}, frequencies)
    run["_s"] = 2j * math.pi * np.asarray(frequencies, dtype=float)
    return run


def parts(branches, groups=GROUPS, frequencies=FREQUENCIES):
    """Node voltages per unit VIN of each group's rail alone, {group: {node: complex array}}."""
    moved, rails = split(branches, groups)
    linear = model.Linear(moved, _nodes(moved))
    return {group: linear.response(frequencies, linear.excitation(rails={rail: 1.0})) for group, rail in rails.items()}


def cut(branches, group, groups=GROUPS, frequencies=FREQUENCIES):
    """Node voltages per unit VIN with one group's terminals moved to an AC ground, the others driven."""
    moved, rails = split(branches, groups)
    if group not in rails:
        raise ModelError(f"no group {group!r} to cut (the groups are {', '.join(rails)})")
    grounded = rails[group]
    swap = lambda node: model.GROUND if node == grounded else node
    moved = [replace(element, nodes=tuple(map(swap, element.nodes)), control=tuple(map(swap, element.control)))
             for element in moved]
    return _solve(moved, {rail: 1.0 for name, rail in rails.items() if name != group}, frequencies)


def check_sum(total, shares, node="VOUT", tolerance=AGREEMENT):
    """Largest relative difference of the shares' sum from the whole at `node`. Above `tolerance` it raises
    ModelError."""
    if not shares:
        raise ModelError("no parts to add up")
    reference = np.asarray(total[node])
    added = sum(np.asarray(share[node]) for share in shares.values())
    if not np.all(np.isfinite(added)) or not np.all(np.abs(reference) > 0):
        raise ModelError(f"the parts or the whole at {node} are zero or not finite")
    worst = float(np.max(np.abs(added - reference) / np.abs(reference)))
    if worst > tolerance:
        raise ModelError(f"the parts at {node} add up to {worst:.2g} off the whole, more than {tolerance:g}")
    return worst


def loop(design, bias, rc, cc, cload, kit, scale=None, extra=(), frequencies=model.LOOP_FREQUENCIES):
    """Loop gain at the probe of the loop testbench, with named branches scaled and `extra` added."""
    branches = model._scaled(model.elements(design, bias, rc, cc, cload, kit=kit), scale)
    branches += [replace(element) for element in extra]
    linear = model.Linear(branches, model._unknowns(branches), probe=("VSNS", "VOUT"))
    return model._tian(linear, "VSNS", "VOUT", frequencies, exact=False)


def output_impedance(branches, frequencies=FREQUENCIES):
    """Impedance at VOUT of the closed loop, VIN at AC ground, as a complex array in ohm."""
    linear = model.Linear(branches, _nodes(branches))
    return linear.response(frequencies, linear.excitation(injected={"VOUT": 1.0}))["VOUT"]


def currents_into(branches, run, node, index):
    """Current into `node` through each branch at one point of a run with every terminal on VIN driven, in A per V
    of VIN, {branch: complex}. By Kirchhoff's law they add up to nothing."""
    s = run["_s"][index]
    voltage = lambda net: 1.0 if net == model.SUPPLY else 0.0 if net == model.GROUND else run[net][index]
    found = {}
    for element in branches:
        if node not in element.nodes or element.nodes[0] == element.nodes[1]:
            continue
        if element.kind == "gm":
            control = voltage(element.control[0]) - voltage(element.control[1])
            current = element.value * control * (1 if element.nodes[1] == node else -1)
        else:
            other = element.nodes[1] if element.nodes[0] == node else element.nodes[0]
            admittance = s * element.value if element.kind == "c" else element.value
            current = admittance * (voltage(other) - voltage(node))
        found[element.name] = found.get(element.name, 0.0) + current
    return found


def decibels(value):
    return 20 * math.log10(abs(value))


def degrees(value):
    return math.degrees(np.angle(value))


def inner_loop(design, bias, rc, cc, cload, kit, scale=None, extra=(), frequencies=model.LOOP_FREQUENCIES):
    """Gain of the Miller loop through Rc, probed between VOUT and Rc with VSNS at AC ground, with named branches
    scaled and `extra` added."""
    branches = model.elements(design, bias, rc, cc, cload, rename={"VSNS": model.GROUND}, rc_end="vrc", kit=kit)
    branches = model._scaled(branches, scale) + [replace(element) for element in extra]
    linear = model.Linear(branches, model._unknowns(branches), probe=("vrc", "VOUT"))
    return model._tian(linear, "vrc", "VOUT", frequencies, exact=False)
