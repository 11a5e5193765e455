#!/usr/bin/env python3
"""Supply rejection at 1 MHz, path by path"""

import argparse
import math
import subprocess
import sys
from collections import namedtuple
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
LOAD_TEXT = {1e-4: "0.1m", 1e-3: "1m", 1e-2: "10m"}
CLOAD = 100e-12
AGREEMENT_DB = 3.0
LEDGER = ("Cc", "Cgd of M1", "Cgs and Cgb of M1", "MB7", "M3", "MB3")

# Candidate changes: scales of C1 to C4, the units of Cc kept and how many of them go from vg to va (the source of
# the cascode M3), a MIM capacitor from VIN to vg (F at tt), and whether the schematic is simulated with the change.
Candidate = namedtuple("Candidate", "name scale units at_va mim schematic", defaults=({}, 6, 0, 0.0, False))
CANDIDATES = (
    Candidate("as built", schematic=True),
    Candidate("Cc at 2/3 (4 of 6 units)", units=4, schematic=True),
    Candidate("Cc at 1/2 (3 of 6 units)", units=3),
    Candidate("MIM of 1 pF from VIN to vg", mim=1e-12),
    Candidate("MIM of 2 pF from VIN to vg", mim=2e-12),
    Candidate("MIM of 4 pF from VIN to vg", mim=4e-12),
    Candidate("C1 twice", {"C1": 2.0}),
    Candidate("C3 twice", {"C3": 2.0}),
    Candidate("C1 to C4 twice", {"C1": 2.0, "C2": 2.0, "C3": 2.0, "C4": 2.0}),
    Candidate("C2 and C4 twice", {"C2": 2.0, "C4": 2.0}, schematic=True),
    Candidate("Cc to va", at_va=6, schematic=True),
    Candidate("Cc to va, C1 and C3 at 1/2", {"C1": 0.5, "C3": 0.5}, at_va=6, schematic=True),
    Candidate("Cc to va, without C1 and C3", {"C1": 0.0, "C3": 0.0}, at_va=6, schematic=True),
    Candidate("2 of 6 units of Cc to va", at_va=2, schematic=True),
    Candidate("3 of 6 units of Cc to va, C2 and C4 at 1/2", {"C2": 0.5, "C4": 0.5}, at_va=3, schematic=True),
    Candidate("3 of 6 units of Cc to va, C1 to C4 at 1/2", {"C1": 0.5, "C2": 0.5, "C3": 0.5, "C4": 0.5}, at_va=3,
              schematic=True),
    Candidate("3 of 6 units of Cc to va, C1 and C3 at 1/4, C2 and C4 at 1/2",
              {"C1": 0.25, "C2": 0.5, "C3": 0.25, "C4": 0.5}, at_va=3, schematic=True),
    Candidate("4 of 6 units of Cc to va, C1 and C3 at 1/2, C2 and C4 at 1/4",
              {"C1": 0.5, "C2": 0.25, "C3": 0.5, "C4": 0.25}, at_va=4, schematic=True),
)
CC_UNITS = 6

# limits of the binding rows that the candidates are held to
PM_LIMIT_DEG = 45.0
RING_LIMIT_PCT = 59.7
STEP_LIMIT_MV = 150.0
PSRR_10K_LIMIT_DB = 40.0
PSRR_CASES = ((1e-4, CLOAD), (1e-2, CLOAD), (1e-2, 0.0))
PM_CASES = (CLOAD, 0.0)
CLOAD_TEXT = {CLOAD: "100p", 0.0: "0"}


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

    # split the whole and check that the parts add up
    whole = paths.whole(branches)
    parts = paths.parts(branches, paths.GROUPS)
    fine = paths.parts(branches, paths.FINE_GROUPS)
    worst = max(paths.check_sum(whole, shares, node) for shares in (parts, fine) for node in ("VOUT", "vg"))

    # cut each group, and Cgs of M1
    cuts = {group: paths.cut(branches, group, paths.GROUPS) for group in parts}
    cuts[paths.CGS_PATH] = paths.cut(branches, paths.CGS_PATH, paths.FINE_GROUPS)

    # find the loop gain and the output impedance at 1 MHz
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


def candidate_branches(candidate, kit, cc, reference):
    """Scales and extra branches of a candidate at a corner. The added MIM follows the capacitor corner as Cc does."""
    scale = {f"C_{name}": share for name, share in candidate.scale.items()}
    scale["C_Cc"] = (candidate.units - candidate.at_va) / CC_UNITS
    extra = []
    if candidate.mim:
        value = candidate.mim * kit[model.CC_NAME].value / reference
        extra.append(model.Element("c", "C_MIM", ("vg", model.SUPPLY), value))
    if candidate.at_va:
        extra.append(model.Element("c", "C_Cc_va", ("va", "vc"), cc * candidate.at_va / CC_UNITS))
    return scale, extra


def candidate_figures(built, design, corner, candidate, reference):
    """PSRR at 10 kHz and 1 MHz at each of PSRR_CASES, and the phase margins of the loop and of the Miller loop at
    0.1 mA at each CLOAD of PM_CASES."""
    rc, cc = built.passives(corner)
    kit = built.kit(corner)
    scale, extra = candidate_branches(candidate, kit, cc, reference)
    found = {}
    for iload, cload in PSRR_CASES:
        bias = built.bias(corner, iload)
        run = paths.whole(paths.closed_loop(design, bias, rc, cc, cload, kit, scale=scale, extra=extra))["VOUT"]
        found[("psrr_10k_db", iload, cload)] = -paths.decibels(run[0])
        found[("psrr_1meg_db", iload, cload)] = -paths.decibels(run[1])
    bias = built.bias(corner, 1e-4)
    for cload in PM_CASES:
        loop = paths.loop(design, bias, rc, cc, cload, kit, scale=scale, extra=extra)
        found[("pm_deg", 1e-4, cload)] = model.margins(loop.frequencies, loop.values)[1]
        inner = paths.inner_loop(design, bias, rc, cc, cload, kit, scale=scale, extra=extra)
        found[("inner_pm_deg", 1e-4, cload)] = model.margins(inner.frequencies, inner.values)[1]
    return found


def candidates(built, design, corners):
    reference = built.kit(corners["tt"])[model.CC_NAME].value
    found = {}
    for candidate in CANDIDATES:
        log(f"candidate in the model: {candidate.name}")
        found[candidate.name] = {corner: candidate_figures(built, design, corners[corner], candidate, reference)
                                 for corner in CORNERS}
    return found


def candidate_netlist(text, candidate):
    """The schematic netlist with a candidate's change: Cc by whole units, the first of them moved to va, and C1 to
    C4 at a share of their width, because the kit's MIM capacitance is its area."""
    if candidate.mim:
        raise SystemExit(f"paths: no schematic form of {candidate.name}")
    units = [line.split()[0] for line in text.splitlines() if line.startswith("XCc_")]
    if len(units) != CC_UNITS:
        raise SystemExit(f"paths: the netlist holds {len(units)} units of Cc, not {CC_UNITS}")
    lines = []
    for line in text.splitlines():
        words = line.split()
        name = words[0] if words else ""
        if name in units:
            index = units.index(name)
            if index >= candidate.units:
                continue
            if index < candidate.at_va:
                words[1] = "va"
        share = candidate.scale.get(name[1:])
        if share == 0:
            continue
        if share is not None:
            words = [f"W={float(word[2:]) * share:.4g}" if word.startswith("W=") else word for word in words]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def simulate_candidate(design, candidate, corners, jobs):
    """psrr, loop, ring and load_step testbenches on the schematic netlist with a candidate's change, at every
    corner. A run whose measurement fails gives its reason in place of the figure."""
    from concurrent.futures import ThreadPoolExecutor

    slug = "".join(character if character.isalnum() else "_" for character in candidate.name.lower()).strip("_")
    folder = ROOT / RUNS / "candidates" / slug
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "ldo_analog_rail.spice"
    netlist.write_text(candidate_netlist((ROOT / FOLDER / "ldo_analog_rail.spice").read_text(), candidate))
    runs = [("psrr", corner, iload, cload) for corner in CORNERS for iload, cload in PSRR_CASES]
    runs += [(bench, corner, 1e-4, cload) for bench in ("loop", "ring") for corner in CORNERS for cload in PM_CASES]
    runs += [("ring", corner, iload, CLOAD) for corner in CORNERS for iload in (1e-3, 1e-2)]
    runs += [("load_step", corner, None, cload) for corner in CORNERS for cload in PM_CASES]
    runs += [("line_step", corner, iload, CLOAD) for corner in CORNERS for iload in LOADS]

    def run(job):
        bench, corner, iload, cload = job
        params = {"cload": CLOAD_TEXT[cload]}
        if iload is not None:
            params["iload"] = LOAD_TEXT[iload]
        where = folder / f"{bench}_{corner}_cload_{CLOAD_TEXT[cload]}"
        if iload:
            where = where.with_name(f"{where.name}_iload_{LOAD_TEXT[iload]}")
        try:
            return job, spice.run(ROOT / "benches" / f"{bench}.sp", netlist, corners[corner], where, params,
                                  post=["python3", "-m", "icecap.measure", bench])
        except spice.SpiceError as error:
            return job, str(error)

    log(f"candidate on the schematic: {candidate.name}, {len(runs)} runs in {folder.relative_to(ROOT)}")
    names = {"psrr": ("psrr_10k_db", "psrr_1meg_db"), "loop": ("pm_deg",), "ring": ("ring_excess_pct",),
             "load_step": ("undershoot_mv", "overshoot_mv"), "line_step": ("line_overshoot_mv", "line_undershoot_mv")}
    found = {corner: {} for corner in CORNERS}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for (bench, corner, iload, cload), figures in pool.map(run, runs):
            for figure in names[bench]:
                measured = figure.replace("line_", "") if bench == "line_step" else figure
                found[corner][(figure, iload, cload)] = figures.get(measured) if isinstance(figures, dict) else figures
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
        "* supplies, load and output capacitor, with a source for each group of VIN terminals",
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

    # drive every group, then each alone, then all but one
    lines += ["* every group driven", *ac("whole", sources)]
    lines += [f"let cgs_m1 = -{INNER}[cgs] + {INNER}[cgso]", f"let cgb_m1 = -{INNER}[cgb] + {INNER}[cgbo]",
              "print cgs_m1", "print cgb_m1", "set gate = $&cgs_m1"]
    for index, port in enumerate(sources):
        lines += [f"* group {index + 1} alone", *ac(f"alone_{index + 1}", [port])]
        lines += [f"* group {index + 1} cut", *ac(f"cut_{index + 1}", [other for other in sources if other != port])]

    # cut Cgs of M1 by -Cgs to its group's source and +Cgs to a quiet source at the same DC level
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


def simulated_loop(corner, iload):
    """Loop gain at 1 MHz from the run of signoff sim of the loop testbench."""
    folder = ROOT / RUNS / "loop" / "spec" / "loop" / f"{corner}_cload_100p_iload_{LOAD_TEXT[iload]}"
    names = ["v(vout)", "v(vsns)", "i(vprobe)"]
    try:
        voltage_run = measure.read_table(folder / "loop_voltage.txt", names)
        current_run = measure.read_table(folder / "loop_current.txt", names)
    except measure.MeasureError as error:
        raise SystemExit(f"paths: {error}") from None
    gain = measure.tian_gain(voltage_run, current_run)
    frequency = voltage_run["_scale"].real
    return gain[int(np.argmin(np.abs(frequency - 1e6)))]


# Report

def polar(value):
    return f"{paths.decibels(value):.1f} dB, {paths.degrees(value):+.0f} deg"


def ohms(value):
    return f"{abs(value):.0f} ohm, {paths.degrees(value):+.0f} deg"


def microamps(value):
    return f"{abs(value) * 1e6:.0f} uA/V, {paths.degrees(value):+.0f} deg"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def case_name(corner, iload):
    return f"{corner}, {iload * 1e3:g} mA"


def simulated_parts(runs, ports, groups):
    """Parts of the simulation by group, and the Cgs of M1 from its cut, {name: {node: array}}."""
    order = list(ports)
    found = {name: runs[f"alone_{order.index(name) + 1}"] for name in order}
    found[paths.CGS_PATH] = {node: runs["whole"][node] - runs["cut_cgs"][node] for node in ("VOUT", "vg")}
    cuts = {name: runs[f"cut_{order.index(name) + 1}"] for name in order}
    cuts[paths.CGS_PATH] = runs["cut_cgs"]
    return found, cuts


def split_section(cases, simulated, ports):
    text = []
    for (corner, iload), case in cases.items():
        sim = simulated[(corner, iload)]
        parts_sim, cuts_sim = simulated_parts(sim["runs"], ports, paths.GROUPS)
        whole, whole_sim = case["whole"], sim["runs"]["whole"]
        rows = [["every terminal on VIN (whole)", polar(whole["VOUT"][1]), polar(whole_sim["VOUT"][1]),
                 f"{paths.decibels(whole_sim['VOUT'][1]) - paths.decibels(whole['VOUT'][1]):+.1f}",
                 polar(whole["vg"][1]), polar(whole_sim["vg"][1]), "", ""]]
        names = [name for name, _ in paths.GROUPS]
        model_parts = dict(case["parts"])
        model_parts[paths.CGS_PATH] = case["fine"][paths.CGS_PATH]
        for name in names[:1] + [paths.CGS_PATH] + names[1:]:
            label = f"of which {name}" if name == paths.CGS_PATH else name
            part, part_sim = model_parts[name], parts_sim[name]
            rows.append([label, polar(part["VOUT"][1]), polar(part_sim["VOUT"][1]),
                         f"{paths.decibels(part_sim['VOUT'][1]) - paths.decibels(part['VOUT'][1]):+.1f}",
                         polar(part["vg"][1]), polar(part_sim["vg"][1]),
                         polar(case["cuts"][name]["VOUT"][1]), polar(cuts_sim[name]["VOUT"][1])])
        total = sum(case["parts"][name]["VOUT"] for name in names)
        total_sim = sum(parts_sim[name]["VOUT"] for name in names)
        rows.append(["sum of the groups", polar(total[1]), polar(total_sim[1]), "", "", "", "", ""])
        text += [f"At {case_name(corner, iload)} with 100 pF, where the parts of the model add up to the whole within "
                 f"{case['worst']:.1g} of it:", "",
                 table(["path", "VOUT/VIN, model", "simulated", "difference (dB)", "vg/VIN, model", "simulated",
                        "cut, model", "cut, simulated"], rows), ""]
    return "\n".join(text)


def groups_table(design, ports):
    rows = []
    for name, selectors in paths.GROUPS:
        members = "M1 (source and bulk)" if selectors == ("M1",) else ", ".join(selectors)
        rows.append([name, members, ports[name]])
        if name == "M1":
            rows.append([f"of which {paths.CGS_PATH}", "the gate-source capacitance of M1", "cut as described below"])
    return table(["group", "devices with a pin on VIN", "source in the simulation"], rows)


def loop_section(cases, simulated):
    rows = []
    for (corner, iload), case in cases.items():
        sim = simulated[(corner, iload)]
        total_sim = sim["runs"]["impedance"]["VOUT"][1]
        cell_sim = 1 / (1 / total_sim - 2j * math.pi * 1e6 * CLOAD)
        rows.append([case_name(corner, iload), polar(case["loop"]), polar(sim["loop"]),
                     f"{case['ugf'] / 1e6:.2f} MHz, {case['pm']:.1f} deg", ohms(case["impedance"]), ohms(cell_sim),
                     polar(case["whole"]["VOUT"][1])])
    return table(["case", "loop gain at 1 MHz, model", "simulated", "UGF and PM, model",
                  "output impedance of the cell, model", "simulated", "VOUT/VIN, model"], rows)


def ledger_section(cases):
    header = ["current into vg"] + [case_name(*key) for key in cases]
    rows = {name: [] for name in LEDGER + ("the rest",)}
    for case in cases.values():
        for name, value in ledger_rows(case["ledger"]).items():
            rows[name].append(microamps(value))
    return table(header, [[name] + cells for name, cells in rows.items()])


PSRR_TEXT = "at 0.1 mA with 100 pF / 10 mA with 100 pF / 10 mA with none"
RING_CASES = ((1e-4, CLOAD), (1e-4, 0.0), (1e-3, CLOAD), (1e-2, CLOAD))
MODEL_FIGURES = (
    ("psrr_1meg_db", PSRR_CASES, f"PSRR at 1 MHz (dB), {PSRR_TEXT}", max),
    ("psrr_10k_db", PSRR_CASES, f"PSRR at 10 kHz (dB), {PSRR_TEXT}", max),
    ("pm_deg", [(1e-4, cload) for cload in PM_CASES], "phase margin at 0.1 mA (deg), with 100 pF / with none", max),
    ("inner_pm_deg", [(1e-4, cload) for cload in PM_CASES],
     "phase margin of the Miller loop through Rc at 0.1 mA (deg), with 100 pF / with none", max),
)
SIMULATED_FIGURES = MODEL_FIGURES[:3] + (
    ("ring_excess_pct", RING_CASES,
     "ring_excess after a load step of a tenth of ILOAD (%), at 0.1 mA with 100 pF / 0.1 mA with none / 1 mA "
     "with 100 pF / 10 mA with 100 pF", min),
    ("undershoot_mv", [(None, cload) for cload in PM_CASES],
     "undershoot of the load step from 0.1 to 10 mA (mV), with 100 pF / with none", min),
    ("overshoot_mv", [(None, cload) for cload in PM_CASES],
     "overshoot of the load step back to 0.1 mA (mV), with 100 pF / with none", min),
    ("line_undershoot_mv", [(iload, CLOAD) for iload in LOADS],
     "undershoot of the line step from 1.62 to 1.98 V and back with 100 pF (mV), at 0.1 mA / at 10 mA", min),
    ("line_overshoot_mv", [(iload, CLOAD) for iload in LOADS],
     "overshoot of the line step with 100 pF (mV), at 0.1 mA / at 10 mA", min),
)


def cell(value):
    return f"{value:.1f}" if isinstance(value, float) else "fails"


def candidate_tables(found, figures, suffix):
    """One table a figure, a row a candidate, with the worst value over the corners."""
    text = []
    for figure, conditions, title, better in figures:
        rows = []
        for name, corners in found.items():
            values = {corner: [corners[corner][(figure, iload, cload)] for iload, cload in conditions]
                      for corner in CORNERS}
            cells = [" / ".join(cell(value) for value in values[corner]) for corner in CORNERS]
            every = [value for row in values.values() for value in row]
            numbers = [value for value in every if isinstance(value, float)]
            if len(numbers) < len(every):
                worst = "fails"
            else:
                worst = cell(min(numbers) if better is max else max(numbers))
            rows.append([name] + cells + [worst])
        text += [f"{title}, {suffix}:", "", table(["change"] + list(CORNERS) + ["worst"], rows), ""]
    return "\n".join(text)


def failures(found):
    """Reasons of the simulated runs whose measurement failed, one a candidate and figure."""
    seen = []
    for name, corners in found.items():
        for corner, figures in corners.items():
            for (figure, _, cload), value in figures.items():
                if isinstance(value, str):
                    seen.append(f"- {name}, {figure} at {corner} with {cload * 1e12:g} pF of CLOAD: "
                                f"{value.split(': ', 1)[-1]}")
    return "\n".join(dict.fromkeys(seen))


def worst(found, name, figure, conditions, better=max):
    """The worst value of a figure of one change over the corners and conditions, or None where a run failed."""
    values = [found[name][corner][(figure, *condition)] for corner in CORNERS for condition in conditions]
    if not all(isinstance(value, float) for value in values):
        return None
    return min(values) if better is max else max(values)


def largest(*values):
    return None if any(value is None for value in values) else max(values)


def candidate_text(found, simulated):
    psrr = lambda source, name: worst(source, name, "psrr_1meg_db", PSRR_CASES)
    low = lambda source, name: worst(source, name, "psrr_10k_db", PSRR_CASES)
    margin = lambda source, name: worst(source, name, "pm_deg", [(1e-4, cload) for cload in PM_CASES])
    inner = lambda name: worst(found, name, "inner_pm_deg", [(1e-4, cload) for cload in PM_CASES])
    ring = lambda name: worst(simulated, name, "ring_excess_pct", RING_CASES, min)
    load = lambda name: largest(*(worst(simulated, name, figure, [(None, cload) for cload in PM_CASES], min)
                                  for figure in ("undershoot_mv", "overshoot_mv")))
    line = lambda name: largest(*(worst(simulated, name, figure, [(iload, CLOAD) for iload in LOADS], min)
                                  for figure in ("line_undershoot_mv", "line_overshoot_mv")))
    misses = lambda name: [row for row, missed in (
        ("pm_0p1ma", margin(simulated, name) < PM_LIMIT_DEG),
        ("ring_excess", ring(name) > RING_LIMIT_PCT),
        ("the load step", load(name) is None or load(name) > STEP_LIMIT_MV),
        ("the line step", line(name) is None or line(name) > STEP_LIMIT_MV),
        ("psrr_10k", low(simulated, name) < PSRR_10K_LIMIT_DB)) if missed]
    missed = lambda name: " and ".join(misses(name)) or "no row"
    step = lambda name: ("a load step that does not settle in its hold" if load(name) is None
                         else f"load steps of at most {load(name):.0f} mV")
    built = "as built"
    base = psrr(simulated, built)
    gain = lambda name: f"{psrr(simulated, name) - base:+.1f} dB"
    two_thirds, half = "Cc at 2/3 (4 of 6 units)", "Cc at 1/2 (3 of 6 units)"
    mim, c24 = "MIM of 4 pF from VIN to vg", "C2 and C4 twice"
    lines = [
        f"As built, the worst PSRR at 1 MHz is {psrr(found, built):.1f} dB in the model and {base:.1f} dB on the "
        "schematic, both at ss_hot with 0.1 mA. The figures below are the worst over the five corners, on the "
        "schematic where it was simulated.",
        "",
        f"- A smaller Cc raises the loop gain at 1 MHz, but Cc at 2/3 gains only {gain(two_thirds)} and leaves "
        f"{margin(simulated, two_thirds):.1f} deg of phase margin and a ring_excess of {ring(two_thirds):.0f} %, so "
        f"it misses {missed(two_thirds)}. Cc at 1/2 leaves {margin(found, half):.1f} deg in the model.",
        f"- A MIM capacitor from VIN to vg lowers the rejection (by {psrr(found, built) - psrr(found, mim):.1f} dB "
        f"with 4 pF) and the phase margin (to {margin(found, mim):.1f} deg), because vg already moves with VIN and "
        "the capacitor only loads it.",
        f"- C1 twice costs {psrr(found, built) - psrr(found, 'C1 twice'):.1f} dB at 1 MHz and brings PSRR at 10 kHz "
        f"down to {low(found, 'C1 twice'):.1f} dB, because the C1 path is what cancels most of the M1 path at "
        f"10 kHz. C3 twice and C1 to C4 twice change 1 MHz by {psrr(found, 'C3 twice') - psrr(found, built):+.1f} and "
        f"{psrr(found, 'C1 to C4 twice') - psrr(found, built):+.1f} dB.",
        f"- C2 and C4 twice gain {gain(c24)}, with a ring_excess of {ring(c24):.0f} % and {step(c24)}, so they miss "
        f"{missed(c24)}.",
        f"- With every unit of Cc on va, the current of Cc no longer loads vg, and the rejection rises by "
        f"{gain('Cc to va')}, with {step('Cc to va')}. Without C1 and C3 as well it reaches "
        f"{psrr(simulated, 'Cc to va, without C1 and C3'):.1f} dB, so once Cc has left vg the C1 and C3 paths set "
        "the rejection at 1 MHz. The Miller loop through Rc is then nearly unstable, with "
        f"{inner('Cc to va'):.1f} deg in the model, and ring_excess reaches {ring('Cc to va'):.0f} %, which the "
        "phase margin at the probe does not show.",
        "- Moving part of Cc leaves the Miller loop most of its phase margin. Halving C2 and C4 with it keeps "
        "ring_excess below its limit, and a smaller C1 and C3 take down the path that is left.",
        "",
        "### Three attempts",
        "",
        "These are the changes to try on extracted layouts, in this order. None of them reaches 20 dB at ss_hot on "
        "the schematic, and the sign-off of the extracted cell as built measured less than the schematic (6.3 "
        f"against {base:.1f} dB).",
        "",
    ]
    attempts = (
        "3 of 6 units of Cc to va, C1 to C4 at 1/2",
        "4 of 6 units of Cc to va, C1 and C3 at 1/2, C2 and C4 at 1/4",
        "3 of 6 units of Cc to va, C1 and C3 at 1/4, C2 and C4 at 1/2",
    )
    rows = [[name, f"{psrr(simulated, name):.1f}", f"{low(simulated, name):.1f}", f"{margin(simulated, name):.1f}",
             f"{inner(name):.1f}", f"{ring(name):.1f}", cell(load(name)), cell(line(name)), missed(name)]
            for name in (built,) + attempts]
    lines += [table(["change", "PSRR at 1 MHz (dB)", "at 10 kHz (dB)", "PM (deg)", "PM of the Miller loop, model (deg)",
                     "ring_excess (%)", "load step (mV)", "line step (mV)", "rows missed"], rows), "",
              "The load and line steps give the larger of the undershoot and the overshoot, and the last column "
              "names the binding rows listed above that the change misses on the schematic. The other rows, such "
              "as start-up and the other ring figures, were not run for the candidates.", ""]
    lines += [
        "The first keeps coupling_ratio and has the most margin on ring_excess. The second moves one more unit and "
        "gains more, with the least margin on ring_excess, which extraction can use up. The third keeps the "
        "coupling from VOUT of the first and cuts the coupling from VIN further. A smaller C1 or C3 also lowers "
        "the swing that the dynamic biasing gives M13 and M27 in a line step, which the sizer sets for the VIN "
        "range, and the line-step column shows that the cell still holds its rows. The sizer was not changed for "
        "these candidates, so each runs on a copy of sizes.toml and of the schematic netlist changed to match.",
    ]
    return "\n".join(lines)


def report(design, built, cases, simulated, ports, found, simulated_candidates, commit, args, loop_command):
    tt, ss_hot = cases[("tt", 1e-4)], cases[("ss_hot", 1e-2)]
    names = [name for name, _ in paths.GROUPS]
    largest = lambda case: max(names, key=lambda name: abs(case["parts"][name]["VOUT"][1]))
    worst_sum = max(case["worst"] for case in cases.values())
    difference = lambda key, name: abs(
        paths.decibels(simulated_parts(simulated[key]["runs"], ports, paths.GROUPS)[0][name]["VOUT"][1])
        - paths.decibels(cases[key]["parts"][name]["VOUT"][1]))
    differences = [difference(key, name) for key in cases if key[0] == "tt" for name in names]
    all_differences = [difference(key, name) for key in cases for name in names]
    tt_rows = ledger_rows(tt["ledger"])
    small = [abs(case["parts"][name]["VOUT"][1]) / abs(case["whole"]["VOUT"][1]) for case in cases.values()
             for name in names[2:]]
    gm2 = built.bias(built.corners["tt"], 1e-4).points["M2"].gm
    cgs = simulated[("tt", 1e-4)]["cgs_m1"]
    cgb = simulated[("tt", 1e-4)]["cgb_m1"]
    model_cgs = built.bias(built.corners["tt"], 1e-4).points["M1"].cgs
    lines = [
        "# Supply rejection at 1 MHz, path by path",
        "",
        "<!-- Written by doc/psrr_paths.py, with doc/psrr_paths.sp. Edit the script, not this file. -->",
        "",
        "The regulator makes the analog rail from a noisy digital VIN, and at 1 MHz it passes most of that noise to "
        f"VOUT. The small-signal model gives {-paths.decibels(ss_hot['whole']['VOUT'][1]):.1f} dB of rejection at "
        "ss_hot with 10 mA and 100 pF, and the sign-off of the extracted cell measured 6.3 dB there, as the "
        "pending list records, against the stretch target of 20 dB. This section splits VOUT/VIN at 1 MHz into "
        "the paths by which VIN enters the cell, in the model and "
        "in simulation, and weighs changes to the design against the split.",
        "",
        f"The section is generated at commit {commit} by `python3 doc/psrr_paths.py --tables {args.tables}`, on "
        "tables made by "
        "`icecap lut --design build/ldo_analog_rail --corners tt,ss,ff --out build/lut/ldo_analog_rail`, with the "
        "design of `make design` in build/ldo_analog_rail. You can make it again with `make psrr-paths`, which runs "
        "the same command. The script runs these simulations on the schematic netlist:",
        "",
        f"- `{run_text(loop_command)}`, for the loop gain",
        f"- ngspice on doc/psrr_paths.sp, which the script writes, with a copy of the schematic netlist whose VIN "
        f"pins are split by group ({RUNS}/split/ldo_analog_rail_paths.spice), one run at each corner and load in "
        f"{RUNS}/split",
        "",
        "## Loop gain and output impedance at 1 MHz",
        "",
        "Every figure is taken at 1 MHz with CLOAD of 100 pF. The output impedance of the cell is what the load "
        "current and CLOAD see in parallel, with VIN quiet, and 100 pF alone is 1.59 kohm there. The simulated "
        "impedance is the one at VOUT with CLOAD, less the admittance of CLOAD.",
        "",
        loop_section(cases, simulated),
        "",
        f"The loop gain left at 1 MHz is {paths.decibels(tt['loop']):.1f} dB at tt with 0.1 mA and "
        f"{paths.decibels(cases[('ss_hot', 1e-4)]['loop']):.1f} dB at ss_hot, so the loop can do little against VIN "
        f"there. The output impedance of the cell is {abs(tt['impedance']):.0f} ohm at tt with 0.1 mA and "
        f"{abs(cases[('tt', 1e-2)]['impedance']):.0f} ohm with 10 mA, well below the impedance of CLOAD, so CLOAD "
        "changes little at 1 MHz.",
        "",
        "## Paths from VIN",
        "",
        "In the model each group of terminals on VIN below has a VIN rail of its own, and in the simulation a "
        "source of its own at the corner's VDD. The bench's 2 uA IBIAS source stays on the main VIN source, which "
        "carries no AC in any run, because an ideal current source passes no signal. M13 has no pin on VIN, so its "
        "share comes in through C1.",
        "",
        groups_table(design, ports),
        "",
        "A group's part is VOUT/VIN with AC 1 on its rail alone. By superposition the parts add up to the whole, "
        f"and the script stops when they miss it by more than {paths.AGREEMENT:g} of it (the largest miss here is "
        f"{worst_sum:.1g}). A group's cut is VOUT/VIN with the group's AC set to 0 and its DC kept, which is the "
        "whole less the part. Cgs of M1 cannot be taken out of a device, so it is cut in the simulation by "
        "-Cgs(M1) from vg to the source of the M1 group and +Cgs(M1) from vg to a source at VIN's DC level with "
        "no AC, both ideal capacitors of the study's copy of the netlist. The value comes from ngspice's operating "
        f"point of M1 (-cgs plus cgso: {cgs * 1e12:.3f} pF at tt and 0.1 mA, against {model_cgs * 1e12:.3f} pF in the "
        f"model, and Cgb, -cgb plus cgbo, {cgb * 1e12:.3f} pF). Its simulated part is the whole less that cut. In the "
        "model, the Cgs branch of M1 takes a rail of its own.",
        "",
        split_section(cases, simulated, ports),
        f"At tt, model and simulation agree within {max(differences):.1f} dB for every group, and within "
        f"{max(all_differences):.1f} dB at ss_hot as well. The M1 group is the largest part "
        f"{'in every case' if all(largest(case) == names[0] for case in cases.values()) else 'at tt'}, and nearly all "
        "of it comes through the channel of M1, because its Cgs alone gives "
        f"{paths.decibels(tt['fine'][paths.CGS_PATH]['VOUT'][1]):.1f} dB at tt and 0.1 mA. VIN moves the source "
        "of M1, and vg must move with it for M1 to hold its current. C1 is the second part, "
        f"{paths.decibels(tt['parts']['C1']['VOUT'][1]):.1f} dB at tt and 0.1 mA, and it lies well over 90 deg from "
        "the M1 part, so it takes a little off the whole. The other dynamic-biasing devices and the pfet mirror each "
        f"give at most {max(small):.2f} of the whole in magnitude.",
        "",
        "## vg and the paths from VOUT",
        "",
        "Cc with Rc, and Cgd of M1, join vg to VOUT, so they carry no VIN terminal of their own and show in the "
        "voltage of vg per unit VIN (the tables above) and in the currents into vg. The table gives those currents "
        "at 1 MHz with every terminal on VIN driven, per volt of VIN, from the model. They add up to nothing.",
        "",
        ledger_section(cases),
        "",
        f"At tt and 0.1 mA vg moves by {abs(tt['whole']['vg'][1]):.2f} V per volt of VIN, in phase with it, while "
        f"vc, the node between Rc and Cc, moves by {abs(tt['whole']['vc'][1]):.2f} V, so Cc draws "
        f"{abs(tt_rows['Cc']) * 1e6:.0f} uA/V out of vg. The capacitances of M1 to vg carry about 1 uA/V each. The "
        f"current for Cc comes from M3 ({abs(tt_rows['M3']) * 1e6:.0f} uA/V), which passes the current of M2, and "
        f"from MB7 ({abs(tt_rows['MB7']) * 1e6:.0f} uA/V), which the C1 path drives through M13 and the mirror. M2 "
        f"has a gm of {gm2 * 1e6:.0f} uS, so the current of M3 needs {abs(tt_rows['M3']) / gm2:.2f} V per volt of "
        f"VIN at VOUT, against {abs(tt['whole']['VOUT'][1]):.2f} from the split. The rejection at 1 MHz is therefore "
        "set by the charge that Cc needs from the error path while vg follows VIN. A smaller Cc, or a Cc whose "
        "current does not load vg, helps, and a capacitor from VIN to vg does not, because vg already moves with "
        "VIN.",
        "",
        "## Candidate changes",
        "",
        "Each change below is made to the design as built, in the model and, where the schematic can take it, on "
        "a copy of the schematic netlist. Cc is made of six units, so a share of Cc is a number of units, and a "
        "unit moved to va has its plate on vg moved to va, the source of the cascode M3, which is a low-impedance "
        "node that passes the current of Cc on to vg through M3. C1 to C4 are scaled by their width, because the "
        "kit's MIM capacitance is its area. The added MIM capacitor from VIN to vg takes the capacitor corner of "
        "Cc. Rc is kept, so the check of Rc·gm1 is not moved. The rows that bind here are pm_0p1ma (45 deg), "
        "psrr_10k (40 dB at 10 mA), ring_excess (59.7 %), the load step and the line step (150 mV each), and the "
        "stretch row psrr_1meg (20 dB at 10 mA).",
        "",
        candidate_tables(found, MODEL_FIGURES, "model"),
        "The changes that the schematic can take were simulated with benches/psrr.sp, benches/loop.sp, "
        "benches/ring.sp, benches/load_step.sp and benches/line_step.sp on copies of the schematic netlist in "
        f"{RUNS}/candidates, one folder a change, at the same cases:",
        "",
        candidate_tables(simulated_candidates, SIMULATED_FIGURES, "simulated"),
        "These runs failed their measurement, and the tables show them as failing:",
        "",
        failures(simulated_candidates),
        "",
        "### What the changes buy",
        "",
        candidate_text(found, simulated_candidates),
    ]
    return "\n".join(lines) + "\n"


BEGIN = "<!-- Begin of the section written by doc/psrr_paths.py. Edit the script, not this section. -->"
END = "<!-- End of the section written by doc/psrr_paths.py. -->"


def inserted(document, section):
    """The document with the text between its two markers replaced by the section, whose title the document gives
    and whose other headings go one level down."""
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise SystemExit("psrr_paths: the document has no single pair of markers for the section")
    lines = section.strip("\n").splitlines()
    if lines and lines[0].startswith("# "):
        lines = lines[1:]
    lines = [("#" + line if line.startswith("#") else line) for line in lines
             if "Edit the script, not this file" not in line]
    head, rest = document.split(BEGIN)
    tail = rest.split(END)[1]
    return head + BEGIN + "\n\n" + "\n".join(lines) + "\n\n" + END + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/lut/ldo_analog_rail")
    parser.add_argument("--out", default="doc/dynamic_bias.md")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    design = record.load(ROOT / FOLDER)
    corners = spice.corners(ROOT / "signoff" / "ldo_analog_rail.limits.toml")
    built = model.Model(design, corners, ROOT / args.tables, ROOT / RUNS / "model")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", f":!{args.out}",
                            f":!{DECK}"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit += " with uncommitted changes" if dirty else ""

    # split in the model at tt and ss_hot
    cases = {}
    for corner in SPLIT_CORNERS:
        for iload in LOADS:
            log(f"model split at {case_name(corner, iload)}")
            cases[(corner, iload)] = model_case(built, design, corners[corner], iload)

    # run the loop testbench, then the split testbench on the schematic netlist
    loop_command = ["signoff", "sim", CONFIG, "loop", "--schematic", "--corner", ",".join(SPLIT_CORNERS),
                    "--at", "iload=" + ",".join(LOAD_TEXT[iload] for iload in LOADS), "--out", str(RUNS / "loop"),
                    "-j", str(args.jobs)]
    log(run_text(loop_command))

    # signoff sim exits 1 on a missed row, so the figures are read from every run's folder
    subprocess.run(loop_command, cwd=ROOT, check=False, stdout=subprocess.DEVNULL)
    text, ports = split_netlist((ROOT / FOLDER / "ldo_analog_rail.spice").read_text(), design, paths.GROUPS)
    netlist = ROOT / RUNS / "split" / "ldo_analog_rail_paths.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(text)
    write_atomic(ROOT / DECK, deck(design, ports))
    simulated = {}
    for corner, iload in cases:
        simulated[(corner, iload)] = simulate_case(design, corners[corner], iload, netlist)
        simulated[(corner, iload)]["loop"] = simulated_loop(corner, iload)

    found = candidates(built, design, corners)
    simulated_candidates = {candidate.name: simulate_candidate(design, candidate, corners, args.jobs)
                            for candidate in CANDIDATES if candidate.schematic}
    section = report(design, built, cases, simulated, ports, found, simulated_candidates, commit, args, loop_command)
    write_atomic(ROOT / args.out, inserted((ROOT / args.out).read_text(), section))
    log(f"wrote {args.out}")


if __name__ == "__main__":
    main()
