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

# Candidate changes: branch scales, a MIM capacitor from VIN to vg (F at tt), the share of Cc that is moved from vg
# to va (the source of the cascode M3), and whether the schematic is simulated with the change.
CANDIDATES = (
    ("as built", {}, 0.0, 0.0, True),
    ("Cc at 2/3 (4 of 6 units)", {"C_Cc": 2 / 3}, 0.0, 0.0, True),
    ("Cc at 1/2 (3 of 6 units)", {"C_Cc": 1 / 2}, 0.0, 0.0, False),
    ("MIM of 1 pF from VIN to vg", {}, 1e-12, 0.0, False),
    ("MIM of 2 pF from VIN to vg", {}, 2e-12, 0.0, False),
    ("MIM of 4 pF from VIN to vg", {}, 4e-12, 0.0, False),
    ("C1 twice", {"C_C1": 2.0}, 0.0, 0.0, False),
    ("C3 twice", {"C_C3": 2.0}, 0.0, 0.0, False),
    ("C1 to C4 twice", {"C_C1": 2.0, "C_C2": 2.0, "C_C3": 2.0, "C_C4": 2.0}, 0.0, 0.0, False),
    ("C2 and C4 twice", {"C_C2": 2.0, "C_C4": 2.0}, 0.0, 0.0, True),
    ("Cc at 2/3, Rc three times", {"C_Cc": 2 / 3, "G_Rc": 1 / 3}, 0.0, 0.0, False),
    ("Cc to va", {"C_Cc": 0.0}, 0.0, 1.0, True),
    ("Cc at 2/3 to va", {"C_Cc": 0.0}, 0.0, 2 / 3, False),
    ("Cc to va, C1 and C3 at 1/2", {"C_Cc": 0.0, "C_C1": 0.5, "C_C3": 0.5}, 0.0, 1.0, True),
    ("Cc to va, C1 and C3 at 1/2, C2 and C4 twice", {"C_Cc": 0.0, "C_C1": 0.5, "C_C3": 0.5, "C_C2": 2.0, "C_C4": 2.0},
     0.0, 1.0, True),
    ("Cc to va, without C1 and C3", {"C_Cc": 0.0, "C_C1": 0.0, "C_C3": 0.0}, 0.0, 1.0, True),
)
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


def candidate_figures(built, design, corner, scale, extra_tt, moved, reference):
    """PSRR at 10 kHz and 1 MHz at each of PSRR_CASES, and the phase margin at 0.1 mA at each CLOAD of PM_CASES."""
    rc, cc = built.passives(corner)
    kit = built.kit(corner)

    # the added MIM follows the capacitor corner as Cc does
    extra = ()
    if extra_tt:
        value = extra_tt * kit[model.CC_NAME].value / reference
        extra = (model.Element("c", "C_MIM", ("vg", model.SUPPLY), value),)
    if moved:
        extra += (model.Element("c", "C_Cc_va", ("va", "vc"), cc * moved),)
    scale = dict(scale)
    rc = rc / scale.pop("G_Rc", 1.0)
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
    return found


def candidates(built, design, corners):
    reference = built.kit(corners["tt"])[model.CC_NAME].value
    found = {}
    for name, scale, extra, moved, _ in CANDIDATES:
        log(f"candidate in the model: {name}")
        found[name] = {corner: candidate_figures(built, design, corners[corner], scale, extra, moved, reference)
                       for corner in CORNERS}
    return found


def candidate_netlist(text, scale, moved):
    """The schematic netlist with a candidate's change: Cc by whole units, its units moved to va, and C1 to C4 at
    a share of their width (the kit's MIM capacitance is its area)."""
    units = [line.split()[0] for line in text.splitlines() if line.startswith("XCc_")]
    keep = len(units) * (moved or scale.get("C_Cc", 1.0))
    if abs(keep - round(keep)) > 1e-9 or set(scale) - {"C_Cc", "C_C1", "C_C2", "C_C3", "C_C4"}:
        raise SystemExit(f"paths: no schematic form of the change {scale}")
    kept = set(units[:round(keep)])
    lines = []
    for line in text.splitlines():
        words = line.split()
        name = words[0] if words else ""
        if name in units:
            if name not in kept:
                continue
            if moved:
                words[1] = "va"
        share = scale.get(f"C_{name[1:]}")
        if share is not None:
            if share == 0:
                continue
            words = [f"W={float(word[2:]) * share:.4g}" if word.startswith("W=") else word for word in words]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def simulate_candidate(design, name, scale, moved, corners, jobs):
    """psrr and loop testbenches on the schematic netlist with a candidate's change, at every corner."""
    from concurrent.futures import ThreadPoolExecutor

    slug = "".join(character if character.isalnum() else "_" for character in name.lower()).strip("_")
    folder = ROOT / RUNS / "candidates" / slug
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "ldo_analog_rail.spice"
    netlist.write_text(candidate_netlist((ROOT / FOLDER / "ldo_analog_rail.spice").read_text(), scale, moved))
    runs = [("psrr", corner, iload, cload) for corner in CORNERS for iload, cload in PSRR_CASES]
    runs += [("loop", corner, 1e-4, cload) for corner in CORNERS for cload in PM_CASES]

    def run(job):
        bench, corner, iload, cload = job
        where = folder / f"{bench}_{corner}_cload_{CLOAD_TEXT[cload]}_iload_{LOAD_TEXT[iload]}"
        figures = spice.run(ROOT / "benches" / f"{bench}.sp", netlist, corners[corner], where,
                            {"iload": LOAD_TEXT[iload], "cload": CLOAD_TEXT[cload]},
                            post=["python3", "-m", "icecap.measure", bench])
        return job, figures

    log(f"candidate on the schematic: {name}, {len(runs)} runs in {folder.relative_to(ROOT)}")
    found = {corner: {} for corner in CORNERS}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for (bench, corner, iload, cload), figures in pool.map(run, runs):
            names = ("psrr_10k_db", "psrr_1meg_db") if bench == "psrr" else ("pm_deg",)
            for figure in names:
                found[corner][(figure, iload, cload)] = figures[figure]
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
    for name, selectors in paths.FINE_GROUPS[:1] + paths.GROUPS:
        if name == paths.CGS_PATH:
            rows.append([f"of which {name}", "the gate-source capacitance of M1", "cut as described below"])
            continue
        members = ", ".join(selectors)
        rows.append([name, members, ports[name]])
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


def candidate_tables(found, title_of):
    text = []
    figures = (
        ("psrr_1meg_db", PSRR_CASES, "PSRR at 1 MHz (dB), at 0.1 mA with 100 pF / 10 mA with 100 pF / 10 mA with none"),
        ("psrr_10k_db", PSRR_CASES, "PSRR at 10 kHz (dB), at 0.1 mA with 100 pF / 10 mA with 100 pF / 10 mA with none"),
        ("pm_deg", [(1e-4, cload) for cload in PM_CASES], "phase margin at 0.1 mA (deg), with 100 pF / with none"),
    )
    for figure, conditions, title in figures:
        rows = []
        for name, corners in found.items():
            values = {corner: [corners[corner][(figure, iload, cload)] for iload, cload in conditions]
                      for corner in CORNERS}
            cells = [" / ".join(f"{value:.1f}" for value in values[corner]) for corner in CORNERS]
            rows.append([name] + cells + [f"{min(min(row) for row in values.values()):.1f}"])
        text += [f"{title_of(title)}:", "", table(["change"] + list(CORNERS) + ["least"], rows), ""]
    return "\n".join(text)


def report(design, built, cases, simulated, ports, found, simulated_candidates, commit, args, loop_command):
    tt, ss_hot = cases[("tt", 1e-4)], cases[("ss_hot", 1e-2)]
    names = [name for name, _ in paths.GROUPS]
    largest = lambda case: max(names, key=lambda name: abs(case["parts"][name]["VOUT"][1]))
    worst_sum = max(case["worst"] for case in cases.values())
    differences = [abs(paths.decibels(simulated_parts(simulated[key]["runs"], ports, paths.GROUPS)[0][name]["VOUT"][1])
                       - paths.decibels(cases[key]["parts"][name]["VOUT"][1]))
                   for key in cases if key[0] == "tt" for name in names]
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
        "ss_hot with 10 mA and 100 pF, where the extracted cell measures 6.3 dB against the stretch target of "
        "20 dB. This section splits VOUT/VIN at 1 MHz into the paths by which VIN enters the cell, in the model and "
        "in simulation, and weighs changes to the design against the split.",
        "",
        f"It was made at commit {commit} by `python3 doc/psrr_paths.py --tables {args.tables}`, on tables made by "
        "`icecap lut --design build/ldo_analog_rail --corners tt,ss,ff --out build/lut/ldo_analog_rail`, with the "
        "design of `make design` in build/ldo_analog_rail. The script runs these simulations on the schematic netlist:",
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
        f"The loop gain left at 1 MHz is {paths.decibels(tt['loop']):.1f} dB at tt with 0.1 mA, so the loop can "
        "do little against VIN there, and the output impedance of the cell is a few hundred ohm, well below the "
        "impedance of CLOAD.",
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
        f"At tt, model and simulation agree within {max(differences):.1f} dB for every group. "
        f"{largest(tt)} is the largest part at every case, through the channel of M1: VIN moves the source of M1 "
        "while vg does not follow it exactly, so the difference is amplified by gm1 into VOUT.",
        "",
        "## vg and the paths from VOUT",
        "",
        "Cc with Rc, and Cgd of M1, join vg to VOUT, so they carry no VIN terminal of their own and show in the "
        "voltage of vg per unit VIN (the tables above) and in the currents into vg. The table gives those currents "
        "at 1 MHz with every terminal on VIN driven, per volt of VIN, from the model. They add up to nothing.",
        "",
        ledger_section(cases),
        "",
        "## Candidate changes",
        "",
        "Each change is made in the model alone, at the five corners, with the rest of the design as built. The "
        "added MIM capacitor from VIN to vg takes the capacitor corner of Cc. Rc three times its value would fail "
        "the check of Rc·gm1 at the least load (`python -m icecap.rc_check`), so that row shows what Rc could buy "
        "and is no candidate as it stands.",
        "",
        candidate_tables(found, lambda title: f"{title}, model"),
        "The changes that the schematic can take as they are were also simulated, with benches/psrr.sp and "
        f"benches/loop.sp on copies of the schematic netlist in {RUNS}/candidates, at the same cases:",
        "",
        candidate_tables(simulated_candidates, lambda title: f"{title}, simulated"),
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/lut/ldo_analog_rail")
    parser.add_argument("--out", default="doc/psrr_paths.md")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    design = record.load(ROOT / FOLDER)
    corners = spice.corners(ROOT / "signoff" / "ldo_analog_rail.limits.toml")
    built = model.Model(design, corners, ROOT / args.tables, ROOT / RUNS / "model")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    commit += " with uncommitted changes" if dirty else ""

    # the model's split at tt and ss_hot
    cases = {}
    for corner in SPLIT_CORNERS:
        for iload in LOADS:
            log(f"model split at {case_name(corner, iload)}")
            cases[(corner, iload)] = model_case(built, design, corners[corner], iload)

    # the loop testbench, then the split testbench on the schematic netlist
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
    simulated_candidates = {name: simulate_candidate(design, name, scale, moved, corners, args.jobs)
                            for name, scale, _, moved, schematic in CANDIDATES if schematic}
    write_atomic(ROOT / args.out, report(design, built, cases, simulated, ports, found, simulated_candidates, commit,
                                         args, loop_command))
    log(f"wrote {args.out}")


if __name__ == "__main__":
    main()
