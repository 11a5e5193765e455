#!/usr/bin/env python3
"""Supply rejection at 1 MHz, path by path"""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from icecap import design as record
from icecap import measure, model, spice
from icecap import psrr_paths as paths
from icecap.design import write_atomic

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ldo_analog_rail.toml"
FOLDER = Path("build/ldo_analog_rail")
RUNS = Path("build/psrr-paths")
DECK = Path("doc/psrr_paths.sp")
CORNERS = ("ss_hot", "ss_cold", "tt", "ff_hot", "ff_cold")
SPLIT_CORNERS = ("tt", "ss_hot")
LOADS = (1e-4, 1e-2)
LOAD_TEXT = {1e-4: "0.1m", 1e-2: "10m"}
CLOAD = 100e-12
AGREEMENT_DB = 3.0
LEDGER = ("Cc", "Cgd of M1", "Cgs and Cgb of M1", "MB7", "M3", "MB3")

# candidate changes: (name, branch scales, extra capacitance from VIN to vg in F at tt)
CANDIDATES = (
    ("as built", {}, 0.0),
    ("Cc at 2/3 (4 of 6 units)", {"C_Cc": 2 / 3}, 0.0),
    ("Cc at 1/2 (3 of 6 units)", {"C_Cc": 1 / 2}, 0.0),
    ("MIM of 1 pF from VIN to vg", {}, 1e-12),
    ("MIM of 2 pF from VIN to vg", {}, 2e-12),
    ("MIM of 4 pF from VIN to vg", {}, 4e-12),
    ("C1 twice", {"C_C1": 2.0}, 0.0),
    ("C3 twice", {"C_C3": 2.0}, 0.0),
    ("C1 to C4 twice", {"C_C1": 2.0, "C_C2": 2.0, "C_C3": 2.0, "C_C4": 2.0}, 0.0),
    ("C2 and C4 twice", {"C_C2": 2.0, "C_C4": 2.0}, 0.0),
    ("Cc at 2/3, C2 and C4 twice", {"C_Cc": 2 / 3, "C_C2": 2.0, "C_C4": 2.0}, 0.0),
    ("Cc at 2/3, Rc three times", {"C_Cc": 2 / 3, "G_Rc": 1 / 3}, 0.0),
)


def log(text):
    print(f"paths: {text}", file=sys.stderr, flush=True)


def run_text(command):
    return " ".join(str(part) for part in command)


# Model

def model_case(built, design, corner, iload):
    """Whole, parts, cuts, loop gain and output impedance of the model at one corner and load, CLOAD 100 pF."""
    bias = built.bias(corner, iload)
    rc, cc = built.passives(corner)
    kit = built.kit(corner)
    branches = paths.closed_loop(design, bias, rc, cc, CLOAD, kit)

    # whole and parts, checked to add up
    whole = paths.whole(branches)
    parts = paths.parts(branches, paths.GROUPS)
    fine = paths.parts(branches, paths.FINE_GROUPS)
    worst = max(paths.check_sum(whole, shares, node) for shares in (parts, fine) for node in ("VOUT", "vg"))

    # cuts of each group and of Cgs of M1
    cuts = {group: paths.cut(branches, group, paths.GROUPS) for group in parts}
    cuts[paths.CGS_PATH] = paths.cut(branches, paths.CGS_PATH, paths.FINE_GROUPS)

    # loop gain and output impedance at 1 MHz
    loop = paths.loop(design, bias, rc, cc, CLOAD, kit)
    ugf, pm = model.margins(loop.frequencies, loop.values)
    at_1meg = paths.loop(design, bias, rc, cc, CLOAD, kit, frequencies=[1e6]).values[0]
    cell = paths.closed_loop(design, bias, rc, cc, 0.0, kit)
    impedance = paths.output_impedance(cell)[1]
    ledger = paths.currents_into(branches, whole, "vg", 1)
    return {"whole": whole, "parts": parts, "fine": fine, "cuts": cuts, "worst": worst, "ugf": ugf, "pm": pm,
            "loop": at_1meg, "impedance": impedance, "ledger": ledger}


def ledger_rows(ledger):
    """Currents into vg by the branches of LEDGER and the rest, in A per V of VIN."""
    owners = {"Cc": ("C_Cc",), "Cgd of M1": ("Cgd_M1",), "Cgs and Cgb of M1": ("Cgs_M1", "Cgb_M1")}
    rows = {}
    for name in LEDGER:
        names = owners.get(name) or [branch for branch in ledger if paths.device_of(branch) == name]
        rows[name] = sum(ledger.get(branch, 0.0) for branch in names)
    rows["the rest"] = sum(ledger.values()) - sum(rows.values())
    return rows


def candidate_figures(built, design, corner, scale, extra_tt, reference):
    """PSRR at 10 kHz and 1 MHz at 0.1 and 10 mA with 100 pF, and the phase margin at 0.1 mA with 100 pF and none."""
    rc, cc = built.passives(corner)
    kit = built.kit(corner)

    # the added MIM follows the capacitor corner as Cc does
    extra = ()
    if extra_tt:
        value = extra_tt * kit[model.CC_NAME].value / reference
        extra = (model.Element("c", "C_MIM", ("vg", model.SUPPLY), value),)
    scale = dict(scale)
    rc = rc / scale.pop("G_Rc", 1.0)
    found = {}
    for iload in LOADS:
        bias = built.bias(corner, iload)
        run = paths.whole(paths.closed_loop(design, bias, rc, cc, CLOAD, kit, scale=scale, extra=extra))["VOUT"]
        found[f"psrr_10k_{iload}"] = -paths.decibels(run[0])
        found[f"psrr_1meg_{iload}"] = -paths.decibels(run[1])
    bias = built.bias(corner, 1e-4)
    for cload in (CLOAD, 0.0):
        loop = paths.loop(design, bias, rc, cc, cload, kit, scale=scale, extra=extra)
        found[f"pm_{cload}"] = model.margins(loop.frequencies, loop.values)[1]
    return found


def candidates(built, design, corners):
    reference = built.kit(corners["tt"])[model.CC_NAME].value
    found = {}
    for name, scale, extra in CANDIDATES:
        log(f"candidate: {name}")
        found[name] = {corner: candidate_figures(built, design, corners[corner], scale, extra, reference)
                       for corner in CORNERS}
    return found


# Simulation

def instance_device(instance, devices):
    """The design's device of a netlist instance: XM1 is M1, XCc_3 a unit of Cc, XR1_s2 a segment of R1."""
    name = instance[1:]
    while name not in devices and "_" in name:
        name = name.rsplit("_", 1)[0]
    return name if name in devices else None


def split_netlist(text, design, groups):
    """The schematic netlist with each group's VIN pins on a port of its own, VIN_1 and on in the order of
    `groups`, VIN_QUIET for the AC ground of the cut of Cgs, and the two capacitors of that cut.

    Returns (text, {group: port}). A group that no instance on VIN falls in, or an instance on VIN that no group
    takes, stops the run.
    """
    devices = {device.name for device in design.devices}
    ports = {name: f"VIN_{index + 1}" for index, (name, _) in enumerate(groups)}
    used, lines, gate_port = set(), [], None
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", design.name]:
            words[1] = f"{design.name}_paths"
            words += [*ports.values(), "VIN_QUIET"]
            lines.append(" ".join(words))
            continue
        if words and words[0].upper().startswith("X") and model.SUPPLY in words[1:]:
            device = instance_device(words[0], devices)
            group = next((name for name, selectors in groups if device in selectors), None)
            if group is None:
                raise SystemExit(f"paths: {words[0]} is on VIN and in no group")
            used.add(group)
            if device == "M1":
                gate_port = ports[group]
            words = [ports[group] if word == model.SUPPLY else word for word in words]
            line = " ".join(words)
        if words[:1] == [".ends"]:
            if gate_port is None:
                raise SystemExit("paths: the netlist has no XM1 on VIN")
            lines += [f"ccutvin vg {gate_port} 1e-21", "ccutquiet vg VIN_QUIET 1e-21"]
        lines.append(line)
    empty = [name for name, _ in groups if name not in used]
    if empty:
        raise SystemExit(f"paths: group {empty[0]!r} has no instance on VIN in the netlist")
    return "\n".join(lines) + "\n", ports


NODESET = """.nodeset v(VOUT)=1.2 v(xdut.vg)=0.97 v(xdut.va)=0.28 v(xdut.vset)=0.34 v(xdut.vcn)=0.93 v(xdut.vbp)=0.75
+ v(xdut.vbn)=0.28 v(IBIAS)=0.6"""
SAVED = "v(VOUT) v(xdut.vg) v(xdut.vc)"
INNER = "@m.xdut.xm1.msky130_fd_pr__pfet_01v8"


def deck(design, ports):
    """The testbench of the paths: every run is a set of AC magnitudes of the group sources, written to a file."""
    sources = list(ports.values())
    lines = [
        f"supply paths testbench of {design.name}",
        "* Written by doc/psrr_paths.py for the groups of VIN terminals that it names.",
        "* supplies, load and output capacitor; each group of VIN terminals has a source of its own",
        "vin VIN 0 dc {vdd} ac 0",
        *(f"v{port.lower()} {port} 0 dc {{vdd}} ac 0" for port in sources),
        "vquiet VIN_QUIET 0 dc {vdd} ac 0",
        "vref VREF 0 1.2",
        "ibias VIN IBIAS 2u",
        "iload VOUT 0 {iload}",
        "cload VOUT 0 {cload}",
        "iout 0 VOUT dc 0 ac 0",
        "",
        f"xdut VIN VOUT VOUT VREF IBIAS 0 {' '.join(sources)} VIN_QUIET {design.name}_paths",
        "",
        "* start near the solution, as the psrr testbench does",
        NODESET,
        ".options reltol=1e-4",
        ".options klu",
        "",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
    ]

    def ac(name, driven, impedance=False):
        steps = [f"alter @v{port.lower()}[acmag] = {1 if port in driven else 0}" for port in sources]
        steps.append(f"alter @iout[acmag] = {1 if impedance else 0}")
        return steps + ["ac dec 2 10k 1meg", f"wrdata {name}.txt {SAVED}"]

    # every group, each alone, each cut
    lines += ["* every group driven", *ac("whole", sources)]
    lines += [f"let cgs_m1 = -{INNER}[cgs] + {INNER}[cgso]", f"let cgb_m1 = -{INNER}[cgb] + {INNER}[cgbo]",
              "print cgs_m1", "print cgb_m1", "set gate = $&cgs_m1"]
    for index, port in enumerate(sources):
        lines += [f"* group {index + 1} alone", *ac(f"alone_{index + 1}", [port])]
        lines += [f"* group {index + 1} cut", *ac(f"cut_{index + 1}", [other for other in sources if other != port])]

    # Cgs of M1 cut by -Cgs to its group's source and +Cgs to a quiet source at the same DC level
    lines += ["* Cgs of M1 cut", "alter @c.xdut.ccutvin[capacitance] = -$gate",
              "alter @c.xdut.ccutquiet[capacitance] = $gate",
              *ac("cut_cgs", sources)]
    lines += ["alter @c.xdut.ccutvin[capacitance] = 1e-21", "alter @c.xdut.ccutquiet[capacitance] = 1e-21"]
    lines += ["* output impedance, VIN quiet", *ac("impedance", [], impedance=True)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate_case(design, corner, iload, netlist):
    folder = ROOT / RUNS / "split" / f"{corner.name}_iload_{LOAD_TEXT[iload]}"
    log(f"simulation of the paths at {corner.name}, {LOAD_TEXT[iload]}A")
    figures = spice.run(ROOT / DECK, netlist, corner, folder, {"iload": LOAD_TEXT[iload], "cload": "100p"})
    names = ["v(vout)", "v(xdut.vg)", "v(xdut.vc)"]
    runs = {}
    for path in sorted(folder.glob("*.txt")):
        table = measure.read_table(path, names)
        frequency = table["_scale"].real
        points = [int(np.argmin(np.abs(frequency - target))) for target in paths.FREQUENCIES]
        runs[path.stem] = {"VOUT": table["v(vout)"][points], "vg": table["v(xdut.vg)"][points],
                           "vc": table["v(xdut.vc)"][points]}
    return {"runs": runs, "cgs_m1": figures.get("cgs_m1"), "cgb_m1": figures.get("cgb_m1"), "folder": folder}
