#!/usr/bin/env python3
"""Report of the small-signal model against simulation"""

import argparse
import math
import subprocess
import sys
from pathlib import Path

from icecap import design as record
from icecap import model, spice
from icecap.design import write_atomic

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ldo_analog_rail.toml"
FOLDER = Path("build/ldo_analog_rail")
RUNS = Path("build/model-report")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
LOAD_TEXT = {1e-4: "0.1m", 1e-3: "1m", 1e-2: "10m"}
CLOAD_TEXT = {0.0: "0", 100e-12: "100p"}

# shifts of the faults measured after extraction at the five corners by the sign-off of the static cell
MEASURED_RC_SHORT_DEG = (2.2, 5.6)
MEASURED_RC_MAX_LOAD_DEG = (2.1, 5.5)
MEASURED_HALF_PASS_MV_PER_MA = (0.005, 0.015)


# the dynamic biasing: its new devices, the coupling capacitors, and the cases where its roots are shown
DYNAMIC = ("C1", "C2", "C3", "C4", "C5", "R1", "R2", "R3", "RB1", "M13", "M21", "M22", "M23", "M24", "M25", "M26", "M27")
COUPLING = ("C1", "C2", "C3", "C4")
VARIANTS = {
    "every coupling capacitor": (),
    "without C1 to C4": COUPLING,
    "without C1 and C3 (from VIN)": ("C1", "C3"),
    "without C2 and C4 (from VOUT)": ("C2", "C4"),
}
ROOT_CASES = ((1e-4, 0.0), (1e-4, 100e-12), (1e-3, 100e-12), (1e-2, 100e-12))
ROOT_STEP = 0.01
MIRROR_PATH = ("MB6", "MB7", "MB10", "M13", "Cc", "M2")
UNCOUPLED = RUNS / "uncoupled"


def log(text):
    print(f"report: {text}", file=sys.stderr, flush=True)


def simulate(jobs):
    """Run the loop and psrr testbenches at every load and CLOAD and corner with signoff sim."""
    commands = {
        "loop": ["signoff", "sim", CONFIG, "loop", "--schematic", "--corner", ",".join(CORNERS),
                 "--out", str(RUNS / "loop"), "-j", str(jobs)],
        "psrr": ["signoff", "sim", CONFIG, "psrr", "--schematic", "--corner", ",".join(CORNERS),
                 "--at", "iload=0.1m,1m,10m", "--out", str(RUNS / "psrr"), "-j", str(jobs)],
    }
    for bench, command in commands.items():
        log(" ".join(command))

        # signoff sim exits 1 on a missed row, such as the psrr_1meg stretch row, so every run's figures are read
        subprocess.run(command, cwd=ROOT, check=False, stdout=subprocess.DEVNULL)
    return commands


def uncoupled_netlist():
    """The schematic netlist with the coupling capacitors C1 to C4 taken out."""
    lines = (ROOT / FOLDER / "ldo_analog_rail.spice").read_text().splitlines()
    names = {f"X{name}" for name in COUPLING}
    kept = [line for line in lines if (line.split() or [""])[0] not in names]
    if len(kept) != len(lines) - len(COUPLING):
        raise SystemExit("report: the schematic netlist does not hold C1 to C4 as one instance each")
    path = ROOT / UNCOUPLED / "ldo_analog_rail.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(kept) + "\n")
    return path


def simulate_uncoupled(corner):
    """Loop and psrr testbenches on the netlist without C1 to C4, at every load and CLOAD of one corner."""
    netlist = uncoupled_netlist()
    found = {}
    for iload, load_text in LOAD_TEXT.items():
        for cload, cload_text in CLOAD_TEXT.items():
            log(f"without C1 to C4 at {corner.name}, {load_text}A, {cload_text}F")
            figures = {}
            for bench in ("loop", "psrr"):
                folder = ROOT / UNCOUPLED / f"{bench}_{corner.name}_cload_{cload_text}_iload_{load_text}"
                figures.update(spice.run(ROOT / "benches" / f"{bench}.sp", netlist, corner, folder,
                                         {"iload": load_text, "cload": cload_text},
                                         post=["python3", "-m", "icecap.measure", bench]))
            found[(iload, cload)] = figures
    return found


def run_folder(bench, corner, iload, cload):
    folder = ROOT / RUNS / bench / "spec" / bench / f"{corner}_cload_{CLOAD_TEXT[cload]}_iload_{LOAD_TEXT[iload]}"
    if not (folder / "post.log").is_file():
        raise SystemExit(f"report: {folder} has no post.log; the run of signoff sim did not finish")
    return folder


def simulated(corner, iload, cload, p2, z2):
    loop = run_folder("loop", corner, iload, cload)
    found = spice.figures((loop / "post.log").read_text(), str(loop / "post.log"))
    found.update(spice.figures((run_folder("psrr", corner, iload, cload) / "post.log").read_text()))
    found.update(model.simulated_roots(loop, p2, z2))
    missing = [name for name in ("gain_db", "ugf_hz", "pm_deg", "psrr_10k_db") if name not in found]
    if missing:
        raise SystemExit(f"report: {loop} gives no {', '.join(missing)}")
    found["a0_db"] = found.pop("gain_db")
    return found


def number(value, digits=3):
    if value is None:
        return "none"
    return f"{value:.{digits}g}"


def hertz(value):
    if value is None:
        return "none"
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} Hz"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/lut/ldo_analog_rail")
    parser.add_argument("--out", default="doc/small_signal_model.md")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    # predictions
    design = record.load(ROOT / FOLDER)
    corners = spice.corners(ROOT / "signoff" / "ldo_analog_rail.limits.toml")
    built = model.Model(design, corners, ROOT / args.tables, ROOT / RUNS / "model")
    cases, faults = model.predictions(built, [corners[name] for name in CORNERS], progress=log)

    # simulations and the comparison
    commands = simulate(args.jobs)
    for case in cases:
        case["simulated"] = simulated(case["corner"], case["iload_ma"] / 1e3, case["cload_pf"] * 1e-12,
                                      case.get("p2_hz"), case.get("z2_hz"))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    tt = corners["tt"]
    rc, cc = built.passives(tt)

    # study the dynamic biasing at tt
    roots = moved_roots(built, design, tt)
    dominant = dominant_roots(built, design, tt)
    variants = coupling_variants(built, tt)
    uncoupled = simulate_uncoupled(tt)
    dynamic = {"roots": roots, "dominant": dominant, "variants": variants, "uncoupled": uncoupled}
    text = report(design, built, cases, faults, commands, commit + (" with uncommitted changes" if dirty else ""),
                  args, rc, cc, dynamic)
    write_atomic(ROOT / args.out, text)
    log(f"wrote {args.out}")


def moved_roots(built, design, corner):
    """Poles and zeros of the loop gain that each device of the dynamic biasing sets, at each case of ROOT_CASES.

    A capacitor, or every pin capacitance of a transistor, is raised by ROOT_STEP, and a resistor's resistance
    likewise, and a root is the device's where its magnitude moves by at least half as much. Returns
    {(iload, cload): (ugf_hz, every pole and zero, {device: (poles, zeros)})}.
    """
    rc, cc = built.passives(corner)
    kit = built.kit(corner)
    found = {}
    for iload, cload in ROOT_CASES:
        bias = built.bias(corner, iload)
        base = model.loop_gain(design, bias, rc, cc, cload, kit=kit)
        branches = model.elements(design, bias, rc, cc, cload, kit=kit)
        owned = {}
        for name in DYNAMIC:
            log(f"roots of {name} at {corner.name}, {iload * 1e3:g} mA, {cload * 1e12:g} pF")
            if design.device(name).kind == model.RESISTOR:
                change = {f"G_{name}": 1 / (1 + ROOT_STEP)}
            else:
                change = {branch: 1 + ROOT_STEP for branch in model.capacitances_of(branches, name)}
            after = model.loop_gain(design, bias, rc, cc, cload, kit=kit, scale=change)
            owned[name] = model.moved_roots(base, after, ROOT_STEP)
        ugf = model.margins(base.frequencies, base.values)[0]
        found[(iload, cload)] = (ugf, base.roots(), owned)
    return found


def dominant_roots(built, design, corner):
    """p1 and p2 with and without C1 to C4, and the sensitivity of p2 to the capacitances of each device of
    MIRROR_PATH, at each case of ROOT_CASES: {(iload, cload): (with, without, {device: sensitivity})}."""
    rc, cc = built.passives(corner)
    kit = built.kit(corner)
    found = {}
    for iload, cload in ROOT_CASES:
        bias = built.bias(corner, iload)
        base = model.loop_gain(design, bias, rc, cc, cload, kit=kit)
        uncoupled = model.loop_gain(design, bias, rc, cc, cload, kit=kit, scale={f"C_{name}": 0.0 for name in COUPLING})
        with_coupling, without = model.pick(*base.roots()), model.pick(*uncoupled.roots())
        branches = model.elements(design, bias, rc, cc, cload, kit=kit)
        shares = {}
        for name in MIRROR_PATH:
            log(f"p2 against {name} at {corner.name}, {iload * 1e3:g} mA, {cload * 1e12:g} pF")
            change = {branch: 1 + ROOT_STEP for branch in model.capacitances_of(branches, name)}
            after = model.loop_gain(design, bias, rc, cc, cload, kit=kit, scale=change)
            shares[name] = model.sensitivities([with_coupling["p2"]], after.roots()[0], ROOT_STEP)[0][1]
        found[(iload, cload)] = (with_coupling, without, shares)
    return found


def coupling_variants(built, corner):
    """The model's figures at every load and CLOAD with each set of coupling capacitors left out,
    {variant: {(iload, cload): figures}}."""
    found = {}
    for variant, left_out in VARIANTS.items():
        scale = {f"C_{name}": 0.0 for name in left_out}
        found[variant] = {(iload, cload): built.predict(corner, iload, cload, exact=False, scale=scale)
                          for iload in LOAD_TEXT for cload in CLOAD_TEXT}
    return found


def root_text(root, sensitivity, every):
    """A pole or zero with its sensitivity, and the nearest root of the other kind where it lies within 10 %."""
    kind, others = ("pole", every[1]) if any(root == pole for pole in every[0]) else ("zero", every[0])
    text = f"{kind} {hertz(model.hertz(root))} ({sensitivity:+.2f})"
    if root.real > 0:
        text += " (right)"
    partner = model.nearest(list(others), root)
    if partner is not None and abs(partner - root) < 0.1 * abs(root):
        text += f", {abs(partner - root) / abs(root) * 100:.2g} % from a {'zero' if kind == 'pole' else 'pole'}"
    return text


def dynamic_section(design, built, cases, dynamic, commit):
    """The section on the dynamic biasing: where its roots lie, and what its coupling does to the margins."""
    tt = built.corners["tt"]
    roots, variants, uncoupled = dynamic["roots"], dynamic["variants"], dynamic["uncoupled"]
    every, without = variants["every coupling capacitor"], variants["without C1 to C4"]
    bias = built.bias(tt, 1e-4)
    kit = built.kit(tt)
    case_name = lambda iload, cload: f"{iload * 1e3:g} mA, {cload * 1e12:g} pF"

    # describe the lowest pole or zero that a device sets, and the nearest root of the other kind
    def described(name, kind, case):
        poles, zeros = roots[case][2][name]
        found = poles if kind == "pole" else zeros
        if not found:
            return f"no {kind}"
        root = found[0][0]
        others = roots[case][1][1 if kind == "pole" else 0]
        partner = model.nearest(list(others), root)
        other = "zero" if kind == "pole" else "pole"
        if partner is None or abs(partner - root) >= 0.1 * abs(root):
            return f"a {kind} at {hertz(model.hertz(root))} with no {other} within 10 %"
        return f"a {kind} at {hertz(model.hertz(root))}, {abs(partner - root) / abs(root) * 100:.2g} % from a {other}"

    amplifier = [name for name in DYNAMIC if name.startswith("M2")]
    ratios = [model.hertz(root) / roots[case][0] for case in ROOT_CASES for name in amplifier
              for found in roots[case][2][name] for root, _ in found]

    lines = [
        "## Dynamic biasing",
        "",
        "The dynamic biasing of Fig. 2 of \"Internally compensated LDO regulator based on the Cascoded FVF\" "
        "replaces the fixed sink of the pfet mirror and the gate bias of MB3. M13, whose gate `vx` is held at the "
        "voltage of IBIAS through R1, sinks the current that the diode MB6 mirrors into `vg` through MB7. C1 and "
        "C2 couple `vx` from VIN and VOUT. The differential pair M26 and M27 compares `vy`, which R2 holds at "
        "`vcn` and C3 and C4 couple from VIN and VOUT, with `vxf`, the same voltage filtered by R3 and C5. M23 "
        "mirrors the load M22 of the reference side into the diode M24, whose gate `vb3` drives MB3. `vcn` itself "
        f"is now fed from VREF through RB1, which carries the current of MB9, so `vcn` sits "
        f"{(model.VREF_V - bias.voltages['vcn']) * 1e3:.0f} mV below VREF at tt.",
        "",
        "The kit's values at tt are listed below, with the body capacitance of each resistor, which the model "
        "splits between the resistor's two ends.",
        "",
        table(("device", "value", "body capacitance"), [
            (name, f"{kit[name].value / 1e3:.4g} kohm" if kit[name].kind == model.RESISTOR else
             f"{kit[name].value * 1e15:.4g} fF", f"{kit[name].body * 1e15:.3g} fF" if kit[name].kind == model.RESISTOR
             else "-") for name in DYNAMIC if name in kit]),
        "",
        "### Poles and zeros",
        "",
        "Section 3 of the paper leaves the RC coupling and the differential amplifier out of its analysis, because "
        "their poles lie at a very high frequency. The table below lists the poles and zeros of the loop gain "
        "that each new device sets at tt. A device's capacitance (every pin capacitance of a transistor) or "
        f"resistance is raised by {ROOT_STEP * 100:g} %, and a root is listed where its magnitude moves by at least half "
        "as much. The figure in parentheses is that sensitivity, d ln|s| / d ln x, and a root within 10 % of one "
        "of the other kind is marked with its distance. A device that sets no root is left out.",
        "",
    ]
    header = ["device"] + [case_name(*case) for case in ROOT_CASES]
    rows = [["UGF"] + [hertz(roots[case][0]) for case in ROOT_CASES]]
    for name in DYNAMIC:
        cells = []
        for case in ROOT_CASES:
            poles, zeros = roots[case][2][name]
            every_root = roots[case][1]
            listed = [root_text(root, value, every_root) for root, value in sorted(poles + zeros, key=lambda item: abs(item[0]))]
            cells.append("; ".join(listed) if listed else "none")
        if any(cell != "none" for cell in cells):
            rows.append([name] + cells)
    lines += [table(header, rows), ""]

    low = ROOT_CASES[1]
    ugf = roots[low][0]
    lines += [
        "The coupling network puts its roots below the UGF, not above it, because its resistors are megohms. "
        f"At 0.1 mA with 100 pF (UGF {hertz(ugf)}), R3 with C5 sets {described('R3', 'pole', low)}, R2 with the "
        f"capacitance at `vy` (C3, C4 and the gate of M27) sets {described('R2', 'pole', low)}, and R1 with the "
        f"capacitance at `vx` (C1, C2 and the gate of M13) sets {described('R1', 'zero', low)}. A pole with a zero "
        "a few per cent away leaves the loop gain almost as it was. The zero of R1 stands alone and lifts the "
        "phase about the UGF, which is why the phase margin exceeds 90 deg without CLOAD. "
        + (f"The devices of the differential amplifier set roots at {min(ratios):.0f} times the UGF or higher, so "
           "for the differential amplifier the paper's assumption holds." if ratios else
           "The devices of the differential amplifier set no root of their own."),
        "",
        "### The dominant pole and p2",
        "",
        "The coupling also moves the two lowest poles that the doublet rule keeps. The table gives p1 and p2 with "
        "and without C1 to C4, and the sensitivity of p2 to the capacitances of each device about the mirror path "
        "that feeds `vg` (every pin capacitance of a transistor, or Cc).",
        "",
    ]
    dominant = dynamic["dominant"]
    rows = []
    for case in ROOT_CASES:
        coupled, uncoupled_roots, shares = dominant[case]
        rows.append([case_name(*case), f"{hertz(model.hertz(coupled['p1']))} / "
                     f"{hertz(model.hertz(uncoupled_roots['p1']))}", f"{hertz(model.hertz(coupled['p2']))} / "
                     f"{hertz(model.hertz(uncoupled_roots['p2']))}"] + [f"{shares[name]:+.2f}" for name in MIRROR_PATH])
    lines += [table(["case", "p1, with and without C1 to C4", "p2, with and without C1 to C4"]
                    + [f"p2 against {name}" for name in MIRROR_PATH], rows), ""]
    largest = max(abs(value) for case in ROOT_CASES for value in dominant[case][2].values())
    points = built.bias(tt, ROOT_CASES[-1][0]).points
    miller = kit["C2"].value * kit["R1"].value * points["M13"].gm * points["MB7"].id / points["MB6"].id
    cc_value = built.passives(tt)[1]
    lines += [
        "In the static cell p2 was the output pole, near 46 MHz at tt without CLOAD, and the poles of the mirror "
        "nodes `vbn` and `vbp` (a few MHz) had zeros beside them, because little signal entered the mirror. Now "
        "M13 drives `vbn` from `vx`, MB10 takes its gate from `vcn`, and C2 closes a fast path from VOUT into the "
        "mirror, so the mirror's poles stay in the loop gain. The p2 above is such a pole pair near the UGF, "
        f"which no single device sets (no sensitivity exceeds {largest:.2f}), and the output pole is now p3.",
        "",
        "C2 and R1 also lower p1. Below the corner of R1 with the capacitance at `vx`, the path from VOUT through "
        "C2, M13 and the mirror into `vg` acts as a second Miller capacitance of C2·R1·gm13 times the mirror "
        f"ratio of MB7 to MB6, {miller * 1e12:.1f} pF at tt against {cc_value * 1e12:.1f} pF of Cc. Above that "
        "corner it fades, so the UGF stays where it was and the zero of R1 adds phase.",
        "",
        "### Phase margin and supply rejection",
        "",
        "The model is solved with the coupling capacitors left out in turn. C1 and C3 couple VIN into `vx` and "
        "`vy`, and C2 and C4 couple VOUT, which closes fast inner paths from VOUT to `vg` through M13, MB10 and MB7 "
        "and through the differential pair, M23, M24 and MB3. The cell without C1 to C4 is also simulated, on a "
        "copy of the schematic netlist with XC1 to XC4 removed. Each cell gives the model's figure, then the "
        "simulated one, at tt.",
        "",
    ]
    rows = []
    for iload in LOAD_TEXT:
        for cload in CLOAD_TEXT:
            full = next(case for case in cases if case["corner"] == "tt" and case["iload_ma"] == iload * 1e3
                        and case["cload_pf"] == cload * 1e12)
            simulated = full["simulated"]
            cells = [f"{iload * 1e3:g}", f"{cload * 1e12:g}"]
            cells.append(f"{number(every[(iload, cload)]['pm_deg'], 4)} / {number(simulated['pm_deg'], 4)}")
            cells.append(f"{number(without[(iload, cload)]['pm_deg'], 4)} / "
                         f"{number(uncoupled[(iload, cload)]['pm_deg'], 4)}")
            cells += [number(variants[variant][(iload, cload)]["pm_deg"], 4) for variant in list(VARIANTS)[2:]]
            cells.append(f"{hertz(every[(iload, cload)]['ugf_hz'])} / {hertz(without[(iload, cload)]['ugf_hz'])}")
            rows.append(cells)
    lines += [table(("ILOAD (mA)", "CLOAD (pF)", "PM (deg)", "PM without C1 to C4", "PM without C1 and C3",
                     "PM without C2 and C4", "UGF, with and without C1 to C4"), rows), ""]
    rows = []
    for iload in LOAD_TEXT:
        for cload in CLOAD_TEXT:
            full = next(case for case in cases if case["corner"] == "tt" and case["iload_ma"] == iload * 1e3
                        and case["cload_pf"] == cload * 1e12)
            simulated = full["simulated"]
            cells = [f"{iload * 1e3:g}", f"{cload * 1e12:g}"]
            for figure in ("psrr_10k_db", "psrr_1meg_db"):
                cells.append(f"{number(every[(iload, cload)][figure], 4)} / {number(simulated.get(figure), 4)}")
                cells.append(f"{number(without[(iload, cload)][figure], 4)} / "
                             f"{number(uncoupled[(iload, cload)].get(figure), 4)}")
                cells += [number(variants[variant][(iload, cload)][figure], 4) for variant in list(VARIANTS)[2:]]
            rows.append(cells)
    lines += [table(("ILOAD (mA)", "CLOAD (pF)", "10 kHz (dB)", "10 kHz without C1 to C4",
                     "10 kHz without C1 and C3", "10 kHz without C2 and C4", "1 MHz (dB)", "1 MHz without C1 to C4",
                     "1 MHz without C1 and C3", "1 MHz without C2 and C4"), rows), ""]

    gain = lambda variant, figure: [variants["every coupling capacitor"][key][figure] - variants[variant][key][figure]
                                    for key in every]
    span = lambda values: f"{min(values):+.1f} to {max(values):+.1f}"
    lines += [
        f"In the model the coupling capacitors raise the phase margin by {span(gain('without C1 to C4', 'pm_deg'))} "
        f"deg and PSRR at 10 kHz by {span(gain('without C1 to C4', 'psrr_10k_db'))} dB over the six cases. The "
        f"phase comes from C2 and C4 ({span(gain('without C2 and C4 (from VOUT)', 'pm_deg'))} deg), the "
        f"rejection from C1 and C3 ({span(gain('without C1 and C3 (from VIN)', 'psrr_10k_db'))} dB at 10 kHz), "
        "and each pair alone does little for the other figure.",
        "",
        f"The simulated figures with every coupling capacitor come from the loop and psrr runs listed at the top. "
        f"Those without C1 to C4 come from `benches/loop.sp` and `benches/psrr.sp`, run by the script through "
        f"`icecap.spice` on the copy of the netlist in `{UNCOUPLED}`, at commit {commit}.",
        "",
    ]
    return lines


def expression_3_text(cases):
    """What expression 3 gives against the model's phase margin, as a bullet."""
    misses = [case["paper_pm_deg"] - case["pm_deg"] for case in cases if case.get("paper_pm_deg") is not None]
    if misses and max(abs(miss) for miss in misses) < 5:
        return "- Expression 3, given the model's own p2 and z2, lies within a few degrees of the model's phase margin."
    span = f"{min(misses):+.0f} to {max(misses):+.0f} deg" if misses else "nothing"
    return ("- Expression 3, given the model's own p2 and z2, misses the model's phase margin by " + span + ". It "
            "counts one pole and one zero above the UGF, while the dynamic biasing puts a zero of R1 below the UGF "
            "and a pole pair near it.")


def report(design, built, cases, faults, commands, commit, args, rc, cc, dynamic):
    tt = built.corners["tt"]
    bias = built.bias(tt, 1e-4)
    kit = built.kit(tt)
    lines = [
        "# Small-signal model",
        "",
        "<!-- Written by doc/small_signal_model.py (make model-report). -->",
        "",
        "The model solves the small-signal circuit of the regulator core by nodal analysis and compares what it "
        "predicts with simulations of the committed design. Its operating points come from the device tables: the "
        "bias of every node is found from the tables' drain currents, and gm, gmb, gds and the pin capacitances "
        "are then read at that bias and scaled by the fingers of each device. Every resistor and capacitor takes "
        "the kit's value at each corner, read by one operating point and one AC point of the passives alone.",
        "",
        f"This report was made at commit {commit} by `python3 doc/small_signal_model.py --tables {args.tables}`, "
        "the script of `make model-report`, on tables made by "
        f"`icecap lut --design build/ldo_analog_rail --corners tt,ss,ff --out {args.tables}`. The script runs "
        "these simulations on the schematic netlist:",
        "",
    ]
    lines += [f"- `{' '.join(command)}`" for command in commands.values()]
    lines += [
        "",
        "## Circuit",
        "",
        "Every transistor of the cell appears with gm, gmb, gds and its gate-source, gate-drain, gate-bulk, "
        "drain-bulk and source-bulk capacitances, the bias mirrors and the differential amplifier included. The "
        "gates of the mirrors (IBIAS, `vbp`, `vb3` and the diode nets of the differential amplifier) stay nodes of "
        "the circuit, so each mirror is more than its output conductance. Holding them still misses supply "
        "rejection. In the static cell (the report at commit b0ad812), a first form of the model that did so missed "
        "the simulated PSRR at 10 kHz by 2.8 dB at ss_cold, where MB10 had left saturation and `vbp` no longer "
        "followed VIN.",
        "",
        "Every resistor is a conductance with half of its body capacitance to VSS at each end, and every "
        "capacitor a capacitance between its plates. Resistors also carry their DC current in the bias search. "
        "The nets `vx`, `vy` and `vxf` have no DC path but through R1, R2 and R3, so they settle at the voltage of "
        "the net at the other end. VREF and VSS are AC ground, and VIN is the supply's input. The load is CLOAD "
        "and, where given, RLOAD, because the load current source of the testbenches has no conductance.",
        "",
        "The nodal equations of the closed loop are shown below, with `s` the Laplace variable and `v(VIN)` the "
        "supply's input. The loop testbench's probe splits VSNS from VOUT, so for the loop gain the terms of M2's "
        "source move to a node VSNS of their own.",
        "",
        "```",
    ]
    lines += model.equations(design, bias, rc, cc, 100e-12, kit=kit)
    lines += [
        "```",
        "",
        "Three transfer functions are solved.",
        "",
        table(("transfer", "how it is solved"), [
            ("loop gain", "Tian's probe between VOUT and VSNS, a voltage run and a current run combined as the loop "
                          "testbench combines them; the Miller loop stays closed"),
            ("inner loop gain", "the same probe between VOUT and the VOUT end of Rc, with VSNS held at AC ground, so "
                                "that the regulation loop is open"),
            ("supply gain", "VOUT over VIN with VSNS on VOUT, as the psrr testbench measures it"),
        ]),
        "",
        "The responses are solved numerically at the testbench's frequencies, and A0, UGF and phase margin are "
        "taken by the measurement code of the loop testbench. The loop gain is also solved as a ratio of "
        "polynomials in s by Cramer's rule with exact rational coefficients, and its poles and zeros are the roots "
        "of those polynomials. A pole and a zero closer than 10 % of the pole's magnitude are dropped as a "
        "doublet, and p1, p2 and p3 are the remaining poles by rising magnitude. A zero is named after the "
        "capacitance that sets it: z2 is the zero whose magnitude falls as 1/Cc when Cc is raised by 1 %, and z1 "
        "the one that falls as 1/Cgd of M1, each within 0.5 of that sensitivity. The inner loop's margin is the "
        "distance of its phase from -180 deg at each crossing of 1, the smallest taken.",
        "",
        "## Predictions against simulation",
        "",
        "The simulated p2 and z2 are read from a rational fit (vector fitting, at most 12 poles) of the loop gain "
        "that each loop run wrote. The simulated p2 is the fitted pole nearest to the model's p2, and the simulated "
        "z2 the fitted zero nearest to the model's z2. The roots are paired by nearness rather than picked again by "
        "the doublet rule, because the rule is knife-edged where a pole pair and a zero pair lie about 10 % "
        "apart. In the static cell, at tt, 0.1 mA and 100 pF, a complex pole pair at 2.9 MHz and a complex zero "
        "pair at 3.1 MHz were 9.6 % apart in the model and 10.1 % apart in the fit, so the rule dropped them in "
        "one and kept them in the other, although the two sets of roots lay within 3 % of each other. The "
        "tolerances are 10 deg on phase margin, 3 dB on A0 and PSRR at 10 kHz, and 30 % on UGF, p2 and z2.",
        "",
    ]
    rows = []
    worst = {kind: (0.0, "") for kind in model.TOLERANCES}
    for case in cases:
        found = case["simulated"]
        where = f"{case['corner']} {case['iload_ma']:g} mA {case['cload_pf']:g} pF"
        cells = [case["corner"], f"{case['iload_ma']:g}", f"{case['cload_pf']:g}"]
        for kind in ("a0_db", "ugf_hz", "pm_deg", "p2_hz", "z2_hz", "psrr_10k_db"):
            error, inside = model.within(kind, case.get(kind), found.get(kind))
            show = hertz if kind.endswith("_hz") else (lambda value: number(value, 4))
            cells.append(f"{show(case.get(kind))} / {show(found.get(kind))}" + ("" if inside else " (miss)"))
            if error is not None and abs(error) > abs(worst[kind][0]):
                worst[kind] = (error, where)
        cells.append(f"{number(case['psrr_1meg_db'])} / {number(found.get('psrr_1meg_db'))}")
        rows.append(cells)
    lines += [table(("corner", "ILOAD (mA)", "CLOAD (pF)", "A0 (dB)", "UGF", "PM (deg)", "p2", "z2",
                     "PSRR 10 kHz (dB)", "PSRR 1 MHz (dB)"), rows), ""]
    lines += ["Each cell gives the model's figure, then the simulated one. The worst error of each kind is listed "
              "below.", ""]
    lines += [table(("figure", "tolerance", "worst error", "where"), [
        (kind, f"{tolerance:g}" + (" (relative)" if form == "ratio" else ""),
         f"{error:+.1%}" if form == "ratio" else f"{error:+.2f}", where)
        for kind, (form, tolerance) in model.TOLERANCES.items() for error, where in [worst[kind]]]), ""]
    far = max(cases, key=lambda case: abs(model.within("z2_hz", case["z2_hz"], case["simulated"].get("z2_hz"))[0]
                                          or 0))
    lines += [
        f"The largest z2 error, at {far['corner']} {far['iload_ma']:g} mA {far['cload_pf']:g} pF, is that of a zero "
        f"{far['z2_hz'] / far['ugf_hz']:.0f} times above the UGF, where it has no weight in the phase margin. Out "
        "there several zeros and poles of both the model and the fit lie within a factor of two of each other, so "
        "pairing by nearness is loose, and a miss of z2 there says more about the pairing than about the circuit. "
        "Above 100 MHz the model's loop gain also falls below the simulated one at 0.1 mA with 100 pF (by 10 dB at "
        "300 MHz at tt, in the static cell as well), so a zero out there is not resolved by either.",
        "",
        "The model has no parasitics of the layout, so its figures stand for the schematic netlist. The tables "
        "describe each finger as extraction writes it, while the schematic netlist writes a device as one "
        "instance of nf fingers, so small differences of bias between the two are expected.",
        "",
        "## Poles, zeros and the inner loop",
        "",
    ]
    rows = [(case["corner"], f"{case['iload_ma']:g}", f"{case['cload_pf']:g}", hertz(case["p1_hz"]),
             hertz(case["p2_hz"]), hertz(case["p3_hz"]),
             hertz(case["z1_hz"]) + (" (right)" if case["z1_right_half"] else ""),
             hertz(case["z2_hz"]) + (" (right)" if case["z2_right_half"] else ""),
             "yes" if case["apart"] else "no", number(case["inner_pm_deg"]), hertz(case["inner_ugf_hz"]))
            for case in cases]
    lines += [table(("corner", "ILOAD (mA)", "CLOAD (pF)", "p1", "p2", "p3", "z1", "z2", "poles 10 times apart",
                     "inner PM (deg)", "inner UGF"), rows), ""]
    least = [case["z2_hz"] for case in cases if case["iload_ma"] == 0.1 and case["z2_hz"] is not None]
    lines += [
        "A zero marked (right) lies in the right half plane. At 0.1 mA Rc is close to 1/gm1, so the zero of Rc "
        f"and Cc moves far out (between {hertz(min(least))} and {hertz(max(least))} where it is named) and at some "
        "corners into the right half plane, where it meets the feedforward zero of Cgd1. The "
        "inner loop (the Miller loop through Rc and Cc, with the regulation loop open) keeps at least "
        f"{min(case['inner_pm_deg'] for case in cases if case['inner_pm_deg'] is not None):.0f} deg of margin "
        "over every load, CLOAD and corner.",
        "",
    ]
    lines += dynamic_section(design, built, cases, dynamic, commit)
    lines += [
        "## Expressions of the paper",
        "",
        "Expressions 5 to 8 of \"Internally compensated LDO regulator based on the Cascoded FVF\" (section 3) are "
        "evaluated as printed with the same operating points, with R_B1, R_B2 and R_B3 taken as the output "
        "resistances of MB2, MB7 and MB3. Expression 3 is evaluated with the model's UGF, p2 and z2, and "
        "expression 4 with the model's A0, z1, z2 and p2 at the model's UGF, where a loop gain is 1. The "
        "expressions are compared with the model where its poles are at least 10 times apart, and they must "
        "agree within 20 % there.",
        "",
    ]
    apart = [f"{case['corner']} {case['iload_ma']:g} mA {case['cload_pf']:g} pF" for case in cases if case["apart"]]
    apart_text = ", ".join(apart) if apart else "at no corner, load or CLOAD"
    rows = []
    for case in cases:
        if case["corner"] != "tt" and not case["apart"]:
            continue
        cells = [case["corner"], f"{case['iload_ma']:g}", f"{case['cload_pf']:g}", "yes" if case["apart"] else "no"]
        for name in ("z1", "z2", "p1", "p2"):
            error = case[f"paper_{name}_error"]
            cells.append(f"{hertz(case[f'paper_{name}_hz'])} / {hertz(case[f'{name}_hz'])}"
                         + ("" if error is None else f" ({error:+.0%})"))
        cells.append(f"{number(case.get('paper_pm_deg'))} / {number(case['pm_deg'])}")
        cells.append(number(case.get("paper_gain_at_ugf")))
        rows.append(cells)
    lines += [table(("corner", "ILOAD (mA)", "CLOAD (pF)", "apart", "z1 (5)", "z2 (6)", "p1 (7)", "p2 (8)", "PM (3) (deg)",
                     "gain of (4) at UGF"), rows), ""]
    lines += [
        "Each cell gives the expression, then the model, at tt and at every other corner, load and CLOAD where "
        f"the poles are 10 times apart ({apart_text}). Where they are, expressions 5, 7 and 8 miss the model by "
        "far more than 20 %, and so does expression 6 at 0.1 mA, so the tool uses the model throughout. The "
        "causes are these.",
        "",
        "- Expression 5 takes gm1/Cgd1 alone. In this cell the zero of Cgd1 meets the zero of Rc and Cc, and the "
        "two share their sensitivity to both capacitances.",
        "- Expression 6 leaves out the 1/gm1 that the output node puts in series with Rc. With Rc = 1/gm1 at the "
        "minimum load (expression 2) the two cancel, which pushes the zero out by an order of magnitude. At 10 mA, "
        "where Rc is far above 1/gm1, the expression holds within a few per cent.",
        "- Expression 7 is dimensionally inconsistent as printed. A pure number is added to ro3 and ro2, and two "
        "resistances are multiplied, so the result is not a frequency.",
        "- Expression 8 takes the resistance of the output node with Cc left out. The Miller loop ties the output "
        "to gm1 through Cc, which moves the output pole up to about gm1/CLOAD (pole splitting). With the dynamic "
        "biasing the model's p2 is no longer the output pole but a pole pair of the mirror path near the UGF "
        "(see Dynamic biasing), which the expression does not describe.",
        "- Expression 4 has no dominant pole, so its gain never falls to 1 and it cannot give a UGF.",
        expression_3_text(cases),
        "",
        "## Faults",
        "",
        "Each fault of the specification is planted in the model as it would be built. Rc from expression 2 at "
        "the maximum load is 1/gm1 at 10 mA at tt, scaled with the resistor corner. A shorted Rc joins its two "
        "nets. Half the pass fingers halve M1, and the bias is found again. Phase margins are the worst over both "
        "CLOAD values at 0.1 mA, and load regulation comes from the bias at 0.1 mA and 10 mA.",
        "",
    ]
    rows = [(fault["corner"], number(fault["pm_deg"]),
             f"{number(fault['rc_max_load_pm_deg'])} ({fault['rc_max_load_pm_deg'] - fault['pm_deg']:+.1f})",
             f"{number(fault['rc_short_pm_deg'])} ({fault['rc_short_pm_deg'] - fault['pm_deg']:+.1f})",
             f"{number(fault['half_pass_pm_deg'])} ({fault['half_pass_pm_deg'] - fault['pm_deg']:+.1f})",
             f"{fault['load_reg_mv_per_ma']:.4f}",
             f"{fault['half_pass_load_reg_mv_per_ma']:.4f} "
             f"({fault['half_pass_load_reg_mv_per_ma'] - fault['load_reg_mv_per_ma']:+.4f})")
            for fault in faults]
    lines += [table(("corner", "PM at 0.1 mA (deg)", "Rc at maximum load", "Rc shorted", "half the pass fingers",
                     "load regulation (mV/mA)", "with half the pass fingers"), rows), ""]
    shorted = [fault["pm_deg"] - fault["rc_short_pm_deg"] for fault in faults]
    max_load = [fault["pm_deg"] - fault["rc_max_load_pm_deg"] for fault in faults]
    half = [fault["half_pass_load_reg_mv_per_ma"] - fault["load_reg_mv_per_ma"] for fault in faults]
    lowest = min(min(fault["rc_max_load_pm_deg"], fault["rc_short_pm_deg"], fault["half_pass_pm_deg"])
                 for fault in faults)
    lines += [
        f"In the model, a shorted Rc lowers the phase margin at 0.1 mA by {min(shorted):.1f} to {max(shorted):.1f} "
        f"deg, against {MEASURED_RC_SHORT_DEG[0]} to {MEASURED_RC_SHORT_DEG[1]} deg measured after extraction by "
        f"the sign-off of the static cell, before the dynamic biasing. Rc at the maximum load lowers it by "
        f"{min(max_load):.1f} to "
        f"{max(max_load):.1f} deg, against {MEASURED_RC_MAX_LOAD_DEG[0]} to {MEASURED_RC_MAX_LOAD_DEG[1]} deg "
        f"measured, and half the pass fingers raise load regulation by {min(half):.4f} to "
        f"{max(half):.4f} mV/mA, against {MEASURED_HALF_PASS_MV_PER_MA[0]} to {MEASURED_HALF_PASS_MV_PER_MA[1]} "
        f"mV/mA measured. The lowest phase margin of any fault at any corner is {lowest:.1f} deg, above the 45 deg "
        "limit, and the highest load regulation is "
        f"{max(fault['half_pass_load_reg_mv_per_ma'] for fault in faults):.3f} mV/mA against 0.5 mV/mA. The model "
        "therefore expects none of the three rows (pm_0p1ma for the two faults of Rc, load_regulation for half the "
        "pass fingers) to catch its fault. LVS catches the two layout faults, and the check of Rc·gm1 at 0.1 mA "
        "(`python -m icecap.rc_check`) catches fault 1.",
        "",
    ]
    return "\n".join(lines)


if __name__ == "__main__":
    main()
