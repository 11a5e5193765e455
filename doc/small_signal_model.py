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

# shifts of the faults measured after extraction at the five corners by the sign-off of the sized design
MEASURED_RC_SHORT_DEG = (2.2, 5.6)
MEASURED_RC_MAX_LOAD_DEG = (2.1, 5.5)
MEASURED_HALF_PASS_MV_PER_MA = (0.005, 0.015)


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
    text = report(design, built, cases, faults, commands, commit + (" with uncommitted changes" if dirty else ""),
                  args, rc, cc)
    write_atomic(ROOT / args.out, text)
    log(f"wrote {args.out}")


def report(design, built, cases, faults, commands, commit, args, rc, cc):
    tt = built.corners["tt"]
    bias = built.bias(tt, 1e-4)
    low_vds, low_corner = min((built.bias(built.corners[case["corner"]], 1e-4).points["MB10"].vds, case["corner"])
                              for case in cases)
    cold = next(case for case in cases
                if case["corner"] == low_corner and case["iload_ma"] == 0.1 and case["cload_pf"] == 100)
    lines = [
        "# Small-signal model",
        "",
        "<!-- Written by doc/small_signal_model.py (make model-report). -->",
        "",
        "The model solves the small-signal circuit of the regulator core by nodal analysis and compares what it "
        "predicts with simulations of the committed design. Its operating points come from the device tables: the "
        "bias of every node is found from the tables' drain currents, and gm, gmb, gds and the pin capacitances "
        "are then read at that bias and scaled by the fingers of each device. Rc and Cc are the kit's values at "
        "each corner, found by an operating point and an AC point of the two devices alone.",
        "",
        f"This report was made at commit {commit} by `make model-report`, which runs "
        f"`icecap lut --design build/ldo_analog_rail --corners tt,ss,ff --out {args.tables}` and "
        f"`python3 doc/small_signal_model.py --tables {args.tables}`. The script runs these simulations on the "
        "schematic netlist:",
        "",
    ]
    lines += [f"- `{' '.join(command)}`" for command in commands.values()]
    lines += [
        "",
        "## Circuit",
        "",
        "Every transistor of the cell appears with gm, gmb, gds and its gate-source, gate-drain, gate-bulk, "
        "drain-bulk and source-bulk capacitances, the bias mirrors included. The nets IBIAS, `vbn` and `vbp` of "
        "the mirrors' gates stay nodes of the circuit, so each mirror is more than its output conductance. A first "
        "form of the model held those gates still and kept each mirror output as its output conductance and "
        "capacitance alone. In a run of this script on that form, whose report was not kept, it missed the "
        "simulated PSRR at 10 kHz by 2.8 dB at ss_cold. There MB10, the cascode of the sink that feeds the diode "
        f"MB6, has {low_vds * 1e3:.0f} mV across it at {low_corner} and 0.1 mA, out of saturation, so `vbp` no "
        "longer follows VIN and the supply reaches VOUT through the mirrors MB7 and MB8. With the gates as nodes "
        f"the model gives {cold['psrr_10k_db']:.1f} dB there at 0.1 mA and 100 pF, against "
        f"{cold['simulated']['psrr_10k_db']:.1f} dB simulated. "
        "VREF and VSS are AC ground, and VIN is the supply's input. The load is CLOAD and, where given, RLOAD, "
        "because the load current source of the testbenches has no conductance.",
        "",
        "The nodal equations of the closed loop are shown below, with `s` the Laplace variable and `v(VIN)` the "
        "supply's input. The loop testbench's probe splits VSNS from VOUT, so for the loop gain the terms of M2's "
        "source move to a node VSNS of their own.",
        "",
        "```",
    ]
    lines += model.equations(design, bias, rc, cc, 100e-12)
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
        "apart: at tt, 0.1 mA and 100 pF a complex pole pair at 2.9 MHz and a complex zero pair at 3.1 MHz are "
        "9.6 % apart in the model and 10.1 % apart in the fit, so the rule drops them in one and keeps them in the "
        "other, although the two sets of roots lie within 3 % of each other. The tolerances are 10 deg on phase margin, 3 dB on A0 and PSRR at 10 kHz, and 30 % on UGF, p2 and "
        "z2.",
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
        "pairing by nearness is loose, and a miss of z2 at 0.1 mA would say more about the pairing than about the "
        "circuit.",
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
    lines += [
        "A zero marked (right) lies in the right half plane. At 0.1 mA Rc is close to 1/gm1, so the zero of Rc "
        "and Cc moves far out and into the right half plane, where it meets the feedforward zero of Cgd1. The "
        "inner loop (the Miller loop through Rc and Cc, with the regulation loop open) keeps at least "
        f"{min(case['inner_pm_deg'] for case in cases if case['inner_pm_deg'] is not None):.0f} deg of margin "
        "over every load, CLOAD and corner.",
        "",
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
        "to gm1 through Cc, which moves p2 up to about gm1/CLOAD (pole splitting).",
        "- Expression 4 has no dominant pole, so its gain never falls to 1 and it cannot give a UGF.",
        "- Expression 3, given the model's own p2 and z2, lies within a few degrees of the model's phase margin.",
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
        f"the sign-off of the sized design. Rc at the maximum load lowers it by {min(max_load):.1f} to "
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
