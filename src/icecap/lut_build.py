"""Building the device tables with ngspice"""

import multiprocessing
import os
import re
import shlex
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from icecap import lut, lut_check, pdk, spice
from icecap.lut import Grid, LutError

ROOT = Path(__file__).resolve().parents[2]

# Operating-point figures of ngspice saved at every point of a sweep
SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css",
         "cgso", "cgdo", "cgbo", "capbd", "capbs")
SAVE_LINE = 8
PROCESS_CORNER = re.compile(r"^[a-z]{2}$")
MOS_DEVICE = re.compile(r"^[np]fet_01v8(_lvt|_hvt)?$")
BIN_TOLERANCE = 1e-12


# Kit contents

def kit_corners():
    """Process corners of the kit's combined library (tt, ss, ff, sf, fs and the rest)."""
    library = pdk.tech("combined", "sky130.lib.spice")
    names = re.findall(r"^\.lib\s+(\S+)", library.read_text(), re.M)
    return [name for name in names if PROCESS_CORNER.match(name)]


def _model_text():
    return pdk.tech("combined", "continuous", "models_fet.spice").read_text()


def kit_devices(text=None):
    """1.8 V MOS devices of the kit."""
    names = re.findall(r"^\.subckt\s+sky130_fd_pr__(\S+)", text or _model_text(), re.M)
    return sorted({name for name in names if MOS_DEVICE.match(name)})


def bins(device, text=None):
    """(lmin, lmax, wmin, wmax) in um of every model bin of a device."""
    text = text or _model_text()
    match = re.search(rf"^\.subckt\s+sky130_fd_pr__{re.escape(device)}\s.*?^\.ends", text, re.M | re.S)
    if not match:
        raise LutError(f"device {device} is not in sky130A")
    found = []
    for block in re.split(r"^\.model\s", match.group(0), flags=re.M)[1:]:
        limits = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            value = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", block)
            if not value:
                raise LutError(f"a model bin of {device} has no {key}")
            limits[key] = float(value.group(1)) * 1e6
        found.append((limits["lmin"], limits["lmax"], limits["wmin"], limits["wmax"]))
    if not found:
        raise LutError(f"device {device} has no model bins in sky130A")
    return found


def check_bin(device, length, width, found):
    """Stop on an L and W that no bin of the device holds; a bin holds lmin <= L < lmax and wmin <= W < wmax."""
    for lmin, lmax, wmin, wmax in found:
        if lmin - BIN_TOLERANCE <= length < lmax - BIN_TOLERANCE and wmin - BIN_TOLERANCE <= width < wmax - BIN_TOLERANCE:
            return
    spans = sorted({(lmin, lmax) for lmin, lmax, wmin, wmax in found if wmin - BIN_TOLERANCE <= width < wmax - BIN_TOLERANCE})
    if not spans:
        widths = f"{min(entry[2] for entry in found):g} to {max(entry[3] for entry in found):g}"
        raise LutError(f"W {width:g} um has no bin of {device} in sky130A (bins cover W {widths} um)")
    raise LutError(f"L {length:g} um has no bin of {device} at W {width:g} um in sky130A "
                   f"(bins cover L {_spans(spans)} um)")


def _spans(spans):
    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1] + BIN_TOLERANCE:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return ", ".join(f"{low:g} to {high:g}" for low, high in merged)


def default_temps():
    """Temperatures of the corner table in the locked limits."""
    table = spice.corners(ROOT / spice.LIMITS)
    return tuple(sorted({corner.temp for corner in table.values()}))


# Deck

def names(grid):
    """Instance name, device, length and width of every instance in the sweep deck."""
    return [(f"x{device_index}_{length_index}_{width_index}", device, length, width)
            for device_index, device in enumerate(grid.devices)
            for length_index, length in enumerate(grid.lengths)
            for width_index, width in enumerate(grid.widths)
            if grid.holds(device, length, width)]


def _step(axis, name):
    step = round(axis[1] - axis[0], 9)
    if len(axis) < 2 or any(abs(axis[index] - axis[0] - index * step) > 1e-9 for index in range(len(axis))):
        raise LutError(f"the {name} grid must be evenly spaced")
    return step


def sweeps(grid):
    """(temperature index, VSB index) of each sweep, in the order the deck runs them."""
    return [(temp, vsb) for temp in range(len(grid.temps)) for vsb in range(len(grid.vsb))]


def deck(grid, header):
    """The sweep deck of one corner: one instance a device, length and width, swept at every VSB and temperature.

    Every instance shares the sweep sources. A pfet sees the negated voltages through controlled sources, so each
    bias is given as a magnitude. Before each temperature's sweeps an operating point at the top of the grid gives
    the internal gate-source and drain-source voltages from which the diffusion resistances are found.
    """
    vgs_step, vds_step = _step(grid.vgs, "VGS"), _step(grid.vds, "VDS")
    lines = [f"icecap lut {pdk.KIT} {grid.corner}", header.rstrip("\n"), spice.ITERATIONS,
             "vgs g 0 0", "vds d 0 0", "vsb sb 0 0",
             "egp gp 0 g 0 -1", "edp dp 0 d 0 -1", "ebn bn 0 sb 0 -1"]
    saved = []
    for name, device, length, width in names(grid):
        nodes = "dp gp 0 sb" if device.startswith("p") else "d g 0 bn"
        lines.append(lut_check.instance(name, nodes, device, length, width))
        saved += [f"@{lut_check.inner(name, device)}[{quantity}]" for quantity in SAVED]

    control = [".control", "set filetype=binary"]
    control += ["save " + " ".join(saved[start:start + SAVE_LINE]) for start in range(0, len(saved), SAVE_LINE)]
    count = 0
    for temp_index, temp in enumerate(grid.temps):
        control += [f"option temp={temp:g}", f"alter vgs dc={grid.vgs[-1]:g}", f"alter vds dc={grid.vds[-1]:g}",
                    f"alter vsb dc={grid.vsb[0]:g}", "op"]
        for name, device, length, width in names(grid):
            for quantity in ("vgs", "vds", "id"):
                control.append(f"let {quantity}_{name[1:]} = @{lut_check.inner(name, device)}[{quantity}]")
        control += [f"write op_{temp_index}.raw", "destroy all"]
        for vsb_index, vsb in enumerate(grid.vsb):
            count += 1
            control += [f"alter vsb dc={vsb:g}", f"echo icecap-lut sweep {count}",
                        f"dc vgs {grid.vgs[0]:g} {grid.vgs[-1]:g} {vgs_step:g} vds {grid.vds[0]:g} {grid.vds[-1]:g} {vds_step:g}",
                        f"write sweep_{temp_index}_{vsb_index}.raw", "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# Terminal figures

def terminal(values, source_ohm, drain_ohm):
    """Figures at the device's pins from ngspice's figures of the intrinsic device, with arrays of any shape.

    ngspice reports gm, gds, gmbs and the charge derivatives (cgg = dQg/dVg, cgs = dQg/dVs and so on) between the
    internal nodes that the diffusion resistances rsh*nrs and rsh*nrd separate from the source and drain pins. A
    DC sweep's cgs and cgd also leave out the overlap (cgso, cgdo, cgbo) and the junctions (capbd, capbs), so cgd
    read straight off the sweep is a fraction of an attofarad in saturation. With G the conductance matrix and C the
    charge-derivative matrix over gate, drain, source and bulk, overlap and junctions added, and R the two
    resistances, the pins see G' = (1 + G R)^-1 G and, at low frequency, C' = (1 + G R)^-1 C (1 + R G)^-1. The
    result is what a lone instance shows in an AC run.
    """
    shape = np.shape(values["gm"])
    zero = np.zeros(shape)
    gm, gds, gmbs = values["gm"], values["gds"], values["gmbs"]

    # conductances: current into the drain, and its return out of the source
    conductance = np.zeros(shape + (4, 4))
    drain_row = np.stack([gm, gds, -(gm + gds + gmbs), gmbs], axis=-1)
    conductance[..., 1, :] = drain_row
    conductance[..., 2, :] = -drain_row

    # charge derivatives; each row sums to zero, and so does each column
    charge = np.zeros(shape + (4, 4))
    for row, names in ((0, ("cgg", "cgd", "cgs")), (1, ("cdg", "cdd", "cds")), (2, ("csg", "csd", "css"))):
        for column, name in enumerate(names):
            charge[..., row, column] = values[name]
        charge[..., row, 3] = -charge[..., row, :3].sum(axis=-1)
    charge[..., 3, :] = -charge[..., :3, :].sum(axis=-2)
    for first, second, name in ((0, 1, "cgdo"), (0, 2, "cgso"), (0, 3, "cgbo"), (1, 3, "capbd"), (2, 3, "capbs")):
        capacitance = values[name] + zero
        charge[..., first, first] += capacitance
        charge[..., second, second] += capacitance
        charge[..., first, second] -= capacitance
        charge[..., second, first] -= capacitance

    resistance = np.zeros(shape + (4, 4))
    resistance[..., 1, 1] = drain_ohm
    resistance[..., 2, 2] = source_ohm
    unit = np.eye(4)
    left = np.linalg.inv(unit + conductance @ resistance)
    right = np.linalg.inv(unit + resistance @ conductance)
    pins = left @ conductance
    capacitances = left @ charge @ right

    return {
        "id": values["id"],
        "gm": pins[..., 1, 0],
        "gds": pins[..., 1, 1],
        "gmbs": pins[..., 1, 3],
        "cgg": capacitances[..., 0, 0],
        "cgs": -capacitances[..., 0, 2],
        "cgd": -capacitances[..., 0, 1],
        "cdd": capacitances[..., 1, 1],
        "css": capacitances[..., 2, 2],
        "vth": np.abs(values["vth"]),
        "vdsat": np.abs(values["vdsat"]),
    }


def symmetric(figures, grid):
    """Source and drain taken as equal where VDS is 0 V.

    There the model takes either pin as its source, as the sign of a vanishing VDS decides, and its charge
    partition gives the two pins different shares, so a pfet at one corner shows cgs and cgd swapped between two
    runs of the same bias. The mean of the two is what neither choice can change.
    """
    for index, vds in enumerate(grid.vds):
        if vds == 0:
            gate = (figures["cgs"][..., index, :] + figures["cgd"][..., index, :]) / 2
            figures["cgs"][..., index, :] = figures["cgd"][..., index, :] = gate
            figures["cdd"][..., index, :] = (figures["cdd"][..., index, :] + figures["css"][..., index, :]) / 2
    return figures


def resistances(point, name, grid):
    """Source and drain diffusion resistances of an instance from the operating point at the top of the grid."""
    tag = name[1:]
    try:
        current = float(point[f"id_{tag}"][0])
        vgs = float(point[f"vgs_{tag}"][0])
        vds = float(point[f"vds_{tag}"][0])
    except KeyError as missing:
        raise LutError(f"{grid.corner}: operating point has no {missing.args[0]}") from None
    if current <= 0:
        raise LutError(f"{grid.corner}: instance {name} carries {current:g} A at the top of the grid")
    source_ohm = (grid.vgs[-1] - vgs) / current
    drain_ohm = (grid.vds[-1] - vds) / current - source_ohm
    if min(source_ohm, drain_ohm) < -1e-3:
        raise LutError(f"{grid.corner}: instance {name} shows negative diffusion resistance "
                       f"({source_ohm:g} and {drain_ohm:g} ohm)")
    return max(source_ohm, 0.0), max(drain_ohm, 0.0)


def _unwrap(vectors):
    """Vectors by bare name, since ngspice wraps a current in i() and a voltage in v()."""
    return {re.sub(r"^[iv]\((.*)\)$", r"\1", key): value for key, value in vectors.items()}


def assemble(grid, folder):
    """The stored arrays of a corner from its raw files, and the version line of the ngspice that wrote them."""
    folder = Path(folder)
    arrays = {f"{device}.{quantity}": np.full(grid.shape, np.nan) for device in grid.devices for quantity in lut.STORED}
    points = len(grid.vds) * len(grid.vgs)
    order = sweeps(grid)
    instances = names(grid)
    values = {(name, quantity): np.zeros((len(order), len(grid.vds), len(grid.vgs)))
              for name, *_ in instances for quantity in SAVED}
    ohms = {name: np.zeros((len(order), 2, 1, 1)) for name, *_ in instances}
    version = None
    for sweep, (temp_index, vsb_index) in enumerate(order):
        if vsb_index == 0:
            point = _unwrap(spice.read_raw(folder / f"op_{temp_index}.raw", 1)[0])
        vectors, fields = spice.read_raw(folder / f"sweep_{temp_index}_{vsb_index}.raw", points)
        version = fields.get("Command", "unknown")

        # the inner sweep is VGS, so a row of the reshaped vectors is one VDS
        scale = vectors.get("v(v-sweep)")
        if scale is None or not np.allclose(scale[:len(grid.vgs)], grid.vgs, atol=1e-9):
            raise LutError(f"{grid.corner}: sweep {temp_index}_{vsb_index} does not run over the VGS grid")

        vectors = _unwrap(vectors)
        for name, device, length, width in instances:
            for quantity in SAVED:
                key = f"@{lut_check.inner(name, device)}[{quantity}]"
                if key not in vectors:
                    raise LutError(f"{grid.corner}: sweep {temp_index}_{vsb_index} has no {key}")
                values[name, quantity][sweep] = vectors[key].reshape(len(grid.vds), len(grid.vgs))
            ohms[name][sweep, :, 0, 0] = resistances(point, name, grid)

    # every sweep of an instance at once
    for name, device, length, width in instances:
        figures = terminal({quantity: values[name, quantity] for quantity in SAVED}, ohms[name][:, 0], ohms[name][:, 1])
        figures = symmetric(figures, grid)
        for sweep, (temp_index, vsb_index) in enumerate(order):
            cell = (grid.lengths.index(length), grid.widths.index(width), temp_index, vsb_index)
            for quantity in lut.STORED:
                scale_by = width if quantity in lut.PER_WIDTH else 1.0
                arrays[f"{device}.{quantity}"][cell] = figures[quantity][sweep] / scale_by
    return arrays, version


# Runs

class Progress:
    """A bar of the sweeps done, with each corner's count.

    Where the output is not a terminal, a line is printed only as a corner starts and as it ends, so a log holds
    two lines a corner.
    """

    STARTED = ("sweeping",)
    ENDED = ("written", "failed")

    def __init__(self, corners, per_corner, stream=None):
        self.stream = stream or sys.stdout
        self.done = dict.fromkeys(corners, 0)
        self.state = dict.fromkeys(corners, "waiting")
        self.per_corner = per_corner
        self.lock = threading.Lock()
        self.terminal = self.stream.isatty()

    def update(self, corner, done=None, state=None):
        with self.lock:
            if done is not None:
                self.done[corner] = done
            moved = state is not None and state != self.state[corner]
            if state is not None:
                self.state[corner] = state
            total = sum(self.done.values())
            whole = self.per_corner * len(self.done)
            filled = round(30 * total / whole) if whole else 30
            parts = "  ".join(f"{name} {self.done[name]}/{self.per_corner} {self.state[name]}" for name in self.done)
            line = f"lut [{'#' * filled}{'.' * (30 - filled)}] {total}/{whole} sweeps  {parts}"
            if self.terminal:
                self.stream.write("\r" + line)
            elif moved and state in self.STARTED + self.ENDED:
                self.stream.write(line + "\n")
            self.stream.flush()

    def close(self):
        if self.terminal:
            self.stream.write("\n")
            self.stream.flush()


class Reporter:
    """Progress of a corner built in a worker process, passed to the bar through a queue."""

    def __init__(self, queue):
        self.queue = queue

    def update(self, corner, done=None, state=None):
        self.queue.put((corner, done, state))


def _relay(queue, progress):
    while (message := queue.get()) is not None:
        progress.update(*message)


def build(grid, out, runs, progress, command):
    """Sweep one corner, check its arrays and write its table; returns the comparisons of the second simulation."""
    folder = Path(runs) / grid.corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    header = spice.header(spice.Corner(grid.corner, grid.corner, 1.8, 27.0))
    files = lut.model_files(grid.corner)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "run.sp").write_text(deck(grid, header))

    # the deck echoes a line before each sweep
    def sweeping(line):
        marker = re.match(r"icecap-lut sweep (\d+)", line)
        if marker:
            progress.update(grid.corner, done=int(marker.group(1)) - 1)

    progress.update(grid.corner, state="sweeping")
    spice.batch(folder, "run.sp", grid.corner, sweeping)
    progress.update(grid.corner, done=len(sweeps(grid)), state="checking")

    arrays, version = assemble(grid, folder)
    lut.refuse(grid, arrays)
    comparisons = lut_check.run(grid, arrays, header, folder / "check")
    failed = [comparison for comparison in comparisons if not comparison.ok]
    if failed:
        raise LutError(f"table disagrees with a second simulation in {len(failed)} figures, worst "
                       f"{lut_check.worst(failed).describe()}")

    meta = {"ngspice": version, "model_hash": lut.model_hash(files), "model_files": [str(path) for path in files],
            "command": command, "checks": [comparison.as_dict() for comparison in comparisons]}
    lut.write(lut.table_path(out, grid.corner), grid, arrays, meta)
    shutil.rmtree(folder, ignore_errors=True)
    progress.update(grid.corner, state="written")
    return comparisons


def _release(text):
    found = re.search(r"ngspice-\d+", text)
    return found.group(0) if found else "unknown"


def ngspice_release():
    """The release of the ngspice on PATH, such as ngspice-45."""
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise LutError("ngspice is not on PATH") from None
    return _release(result.stdout)


def _numbers(text, what):
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise LutError(f"--{what} {text}: not a comma-separated list of numbers") from None
    if not values:
        raise LutError(f"--{what} is empty")
    return tuple(sorted(set(values)))


def _names(text, what):
    values = tuple(dict.fromkeys(item.strip() for item in text.split(",") if item.strip()))
    if not values:
        raise LutError(f"--{what} is empty")
    return values


def design_sizes(folder):
    """Devices, lengths and finger widths of the transistors of a design folder's sizes.toml, and the
    (device, length, width) of each, so that only the combinations the design holds are swept."""
    from icecap import design as record

    transistors = [device for device in record.load(folder).devices if device.kind in lut.DEVICES]
    if not transistors:
        raise LutError(f"{folder}: the design has no transistors")
    devices = tuple(sorted({device.kind for device in transistors}))
    lengths = tuple(sorted({device.l for device in transistors}))
    widths = tuple(sorted({device.w for device in transistors}))
    sizes = tuple(sorted({(device.kind, device.l, device.w) for device in transistors}))
    return devices, lengths, widths, sizes


def grids(args):
    """The grid of every corner asked for on the command line."""
    corners = _names(args.corners, "corners")
    devices = _names(args.devices, "devices")
    lengths = _numbers(args.L, "L")
    widths = _numbers(args.W, "W")
    sizes = ()
    if getattr(args, "design", None):
        devices, lengths, widths, sizes = design_sizes(args.design)
    temps = _numbers(args.temps, "temps") if args.temps else default_temps()
    return checked_grids(corners, devices, lengths, widths, temps, args.jobs, sizes)


def checked_grids(corners, devices, lengths, widths, temps, jobs, sizes=()):
    """The grid of every corner, after checking each name and size against the kit."""
    known = kit_corners()
    for corner in corners:
        if corner not in known:
            raise LutError(f"corner {corner} is not in sky130A's combined library (it has {', '.join(known)})")
    text = _model_text()
    available = kit_devices(text)
    for device in devices:
        if device not in available:
            raise LutError(f"device {device} is not a 1.8 V MOS device of sky130A (it has {', '.join(available)})")
        found = bins(device, text)
        for length in lengths:
            for width in widths:
                if not sizes or (device, length, width) in sizes:
                    check_bin(device, length, width, found)
    if jobs < 1:
        raise LutError(f"-j {jobs}: at least one corner must run at a time")
    return [Grid(corner, devices, lengths, widths, temps, sizes=tuple(sizes)) for corner in corners]


def main(args):
    command = "icecap lut " + " ".join(shlex.quote(word) for word in args.argv)
    return build_tables(grids(args), Path(args.out), args.jobs, args.force, command)


def design_tables(folder, corners, out, jobs):
    """Tables at the lengths and widths of a design folder's transistors, at the process corners given."""
    devices, lengths, widths, sizes = design_sizes(folder)
    planned = checked_grids(corners, devices, lengths, widths, default_temps(), jobs, sizes)
    command = (f"icecap lut --design {shlex.quote(str(folder))} --corners {','.join(corners)} "
               f"--out {shlex.quote(str(out))} -j {jobs}")
    return build_tables(planned, Path(out), jobs, False, command)


def build_tables(planned, out, jobs, force, command):
    """Build every planned table that is missing or stale; up-to-date tables are kept unless forced."""
    runs = out.parent / f"{out.name}-runs"

    # reuse a table only where its grid, model files and ngspice are those of now
    todo = []
    for grid in planned:
        path = lut.table_path(out, grid.corner)
        if path.is_file() and not force:
            try:
                table = lut.load(grid.corner, out, grid)
                if _release(table.meta.get("ngspice", "")) != ngspice_release():
                    raise LutError(f"built by {table.meta.get('ngspice')}, not {ngspice_release()}")
                print(f"lut: {path} is up to date")
                continue
            except LutError as reason:
                print(f"lut: rebuilding {path}: {reason}")
        todo.append(grid)
    if not todo:
        return 0

    # each corner in a process of its own, because reading the sweeps back is Python work that threads would share
    progress = Progress([grid.corner for grid in todo], len(sweeps(todo[0])))
    failures, results = [], {}
    with multiprocessing.Manager() as manager:
        queue = manager.Queue()
        relay = threading.Thread(target=_relay, args=(queue, progress))
        relay.start()
        try:
            with ProcessPoolExecutor(max_workers=min(jobs, len(todo)),
                                     mp_context=multiprocessing.get_context("fork")) as pool:
                futures = {grid.corner: pool.submit(build, grid, out, runs, Reporter(queue), command) for grid in todo}
                for corner, future in futures.items():
                    try:
                        results[corner] = future.result()
                    except (LutError, spice.SpiceError) as error:
                        failures.append(str(error) if str(error).startswith(corner) else f"{corner}: {error}")
                        queue.put((corner, None, "failed"))
        finally:
            queue.put(None)
            relay.join()
    progress.close()
    if failures:
        more = f" (and {len(failures) - 1} more corners failed)" if len(failures) > 1 else ""
        raise LutError(failures[0] + more)

    print("lut: agreement with second simulations")
    for line in lut_check.summary([item for corner in results for item in results[corner]]):
        print(f"lut:   {line}")
    for grid in todo:
        path = lut.table_path(out, grid.corner)
        print(f"lut: wrote {path} ({path.stat().st_size / 1e6:.1f} MB)")
    return 0


def default_jobs():
    return max(1, len(os.sched_getaffinity(0)))
