"""Running testbenches with ngspice"""

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from icecap import pdk
from icecap.design import read_toml

LIMITS = Path("signoff/ldo_analog_rail.limits.toml")
PASSIVE_CORNERS = ("nom", "high", "low")

# Iteration counts of ngspice, written out so that a run never depends on a wall clock
ITERATIONS = ".options itl1=100 itl2=50 itl4=10"

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*error\b|\berror:|simulation\(s\) aborted", re.IGNORECASE)


class SpiceError(Exception):
    """A run that failed or lacks a figure; the message is one line."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def corners(path=LIMITS):
    """The corner table of the locked limits, {name: Corner}."""
    path = Path(path)
    table = read_toml(path, SpiceError)

    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "nom"), entry.get("cap", "nom"))
        except KeyError as error:
            raise SpiceError(f"{path}: a corner has no {error.args[0]}") from None
        if corner.res not in PASSIVE_CORNERS or corner.cap not in PASSIVE_CORNERS:
            raise SpiceError(f"{path}: corner {corner.name} has res {corner.res}, cap {corner.cap}")
        found[corner.name] = corner
    if not found:
        raise SpiceError(f"{path}: no corners")
    return found


def _section(library, process):
    """Lines of one `.lib` section of the combined library."""
    lines = library.read_text().splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".lib", process]:
            start = index + 1
        elif start is not None and words[:2] == [".endl", process]:
            return lines[start:index]
    raise SpiceError(f"{library}: no section {process}")


def header(corner):
    """Model lines of a corner: the files of its section included directly, with the corner's passives."""
    library = pdk.tech("combined", "sky130.lib.spice")
    folder = library.parent
    rescap = f"res_{'typical' if corner.res == 'nom' else corner.res}__cap_{'typical' if corner.cap == 'nom' else corner.cap}"

    lines = [f"* models of corner {corner.name}"]
    for line in _section(library, corner.process):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() != ".include":
            lines.append(line.strip())
            continue

        # swap the nominal passives of the section for the corner's
        name = words[1].strip("\"'")
        name = name.replace("parameters_res_nom", f"parameters_res_{corner.res}")
        name = name.replace("parameters_cap_nom", f"parameters_cap_{corner.cap}")
        name = name.replace("res_typical__cap_typical", rescap)
        path = folder / name
        if not path.is_file():
            raise SpiceError(f"{path}: not in the kit, needed by corner {corner.name}")
        lines.append(f".include {path}")

    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    return "\n".join(lines) + "\n"


def figures(text, source="output"):
    """`name = value` lines of a run's output as floats."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            raise SpiceError(f"{source}: {name} = {value} is not a number") from None
    return found


def _failure(text):
    for line in text.splitlines():
        if FAILURE.search(line):
            return line.strip()
    return None


def batch(folder, deck, what, on_line=None):
    """Run ngspice on a deck in its folder and return the output, which is kept in DECK.log beside it.

    Each line of output is passed to `on_line` as it comes. A run that exits non-zero or prints an error raises
    SpiceError naming `what`.
    """
    # run ngspice in the folder, so that its .spiceinit and the deck's data files are found there
    folder = Path(folder)
    lines = []
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True)
    for line in process.stdout:
        lines.append(line)
        if on_line:
            on_line(line)
    status = process.wait()
    log = "".join(lines)
    path = folder / f"{Path(deck).stem}.log"
    path.write_text(log)
    cause = _failure(log)
    if status != 0 or cause:
        raise SpiceError(f"{what}: ngspice failed ({cause or f'exit {status}'}), see {path}")
    return log


def compose(deck, netlist, corner, params=None, seed=1):
    """The text of a run: the deck's title, the corner, the cell, the deck, then the parameters.

    The parameters stand after the deck's own lines, before its .end, because ngspice takes the last .param of a
    name, so a run overrides a default that the deck gives.
    """
    deck = Path(deck)
    try:
        title, *body = deck.read_text().splitlines()
    except FileNotFoundError:
        raise SpiceError(f"{deck}: missing") from None
    except ValueError:
        raise SpiceError(f"{deck}: empty") from None
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"{netlist}: missing")

    lines = [title, header(corner).rstrip("\n"), ITERATIONS, f".options seed={seed}", f".include {netlist.resolve()}"]
    lines += body
    end = next((index for index in range(len(lines) - 1, -1, -1) if lines[index].strip().lower() == ".end"),
               len(lines))
    lines[end:end] = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(lines) + "\n"


def run(deck, netlist, corner, folder, params=None, post=None, expect=()):
    """Run a deck in its own folder and return its figures, those of the post included.

    post is the argument list of a command that reads the folder, such as
    ["python3", "-m", "icecap.measure", "loop"]; the folder is added as its last argument.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(compose(deck, netlist, corner, params))

    log = batch(folder, "run.sp", f"{deck} at {corner.name}")
    found = figures(log, f"{folder / 'run.log'}")

    if post:
        command = [sys.executable if post[0] == "python3" else post[0], *post[1:], str(folder)]
        result = subprocess.run(command, capture_output=True, text=True)
        (folder / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            reason = (result.stderr.strip().splitlines() or [f"exit {result.returncode}"])[-1]
            raise SpiceError(f"{deck} at {corner.name}: {reason}")
        found.update(figures(result.stdout, f"{folder / 'post.log'}"))

    missing = [name for name in expect if name not in found]
    if missing:
        raise SpiceError(f"{deck} at {corner.name}: no {', '.join(missing)} in the output, see {folder}")
    return found


def read_raw(path, points=None):
    """Vectors of a binary ngspice raw file and its header fields, ({name: array}, {field: text}).

    Vectors of a complex plot are complex. A file that is cut short, or holds other than `points` points, raises
    SpiceError.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SpiceError(f"{path}: missing") from None
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise SpiceError(f"{path}: not a binary raw file")

    # header fields, then the variable list
    lines = head.decode(errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [entry.split()[1] for entry in lines[number + 1:] if len(entry.split()) >= 3]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        length = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: header has no variable or point count") from None
    if len(names) != count:
        raise SpiceError(f"{path}: header names {len(names)} variables, counts {count}")
    if points is not None and length != points:
        raise SpiceError(f"{path}: {length} points, expected {points}")

    # a complex plot stores each value as two doubles
    complex_plot = "complex" in fields.get("Flags", "")
    width = 2 if complex_plot else 1
    if len(body) != 8 * width * count * length:
        raise SpiceError(f"{path}: {len(body)} bytes of data, expected {8 * width * count * length}")
    values = np.frombuffer(body, dtype="<f8").reshape(length, count * width)
    if complex_plot:
        values = values[:, 0::2] + 1j * values[:, 1::2]

    vectors = {name: values[:, index].copy() for index, name in enumerate(names)}
    return vectors, fields
