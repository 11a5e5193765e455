"""Device tables against second simulations"""

import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from icecap import lut, spice
from icecap.lut import LutError

# Biases of the comparison, magnitudes on the grid (VGS, VDS, VSB), and the figures read at each
BIASES = {
    "saturation": ((1.2, 0.9, 0.3), ("id", "gm", "gds", "gmbs", "vth", "vdsat", "ft", "cgg", "cgs", "cgd", "cdd")),
    "triode": ((1.8, 0.1, 0.0), ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd")),
    "zero_vds": ((1.0, 0.0, 0.0), ("gds", "cgg", "cgs", "cgd", "cdd")),
}
CHECK_TEMP = 27.0
PFET_SOURCE_V = 1.8
FINGERS = 10

# Frequencies of the AC runs; conductances and capacitances are read at the first point
AC_SWEEP = "ac dec 20 1e5 1e12"
AC_POINT = "ac lin 1 1e5 1e5"

TOLERANCES = {
    "id": 0.01, "gm": 0.01, "gds": 0.01, "gmbs": 0.01, "vth": 0.01, "vdsat": 0.01,
    "fingers_id": 0.02, "fingers_gm": 0.02, "fingers_gds": 0.02,
    "ft": 0.10, "cgg": 0.10, "cgs": 0.10, "cgd": 0.10, "cdd": 0.10,
}
SECOND = {
    "id": "drain current of an operating point",
    "gm": "drain current over gate voltage, AC at 100 kHz",
    "gds": "drain current over drain voltage, AC at 100 kHz",
    "gmbs": "drain current over bulk voltage, AC at 100 kHz",
    "vth": "vth of an operating point",
    "vdsat": "vdsat of an operating point",
    "fingers_id": "id of ten fingers",
    "fingers_gm": "gm of ten fingers",
    "fingers_gds": "gds of ten fingers",
    "ft": "frequency where the AC current gain falls to 1",
    "cgg": "gate admittance with the gate driven",
    "cgs": "gate admittance with the source driven",
    "cgd": "gate admittance with the drain driven",
    "cdd": "drain admittance with the drain driven",
}


@dataclass
class Comparison:
    corner: str
    device: str
    length: float
    width: float
    figure: str
    table: float
    second: float
    tolerance: float
    bias: str = "saturation"

    @property
    def error(self):
        """Relative error of the table against the second simulation."""
        if self.second == 0 or not math.isfinite(self.second) or not math.isfinite(self.table):
            return math.inf
        return abs(self.table / self.second - 1)

    @property
    def ok(self):
        return self.error <= self.tolerance

    def as_dict(self):
        return dict(asdict(self), error=self.error if math.isfinite(self.error) else None)

    def describe(self):
        return (f"{self.corner}: {self.figure} of {self.device} L {self.length:g} W {self.width:g} in {self.bias}: "
                f"table {self.table:.4g}, "
                f"{SECOND[self.figure]} {self.second:.4g} ({100 * self.error:.2f} % against {100 * self.tolerance:g} %)")


def compare(corner, device, length, width, figure, table, second, bias="saturation"):
    if figure not in TOLERANCES:
        raise LutError(f"no tolerance for figure {figure}")
    return Comparison(corner, device, length, width, figure, float(table), float(second), TOLERANCES[figure], bias)


def worst(comparisons):
    """The comparison of largest error relative to its tolerance; ties keep the first."""
    if not comparisons:
        raise LutError("no comparisons to rank")
    best = None
    for comparison in comparisons:
        if best is None or comparison.error / comparison.tolerance > best.error / best.tolerance:
            best = comparison
    return best


def crossing(frequency, gain):
    """Frequency where |gain| first falls through 1, interpolated on log axes; None where it never does."""
    magnitude = np.abs(np.asarray(gain))
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) != len(magnitude) or len(frequency) < 2:
        raise LutError(f"current gain of {len(magnitude)} points against {len(frequency)} frequencies")
    if magnitude[0] <= 1:
        return None
    for index in range(1, len(magnitude)):
        if magnitude[index] <= 1:
            low, high = math.log(magnitude[index - 1]), math.log(magnitude[index])
            share = low / (low - high)
            return math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
    return None


# Instances

def geometry(width):
    """Diffusion areas and perimeters of one finger as Magic extracts an inner finger, for a width in um.

    Extraction writes every finger as its own instance without nrd and nrs, so the kit's default of 0.14/w
    squares of diffusion resistance applies, and the tables are built the same way.
    """
    return {"ad": 0.14 * width, "as": 0.14 * width, "pd": width + 0.28, "ps": width + 0.28}


def instance(name, nodes, device, length, width):
    """An instance line of one finger of a kit MOS device, `width` in um."""
    shape = " ".join(f"{key}={value:.6g}" for key, value in geometry(width).items())
    return f"{name} {nodes} sky130_fd_pr__{device} l={length:g} w={width:g} {shape}"


def inner(name, device):
    """The name ngspice gives the model instance inside a kit device's subcircuit."""
    return f"m.{name}.msky130_fd_pr__{device}"


# Second simulation

@dataclass
class Lone:
    name: str
    device: str
    length: float
    width: float
    fingers: int
    bias: str


def lones(grid):
    """Lone devices of the comparison: one finger at every bias, and ten fingers in saturation."""
    found = []
    for device in grid.devices:
        for length in grid.lengths:
            for width in grid.widths:
                if not grid.holds(device, length, width):
                    continue
                for bias in BIASES:
                    found.append(Lone(f"x{len(found)}", device, length, width, 1, bias))
                found.append(Lone(f"x{len(found)}", device, length, width, FINGERS, "saturation"))
    return found


def levels(device, bias):
    """Pin voltages of a lone device; a pfet has its source on 1.8 V."""
    vgs, vds, vsb = BIASES[bias][0]
    if device.startswith("p"):
        return {"s": PFET_SOURCE_V, "g": PFET_SOURCE_V - vgs, "d": PFET_SOURCE_V - vds, "b": PFET_SOURCE_V + vsb}
    return {"s": 0.0, "g": vgs, "d": vds, "b": -vsb}


def deck(grid, header, temp):
    """One deck of lone devices, each with its own sources; ten fingers are ten instances on the same nodes."""
    lines = [f"icecap lut check {grid.corner}", header.rstrip("\n"), spice.ITERATIONS]
    for lone in lones(grid):
        tag = lone.name[1:]
        lines += [f"v{pin}{tag} {pin}{tag} 0 {voltage:g}" for pin, voltage in levels(lone.device, lone.bias).items()]
        nodes = f"d{tag} g{tag} s{tag} b{tag}"
        if lone.fingers == 1:
            lines.append(instance(lone.name, nodes, lone.device, lone.length, lone.width))
        else:
            lines += [instance(f"{lone.name}_{finger}", nodes, lone.device, lone.length, lone.width)
                      for finger in range(lone.fingers)]

    names = [lone.name[1:] for lone in lones(grid)]
    control = [".control", "set filetype=binary", f"option temp={temp:g}", "op"]
    for lone in lones(grid):
        if lone.fingers == 1:
            for quantity in ("vth", "vdsat"):
                control.append(f"let {quantity}{lone.name[1:]} = @{inner(lone.name, lone.device)}[{quantity}]")
    control.append("write op.raw")
    for pin, analysis in (("g", AC_SWEEP), ("d", AC_POINT), ("s", AC_POINT), ("b", AC_POINT)):
        control += [f"alter @v{pin}{tag}[acmag]=1" for tag in names]
        control += [analysis, f"write ac_{pin}.raw"]
        control += [f"alter @v{pin}{tag}[acmag]=0" for tag in names]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def run(grid, arrays, header, folder):
    """Compare a corner's arrays with a second simulation of lone devices; returns the comparisons."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    temp = min(grid.temps, key=lambda value: abs(value - CHECK_TEMP))
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "check.sp").write_text(deck(grid, header, temp))
    spice.batch(folder, "check.sp", f"{grid.corner}: second simulation")

    point, _ = spice.read_raw(folder / "op.raw", 1)
    gate, _ = spice.read_raw(folder / "ac_g.raw")
    runs = {pin: spice.read_raw(folder / f"ac_{pin}.raw", 1)[0] for pin in "dsb"}
    return comparisons(grid, arrays, temp, point, gate, runs)


def _vector(vectors, name, where):
    if name not in vectors:
        raise LutError(f"{where}: no vector {name}")
    return vectors[name]


def comparisons(grid, arrays, temp, point, gate, runs):
    """Table figures at the check biases against the vectors of the second simulation."""
    frequency = np.real(_vector(gate, "frequency", "ac_g.raw"))
    omega = 2 * math.pi * float(frequency[0])
    found = []
    for lone in lones(grid):
        tag = lone.name[1:]
        vgs, vds, vsb = BIASES[lone.bias][0]
        cell = (grid.lengths.index(lone.length), grid.widths.index(lone.width), grid.temps.index(temp),
                _grid_index(grid.vsb, vsb, "VSB"), _grid_index(grid.vds, vds, "VDS"), _grid_index(grid.vgs, vgs, "VGS"))
        table = {quantity: float(arrays[f"{lone.device}.{quantity}"][cell]) for quantity in lut.STORED}
        table["ft"] = table["gm"] / (2 * math.pi * table["cgg"])
        drain = lambda vectors, where: -_vector(vectors, f"i(vd{tag})", where)[0]
        gate_current = lambda vectors, where: -_vector(vectors, f"i(vg{tag})", where)[0]
        total = lone.width * lone.fingers

        # currents and conductances from the sources, capacitances from the imaginary parts, per um of width
        second = {
            "id": abs(float(np.real(drain(point, "op.raw")))) / total,
            "gm": float(np.real(drain(gate, "ac_g.raw"))) / total,
            "gds": float(np.real(drain(runs["d"], "ac_d.raw"))) / total,
            "gmbs": float(np.real(drain(runs["b"], "ac_b.raw"))) / total,
            "cgg": float(np.imag(gate_current(gate, "ac_g.raw"))) / omega / total,
            "cgs": -float(np.imag(gate_current(runs["s"], "ac_s.raw"))) / omega / total,
            "cgd": -float(np.imag(gate_current(runs["d"], "ac_d.raw"))) / omega / total,
            "cdd": float(np.imag(drain(runs["d"], "ac_d.raw"))) / omega / total,
        }
        # at VDS 0 V the tables hold the mean of the two pins, which either choice of source gives alike
        if vds == 0:
            second["cgs"] = second["cgd"] = (second["cgs"] + second["cgd"]) / 2
            source = -_vector(runs["s"], f"i(vs{tag})", "ac_s.raw")[0]
            second["cdd"] = (second["cdd"] + float(np.imag(source)) / omega / total) / 2

        if lone.fingers != 1:
            for quantity in ("id", "gm", "gds"):
                found.append(compare(grid.corner, lone.device, lone.length, lone.width, f"fingers_{quantity}",
                                     table[quantity], second[quantity], lone.bias))
            continue
        for quantity in ("vth", "vdsat"):
            second[quantity] = abs(float(np.real(_vector(point, f"{quantity}{tag}", "op.raw")[0])))

        # transit frequency of the table against the unity current gain
        if "ft" in BIASES[lone.bias][1]:
            gain = _vector(gate, f"i(vd{tag})", "ac_g.raw") / _vector(gate, f"i(vg{tag})", "ac_g.raw")
            unity = crossing(frequency, gain)
            second["ft"] = unity if unity is not None else math.nan
        for figure in BIASES[lone.bias][1]:
            found.append(compare(grid.corner, lone.device, lone.length, lone.width, figure, table[figure],
                                 second[figure], lone.bias))
    return found


def _grid_index(axis, value, name):
    for index, known in enumerate(axis):
        if math.isclose(known, value, abs_tol=1e-9):
            return index
    raise LutError(f"the check bias {name} {value:g} V is not on the grid")


def summary(comparisons):
    """Lines of the worst agreement of each figure."""
    lines = [f"{'figure':<12} {'worst error':>11} {'tolerance':>9}  {'':4}  where"]
    for figure in TOLERANCES:
        chosen = [comparison for comparison in comparisons if comparison.figure == figure]
        if not chosen:
            continue
        bad = worst(chosen)
        lines.append(f"{figure:<12} {100 * bad.error:>10.3f}% {100 * bad.tolerance:>8g}%  {'ok' if bad.ok else 'MISS':4}  "
                     f"{bad.corner} {bad.device} L {bad.length:g} W {bad.width:g} {bad.bias}")
    return lines
