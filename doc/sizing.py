"""Compensation study of the sized design, written into doc/sizing.md"""

import argparse
import json
import re
import subprocess
import sys
import textwrap
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from icecap import design as record  # noqa: E402
from icecap import netlist, size, spec as specification, spice  # noqa: E402

FOLDER = ROOT / "build" / "ldo_analog_rail"
RUNS = Path("build/sizing-study")
CONFIG = ROOT / "signoff" / "ldo_analog_rail.toml"
CORNERS = ("ss_hot", "ff_hot")
CLOADS = ("0", "100p")
BENCHES = {"loop": "0.1m", "load_step": None, "psrr": "10m"}
FIGURES = [("loop", "pm_deg", "PM at 0.1 mA (deg)", 1), ("load_step", "undershoot_mv", "undershoot (mV)", 1),
           ("load_step", "overshoot_mv", "overshoot (mV)", 1), ("psrr", "psrr_10k_db", "PSRR 10 kHz (dB)", 1),
           ("psrr", "psrr_1meg_db", "PSRR 1 MHz (dB)", 1)]


def log(text):
    print(f"study: {text}", file=sys.stderr, flush=True)


def variants(design, sizer):
    """Each variant's name, words and devices: Rc swept with Cc held, then Cc swept with Rc held."""
    rc, cc = design.device("Rc"), design.device("Cc")
    m1 = design.device("M1")
    nominal = json.loads((FOLDER / "prediction.json").read_text())["rc"]["rc_ohm"]
    at_full_load = 1 / sizer.gm_pass(sizer.typical, m1, sizer.loads[1])
    swap = lambda name, device: [device if item.name == name else item for item in design.devices]
    found = [("rc_zero", "Rc shorted (0 ohm)", None)]
    for name, words, ohms in (("rc_full_load", "Rc = 1/gm1 at 10 mA", at_full_load),
                              ("rc_half", "Rc halved", nominal / 2), ("rc_nominal", "Rc as sized", nominal),
                              ("rc_twice", "Rc doubled", nominal * 2)):
        drawn = sizer.rc_device(ohms)
        found.append((name, f"{words} ({ohms:.0f} ohm: {drawn.parallel} x {drawn.l:g} um)", swap("Rc", drawn)))
    for name, words, count in (("cc_half", "Cc halved", cc.parallel // 2), ("cc_twice", "Cc doubled", cc.parallel * 2)):
        found.append((name, f"{words} ({count} units)", swap("Cc", replace(cc, parallel=count))))
    return found, rc


def configuration(folder):
    """A copy of the sign-off configuration that simulates the variant's schematic netlist alone."""
    text = CONFIG.read_text().split("[[fault]]")[0]
    text = re.sub(r"\[\[rebuilt\]\][^\[]*", "", text)
    text = re.sub(r"^(layout|lef|parasitics) = .*\n", "", text, flags=re.M)
    text = text.replace("build/ldo_analog_rail/ldo_analog_rail.spice", f"{folder}/ldo_analog_rail.spice")
    path = ROOT / folder / "cfg.toml"
    path.write_text(text)
    return path


def build(name, devices, base):
    folder = RUNS / name
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    if devices is None:
        # a short in place of Rc, which no kit device draws, on a copy of the nominal netlist
        text = (ROOT / RUNS / "rc_nominal" / "ldo_analog_rail.spice").read_text()
        text = re.sub(r"^XRc\b.*$", "Rrc_short VOUT vc 1m", text, flags=re.M)
        (ROOT / folder / "ldo_analog_rail.spice").write_text(text)
    else:
        sizes = replace(base, devices=devices)
        record.write_atomic(ROOT / folder / "sizes.toml", record.text(sizes, ["study variant, written by doc/sizing.py"]))
        netlist.main(argparse.Namespace(folder=str(ROOT / folder)))
    return configuration(folder)


def simulate(name, config, jobs):
    for bench, load in BENCHES.items():
        command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--schematic", "--samples", "0",
                   "--corner", ",".join(CORNERS), "--out", str(RUNS / name / "out" / bench), "-j", str(jobs)]
        if load:
            command[4:4] = ["--at", f"iload={load}"]
        log(" ".join(command))

        # signoff sim exits 1 on a missed row, so every run's figures are read from the runs themselves
        subprocess.run(command, cwd=ROOT, check=False, stdout=subprocess.DEVNULL)


def figures(name, bench, corner, cload):
    load = BENCHES[bench]
    parts = [corner, f"cload_{cload}"] + ([f"iload_{load}"] if load else [])
    folder = ROOT / RUNS / name / "out" / bench / "spec" / bench / "_".join(parts)
    post = folder / "post.log"
    if not post.is_file():
        raise SystemExit(f"study: {folder} has no post.log; the run did not finish")
    return spice.figures(post.read_text(), str(post))


def worst(name, bench, figure, corner):
    values = [figures(name, bench, corner, cload)[figure] for cload in CLOADS]
    return min(values) if figure.startswith(("pm", "psrr")) else max(values)


def reading(value):
    """Sentences that compare each variant with the design as sized, from the simulated figures."""
    pm = lambda name: value(name, "loop", "pm_deg", "ff_hot")
    under = lambda name: value(name, "load_step", "undershoot_mv", "ss_hot")
    over = lambda name: value(name, "load_step", "overshoot_mv", "ss_hot")
    psrr = lambda name, figure="psrr_10k_db": value(name, "psrr", figure, "ss_hot")
    return "\n\n".join(textwrap.fill(text, 118) for text in [
        f"Rc buys phase margin at 0.1 mA and little else. At ff_hot the design as sized has {pm('rc_nominal'):.1f} deg. "
        f"Shorting Rc gives {pm('rc_zero'):.1f} deg, Rc sized at 10 mA {pm('rc_full_load'):.1f} deg, half of Rc "
        f"{pm('rc_half'):.1f} deg and twice Rc {pm('rc_twice'):.1f} deg. None of them comes near the 45 deg limit, "
        "which is why the phase-margin row cannot catch an Rc fault and the Rc·gm1 check stands beside it. "
        f"The load-step undershoot at ss_hot stays between {min(under(name) for name in RC):.1f} and "
        f"{max(under(name) for name in RC):.1f} mV over the Rc variants, and PSRR at 10 kHz "
        + span([psrr(name) for name in RC], "dB") + ".",
        f"Cc sets the phase margin and the load step against each other. Halving Cc lowers the phase margin at ff_hot "
        f"to {pm('cc_half'):.1f} deg and the undershoot at ss_hot to {under('cc_half'):.1f} mV "
        f"(overshoot {over('cc_half'):.1f} mV); doubling it raises the phase margin to {pm('cc_twice'):.1f} deg and the "
        f"undershoot to {under('cc_twice'):.1f} mV (overshoot {over('cc_twice'):.1f} mV), against "
        f"{under('rc_nominal'):.1f} and {over('rc_nominal'):.1f} mV as sized. PSRR at 10 kHz moves from "
        f"{psrr('cc_half'):.1f} to {psrr('cc_twice'):.1f} dB over the three values of Cc, and PSRR at 1 MHz from "
        f"{psrr('cc_half', 'psrr_1meg_db'):.1f} to {psrr('cc_twice', 'psrr_1meg_db'):.1f} dB.",
    ])


def span(values, unit):
    low, high = min(values), max(values)
    if f"{low:.1f}" == f"{high:.1f}":
        return f"is {low:.1f} {unit} for every one of them"
    return f"lies between {low:.1f} and {high:.1f} {unit}"


RC = ("rc_zero", "rc_full_load", "rc_half", "rc_nominal", "rc_twice")


def commit():
    """The commit that the study ran on, and whether the tree had changes beside it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return f"commit {head or 'unknown'}" + (" with uncommitted changes" if dirty else "")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/sizing.md")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args()

    base = record.load(FOLDER / "sizes.toml")
    spec = specification.load(ROOT / "specs" / "ldo_analog_rail.toml")
    corners = spice.corners(ROOT / "signoff" / "ldo_analog_rail.limits.toml")
    chosen = size.choices(spec)
    tables = size.Tables(ROOT / "build" / "lut", corners, {chosen[key] for key in chosen if key.endswith("_l")})
    sizer = size.Sizer(spec, tables, corners, ROOT / RUNS / "sizer")
    found, _ = variants(base, sizer)

    # the nominal netlist first, since the shorted Rc is an edit of it
    found.sort(key=lambda item: item[2] is None)
    for name, words, devices in found:
        log(f"{name}: {words}")
        simulate(name, build(name, devices, base), args.jobs)

    order = ["rc_zero", "rc_full_load", "rc_half", "rc_nominal", "rc_twice", "cc_half", "cc_twice"]
    words = {name: text for name, text, _ in found}
    sections = []
    for corner in CORNERS:
        rows = [[words[name]] + [f"{worst(name, bench, figure, corner):.{digits}f}" for bench, figure, _, digits in FIGURES]
                for name in order]
        sections.append(f"### {corner}\n\n" + table(["variant"] + [label for _, _, label, _ in FIGURES], rows))
    Path(args.out).write_text(TEMPLATE.format(reading=reading(lambda name, bench, figure, corner: worst(name, bench, figure, corner)),
        cc=f"{base.device('Cc').w:g} x {base.device('Cc').l:g} um", count=base.device('Cc').parallel, corners=" and ".join(CORNERS),
        tables="\n\n".join(sections),
        command=f"python doc/sizing.py -j {args.jobs}", commit=commit()) + "\n")
    log(f"wrote {args.out}")


TEMPLATE = """# Compensation study of ldo_analog_rail

This note shows what Rc and Cc each buy in the sized design. Every variant changes one element of the sizes that
`icecap size` wrote and keeps the rest, and is simulated on its schematic netlist with the loop, load_step and
psrr testbenches of the sign-off configuration. Rc is drawn from res_xhigh_po segments as the sizer draws it,
except the short, which is a 1 mohm resistor in place of Rc. Cc keeps its unit ({cc}) and changes its count
from {count}.

Each figure is the worse of the two CLOAD values (0 and 100 pF) at the corner named. The corners are the two
where the sized design comes closest to its limits: the phase margin at 0.1 mA is lowest at ff_hot, and the
load step and PSRR at 10 kHz are worst at ss_hot. The limits are at least 45 deg, at most 150 mV, at least 40 dB
and, as a stretch row, at least 20 dB.

{tables}

## Reading the tables

{reading}

The tables come from `{command}` (`make sizing-study`) at {commit}, run on the design that `make design` sizes
from the specification. Every run is kept under build/sizing-study.
"""

if __name__ == "__main__":
    main()
