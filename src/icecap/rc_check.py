"""Check of Rc against gm1 at the least load"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from icecap import spice
from icecap.spice import SpiceError

TOLERANCE = 0.1
CORNER = "tt"
PASS_DEVICE = "xm1"
RESISTOR = "xrc"
TEST_NODE = "rt"

DECK = """operating point of {name} at the least load, and its Rc apart
vin VIN 0 {vdd}
vref VREF 0 1.2
ibias VIN IBIAS 2u
iload VOUT 0 {load}
xdut VIN VOUT VOUT VREF IBIAS 0 {name}
{resistor}
vrc {test}_p 0 1.205
.control
op
print @m.xdut.{device}.msky130_fd_pr__pfet_01v8[gm]
print -0.01/i(vrc)
.endc
.end
"""


class CheckError(Exception):
    """A check that cannot be made; the message is one line."""


def judge(rc_ohm, gm1_s):
    """Rc·gm1 and whether it lies within TOLERANCE of 1."""
    for name, value in (("Rc", rc_ohm), ("gm1", gm1_s)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise CheckError(f"{name} is {value!r}, not a positive number")
    product = rc_ohm * gm1_s
    return product, abs(product - 1) <= TOLERANCE


def resistor_lines(netlist):
    """The element lines of Rc from a netlist, moved onto test nodes between rt_p and rt_n."""
    lines = [line for line in Path(netlist).read_text().splitlines() if re.match(rf"{RESISTOR}(_\w+)?\s", line, re.I)]
    if not lines:
        raise CheckError(f"{netlist}: no Rc element (X{RESISTOR[1:].capitalize()}) in the netlist")
    moved = []
    for line in lines:
        words = line.split()
        if len(words) < 5:
            raise CheckError(f"{netlist}: Rc line cannot be read: {line}")
        name, nodes, rest = words[0], words[1:4], words[4:]
        renamed = [{"VOUT": f"{TEST_NODE}_p", "vc": f"{TEST_NODE}_n", "VSS": "0"}.get(node, f"{TEST_NODE}_{node}")
                   for node in nodes]
        moved.append(" ".join([f"{name}_test", *renamed, *rest]))

    # hold the far end 10 mV below, about the 1.2 V that Rc sits at in the cell with no current
    moved.append(f"vrn {TEST_NODE}_n 0 1.195")
    return "\n".join(moved)


def measure(folder, netlist, name, load):
    """gm1 in S and Rc in ohm at a load at tt, from one ngspice operating point."""
    corner = spice.corners()[CORNER]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.format(name=name, vdd=corner.vdd, load=load, resistor=resistor_lines(netlist),
                       test=TEST_NODE, device=PASS_DEVICE)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "run.sp").write_text(spice.compose(folder / "deck.sp", netlist, corner))
    log = spice.batch(folder, "run.sp", f"Rc and gm1 of {name}")
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(@m\.\S+\[gm\]|-0\.01/i\(vrc\))\s*=\s*(\S+)", line)
        if match:
            values["gm" if match[1].startswith("@") else "rc"] = float(match[2])
    if set(values) != {"gm", "rc"}:
        raise CheckError(f"{folder / 'run.log'}: no gm of M1 or no Rc in the output")
    return values["gm"], values["rc"]


def least_load(folder):
    """The least load in A that icecap size designed the folder's design at, from its prediction.json."""
    path = Path(folder) / "prediction.json"
    if not path.is_file():
        raise CheckError(f"{path}: missing, so the least load is not known; give --iload")
    try:
        loads = json.loads(path.read_text())["conditions"]["iload_a"]
        load = min(float(value) for value in loads)
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{path}: no least load in conditions.iload_a ({type(error).__name__})") from None
    if not math.isfinite(load) or load <= 0:
        raise CheckError(f"{path}: least load {load!r} is not a positive number")
    return load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m icecap.rc_check",
                                     description="Rc against 1/gm1 of M1 at the least load on a built netlist")
    parser.add_argument("folder", help="design folder holding NAME.spice, such as build/ldo_analog_rail")
    parser.add_argument("--name", default="ldo_analog_rail", help="cell name")
    parser.add_argument("--iload", type=float, help="least load in A (default: that of the folder's prediction.json)")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    netlist = folder / f"{args.name}.spice"
    try:
        if not netlist.is_file():
            raise CheckError(f"{netlist}: no such netlist")
        load = args.iload if args.iload is not None else least_load(folder)
        if not math.isfinite(load) or load <= 0:
            raise CheckError(f"--iload {load!r}: not a positive load")
        gm1, rc = measure(folder / "rc_check", netlist, args.name, load)
        product, inside = judge(rc, gm1)
    except (CheckError, SpiceError) as error:
        print(f"rc_check: {error}", file=sys.stderr)
        return 2
    print(f"rc_check: gm1 {gm1 * 1e3:.4g} mS at {load * 1e3:g} mA, Rc {rc:.4g} ohm at {CORNER}")
    if inside:
        print(f"rc_check: Rc·gm1 is {product:.3f}, within {TOLERANCE:.0%} of 1")
        return 0
    print(f"rc_check: Rc·gm1 is {product:.3f}, outside {TOLERANCE:.0%} of 1")
    return 1


if __name__ == "__main__":
    sys.exit(main())
