"""Device tables and the look-up"""

import hashlib
import json
import math
import os
import tempfile
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from icecap import pdk, spice

FORMAT = 2
FOLDER = Path("build/lut")

# Default grid of `icecap lut`
CORNERS = ("tt", "ss", "ff", "sf", "fs")
DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.18, 0.35, 0.5, 1.0, 2.0, 8.0)
WIDTHS = (1.0, 8.0)
VGS = tuple(round(0.025 * step, 3) for step in range(73))
VDS = tuple(round(0.05 * step, 2) for step in range(37))
VSB = tuple(round(0.15 * step, 2) for step in range(7))

# Stored quantities, per um of width except vth and vdsat, of one finger as extraction writes it. Every value is
# seen from the device's pins, through the kit's diffusion resistance, and the capacitances hold the overlap and
# junctions; icecap.lut_build says how they are formed from ngspice's figures.
STORED = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
PER_WIDTH = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd")
RATIOS = ("gm_id", "gm_gds", "ft")
PRINTED = {"id": "id_a_per_um", "gm": "gm_s_per_um", "gds": "gds_s_per_um", "gmbs": "gmbs_s_per_um",
           "cgg": "cgg_f_per_um", "cgs": "cgs_f_per_um", "cgd": "cgd_f_per_um", "cdd": "cdd_f_per_um", "vth": "vth_v",
           "vdsat": "vdsat_v", "gm_id": "gm_id_per_v", "gm_gds": "gm_gds", "ft": "ft_hz"}

# Conductances and current follow exponentials in VGS and VSB in weak inversion, so they are read along every axis
# by monotone cubics of their logarithm, or of the values where a curve reaches zero. The current and the
# transconductances vanish at VDS 0 V, so along VDS they are read as they are.
LOGARITHMIC = ("id", "gm", "gds", "gmbs")
ZERO_AT_ZERO_VDS = ("id", "gm", "gmbs")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
BISECTIONS = 60
SIZE_TOLERANCE = 0.1


class LutError(Exception):
    """A table that can't be built, read or used; the message is one line."""


@dataclass(frozen=True)
class Grid:
    corner: str
    devices: tuple
    lengths: tuple
    widths: tuple
    temps: tuple
    vgs: tuple = VGS
    vds: tuple = VDS
    vsb: tuple = VSB
    # (device, length, width) of each instance swept, or empty for every combination of the three axes
    sizes: tuple = ()

    @property
    def shape(self):
        return (len(self.lengths), len(self.widths), len(self.temps), len(self.vsb), len(self.vds), len(self.vgs))

    def holds(self, device, length, width):
        """Whether the grid sweeps this device at this length and finger width."""
        if not self.sizes:
            return True
        return any(known == device and _equal(known_length, length) and _equal(known_width, width)
                   for known, known_length, known_width in self.sizes)

    def instances(self):
        """(device, length, width) of every instance swept, in the order of the axes."""
        return [(device, length, width) for device in self.devices for length in self.lengths
                for width in self.widths if self.holds(device, length, width)]

    def swept(self, device):
        """Mask over the length and width axes of the combinations of one device that are swept."""
        return np.array([[self.holds(device, length, width) for width in self.widths] for length in self.lengths])

    def as_dict(self):
        fields = {name: list(value) if isinstance(value, tuple) else value for name, value in self.__dict__.items()}
        fields["sizes"] = [list(size) for size in self.sizes]
        return fields

    def difference(self, other):
        """The first field in which two grids differ, as words, or None."""
        for name in self.__dataclass_fields__:
            mine, theirs = getattr(self, name), getattr(other, name)
            if name == "sizes":
                if sorted(self.instances()) != sorted(other.instances()):
                    return (f"sizes {_sizes(other.instances())} against {_sizes(self.instances())}")
                continue
            if isinstance(mine, tuple):
                same = len(mine) == len(theirs) and all(_equal(a, b) for a, b in zip(mine, theirs))
            else:
                same = mine == theirs
            if not same:
                return f"{name} {_listed(theirs)} against {_listed(mine)}"
        return None


@dataclass
class Sizing:
    """A device sized by the inverse look-up; width is the sum over fingers, in um."""
    vgs: float
    fingers: int
    width: float
    gm_id: float
    current: float
    gm: float


def _equal(first, second):
    if isinstance(first, str) or isinstance(second, str):
        return first == second
    return math.isclose(float(first), float(second), rel_tol=1e-9, abs_tol=1e-9)


def _sizes(instances):
    return ", ".join(f"{device} L {length:g} W {width:g}" for device, length, width in instances) or "none"


def _listed(values):
    if isinstance(values, (tuple, list)):
        return ", ".join(f"{value:g}" if not isinstance(value, str) else value for value in values)
    return str(values)


def table_path(folder, corner):
    return Path(folder) / f"{pdk.KIT}_{corner}.npz"


def thermal_limit(temp):
    """q/kT in 1/V at a temperature in C, the largest gm/ID a MOS device can show."""
    return CHARGE / (BOLTZMANN * (temp + 273.15))


# Model files

def model_files(corner):
    """The kit's files that a corner's models are read from, in the order of its section."""
    header = spice.header(spice.Corner(corner, corner, 1.8, 27.0))
    return [Path(line.split(None, 1)[1]) for line in header.splitlines() if line.lower().startswith(".include ")]


def model_hash(files):
    digest = hashlib.sha256()
    for path in files:
        digest.update(Path(path).name.encode() + b"\0")
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()


# Refusal

def refuse(grid, arrays):
    """Stop on a table that no device could give.

    Refused are a missing or misshapen array, a value that is not finite, a drain current that is not positive
    where VDS is above 0 V, gm/ID above q/kT at the table's temperature, and a drain current that does not rise
    with VGS between two neighbouring points that are both in saturation (VDS at least vdsat). At VDS 0 V the
    current is zero by symmetry, so gm/ID is not defined there and is not checked.
    """
    vds = np.array(grid.vds)
    for device in grid.devices:
        swept = np.broadcast_to(grid.swept(device)[:, :, None, None, None, None], grid.shape)
        for quantity in STORED:
            key = f"{device}.{quantity}"
            if key not in arrays:
                raise LutError(f"{grid.corner}: no {quantity} of {device}")
            if arrays[key].shape != grid.shape:
                raise LutError(f"{grid.corner}: {key} has shape {arrays[key].shape}, the grid {grid.shape}")
            if not np.all(np.isfinite(arrays[key][swept])):
                raise LutError(f"{grid.corner}: {key} holds values that are not finite at "
                               f"{_where(grid, device, swept & ~np.isfinite(arrays[key]))}")

        # combinations that are not swept hold no values, and are left out of every test below
        current = np.where(swept, arrays[f"{device}.id"].astype(float), 1.0)
        conducting = current[..., 1:, :]
        if np.any(conducting <= 0):
            mask = np.zeros(grid.shape, bool)
            mask[..., 1:, :] = conducting <= 0
            raise LutError(f"{grid.corner}: {device} drain current is not positive at {_where(grid, device, mask)}")

        # gm/ID against q/kT, where the current is defined
        ratio = np.zeros(grid.shape)
        ratio[..., 1:, :] = np.where(swept, arrays[f"{device}.gm"], 0.0)[..., 1:, :] / conducting
        limit = np.array([thermal_limit(temp) for temp in grid.temps])[None, None, :, None, None, None]
        over = ratio > limit
        if np.any(over):
            index = np.unravel_index(np.argmax(np.where(over, ratio - limit, -np.inf)), grid.shape)
            raise LutError(f"{grid.corner}: {device} gm/ID {ratio[index]:.2f} /V exceeds q/kT "
                           f"{thermal_limit(grid.temps[index[2]]):.2f} /V at {_point(grid, device, index)}")

        # drain current rising with VGS in saturation
        vdsat = np.where(swept, arrays[f"{device}.vdsat"], np.inf)
        saturated = vds[None, None, None, None, :, None] >= vdsat
        pairs = saturated[..., 1:] & saturated[..., :-1]
        flat = pairs & (np.diff(current, axis=-1) <= 0)
        if np.any(flat):
            mask = np.zeros(grid.shape, bool)
            mask[..., 1:] = flat
            raise LutError(f"{grid.corner}: {device} drain current does not rise with VGS in saturation at "
                           f"{_where(grid, device, mask)}")


def _point(grid, device, index):
    length, width, temp, vsb, vds, vgs = index
    return (f"{device} L {grid.lengths[length]:g} W {grid.widths[width]:g} {grid.temps[temp]:g} C VSB {grid.vsb[vsb]:g} "
            f"VDS {grid.vds[vds]:g} VGS {grid.vgs[vgs]:g}")


def _where(grid, device, mask):
    index = tuple(int(axis[0]) for axis in np.nonzero(mask))
    return _point(grid, device, index)


# Files

def write(path, grid, arrays, meta):
    """Write a table through a temporary file beside it, so no half-written table is ever left."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    header = dict(meta, format=FORMAT, kit=pdk.KIT, grid=grid.as_dict())
    stored = {key: np.asarray(value, dtype=np.float32) for key, value in arrays.items()}
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".partial")
    try:
        with os.fdopen(handle, "wb") as stream:
            np.savez(stream, meta=np.array(json.dumps(header)), **stored)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def read(path):
    """A table file as a Table; a missing, cut or garbled file raises LutError."""
    path = Path(path)
    if not path.is_file():
        raise LutError(f"{path}: no such table")
    try:
        with np.load(path, allow_pickle=False) as data:
            meta = json.loads(str(data["meta"]))
            arrays = {key: data[key] for key in data.files if key != "meta"}
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, json.JSONDecodeError) as error:
        raise LutError(f"{path}: not a readable table ({type(error).__name__}: {str(error).splitlines()[0] if str(error) else 'no detail'})") from None

    if not isinstance(meta, dict) or meta.get("format") != FORMAT:
        raise LutError(f"{path}: table format {meta.get('format') if isinstance(meta, dict) else None}, this tool reads {FORMAT}")
    try:
        fields = meta["grid"]
        grid = Grid(fields["corner"], *(tuple(fields[name]) for name in
                                        ("devices", "lengths", "widths", "temps", "vgs", "vds", "vsb")),
                    tuple((str(device), float(length), float(width)) for device, length, width in fields.get("sizes", [])))
    except (KeyError, TypeError, ValueError) as error:
        raise LutError(f"{path}: table has no grid field {error}") from None
    try:
        refuse(grid, arrays)
    except LutError as error:
        raise LutError(f"{path}: {error}") from None
    return Table(path, grid, arrays, meta)


def load(corner, folder=FOLDER, grid=None):
    """The table of a corner, refused when the kit's model files or the asked grid differ from those it was built on."""
    path = table_path(folder, corner)
    if not path.is_file():
        present = sorted(found.stem.removeprefix(f"{pdk.KIT}_") for found in Path(folder).glob(f"{pdk.KIT}_*.npz"))
        raise LutError(f"{path}: no table for corner {corner} (tables in {folder}: {', '.join(present) or 'none'}); "
                       "run icecap lut")
    table = read(path)
    if table.meta.get("model_hash") != model_hash(model_files(corner)):
        raise LutError(f"{path}: built from other model files than the kit's now; run icecap lut")
    if grid is not None:
        difference = grid.difference(table.grid)
        if difference:
            raise LutError(f"{path}: table grid has {difference} asked for; run icecap lut")
    return table


# Look-up

class Table:
    """One corner's tables, with the look-up and the inverse look-up."""

    def __init__(self, path, grid, arrays, meta):
        self.path = Path(path)
        self.grid = grid
        self.arrays = arrays
        self.meta = meta
        self._interpolators = {}
        self._values = {}

    def _index(self, values, value, what, unit):
        for index, known in enumerate(values):
            if _equal(known, value):
                return index
        raise LutError(f"{self.path}: {what} {value:g}{unit} is not in the table (it has {_listed(values)}{unit})")

    def _slice(self, device, name, length, width, temp):
        if device not in self.grid.devices:
            raise LutError(f"{self.path}: device {device} is not in the table (it has {', '.join(self.grid.devices)})")
        if name not in STORED:
            raise LutError(f"{self.path}: no quantity {name} (there are {', '.join(STORED + RATIOS)})")
        key = (device, name, self._index(self.grid.lengths, length, "L", " um"),
               self._index(self.grid.widths, width, "W", " um"), self._index(self.grid.temps, temp, "temperature", " C"))
        if not self.grid.holds(device, length, width):
            raise LutError(f"{self.path}: {device} at L {length:g} um and W {width:g} um is not in the table, which "
                           f"holds only {_sizes(self.grid.instances())}")
        if key not in self._interpolators:
            self._interpolators[key] = self._interpolator(device, name, *key[2:])
        return self._interpolators[key]

    def _interpolator(self, device, name, length, width, temp):
        # import scipy here, since building the tables and the other commands never need it
        from scipy.interpolate import RegularGridInterpolator

        values = self.arrays[f"{device}.{name}"][length, width, temp].astype(float)
        vsb_axis, vds_axis, vgs_axis = (np.array(axis) for axis in (self.grid.vsb, self.grid.vds, self.grid.vgs))
        if name not in LOGARITHMIC:
            linear = RegularGridInterpolator((vsb_axis, vds_axis, vgs_axis), values)
            return lambda point: float(linear(point)[0])

        # the curves along VGS are fitted once for the whole slice, then each point joins them along VDS, from the
        # four VDS points around it, and along VSB
        gate = _Curves(vgs_axis, values)
        logarithm = name not in ZERO_AT_ZERO_VDS

        def lookup(point):
            vsb, vds, vgs = point[0]
            near = _near(vds_axis, vds)
            drain = _Curves(vds_axis[near], gate(vgs, near), logarithm)(vds)
            return float(_Curves(vsb_axis, drain)(vsb))
        return lookup

    def _point(self, vgs, vds, vsb):
        for name, value, axis in (("VGS", vgs, self.grid.vgs), ("VDS", vds, self.grid.vds), ("VSB", vsb, self.grid.vsb)):
            if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
                raise LutError(f"{self.path}: {name} {value:g} V is outside the table ({axis[0]:g} to {axis[-1]:g} V)")
        clip = lambda value, axis: min(max(value, axis[0]), axis[-1])
        return np.array([[clip(vsb, self.grid.vsb), clip(vds, self.grid.vds), clip(vgs, self.grid.vgs)]])

    def _stored(self, device, name, length, width, temp, point):
        """A stored quantity at a point, each point looked up once, since the sizer's searches come back to the
        same biases."""
        key = (device, name, length, width, temp, *point[0])
        if key not in self._values:
            self._values[key] = self._slice(device, name, length, width, temp)(point)
        return self._values[key]

    def _ratio(self, device, name, length, width, temp, point):
        """A stored quantity or a ratio at a point; a ratio over a figure that is not positive is NaN."""
        if name not in RATIOS:
            return self._stored(device, name, length, width, temp, point)
        numerator = self._stored(device, "gm", length, width, temp, point)
        denominator = {"gm_id": ("id", 1.0), "gm_gds": ("gds", 1.0), "ft": ("cgg", 2 * math.pi)}[name]
        below = self._stored(device, denominator[0], length, width, temp, point) * denominator[1]
        return numerator / below if below > 0 else math.nan

    def value(self, device, name, length, width, temp, vgs, vds, vsb=0.0):
        """A stored quantity or a ratio (gm_id, gm_gds, ft) at a bias; magnitudes for a pfet."""
        if name not in STORED and name not in RATIOS:
            raise LutError(f"{self.path}: no quantity {name} (there are {', '.join(STORED + RATIOS)})")
        result = self._ratio(device, name, length, width, temp, self._point(vgs, vds, vsb))
        if not math.isfinite(result):
            raise LutError(f"{self.path}: {name} of {device} has no value at VGS {vgs:g} V, VDS {vds:g} V, "
                           f"VSB {vsb:g} V (its denominator is zero there)")
        return result

    def size(self, device, length, width, temp, gm_id, current, vds, vsb=0.0):
        """VGS and whole fingers of `width` um that carry `current` A at a target gm/ID, at VDS and VSB.

        Rounding to whole fingers moves gm/ID; a result more than SIZE_TOLERANCE from the target stops.
        """
        if gm_id <= 0 or current <= 0:
            raise LutError(f"{self.path}: gm/ID and current must be positive, not {gm_id:g} and {current:g}")
        self._point(self.grid.vgs[0], vds, vsb)
        ratio = lambda vgs: self._ratio(device, "gm_id", length, width, temp, self._point(vgs, vds, vsb))
        density = lambda vgs: self._ratio(device, "id", length, width, temp, self._point(vgs, vds, vsb))

        # gm/ID falls with VGS above weak inversion; take the highest VGS on the grid that still reaches the target
        curve = [ratio(vgs) for vgs in self.grid.vgs]
        defined = [value for value in curve if math.isfinite(value)]
        if not defined:
            raise LutError(f"{self.path}: gm/ID of {device} has no value at VDS {vds:g} V (no drain current there)")
        reached = [index for index, value in enumerate(curve) if math.isfinite(value) and value >= gm_id]
        if not reached:
            raise LutError(f"{self.path}: gm/ID {gm_id:g} /V is above what {device} L {length:g} um reaches at "
                           f"{temp:g} C, VDS {vds:g} V (at most {max(defined):.2f} /V)")
        if reached[-1] == len(curve) - 1:
            raise LutError(f"{self.path}: gm/ID {gm_id:g} /V needs VGS above {self.grid.vgs[-1]:g} V for {device} "
                           f"L {length:g} um (it is {curve[-1]:.2f} /V there)")
        vgs = self._solve(lambda value: ratio(value) - gm_id, self.grid.vgs[reached[-1]], self.grid.vgs[reached[-1] + 1])

        # whole fingers, then the VGS that gives the current exactly
        exact = current / (density(vgs) * width)
        fingers = max(1, round(exact))
        target = current / (fingers * width)
        low, high = self.grid.vgs[0], self.grid.vgs[-1]
        if not density(low) <= target <= density(high):
            raise LutError(f"{self.path}: {current:g} A in {fingers} fingers of {width:g} um is outside what {device} "
                           f"L {length:g} um carries between VGS {low:g} and {high:g} V")
        vgs = self._solve(lambda value: density(value) - target, low, high)
        achieved = ratio(vgs)
        if abs(achieved / gm_id - 1) > SIZE_TOLERANCE:
            hint = "a narrower finger or a longer L" if exact < 1 else "another finger width"
            raise LutError(f"{self.path}: gm/ID {gm_id:g} /V at {current:g} A needs {exact:.3g} fingers of {width:g} um "
                           f"of {device} L {length:g} um, and {fingers} give {achieved:.2f} /V; choose {hint}")
        return Sizing(vgs, fingers, fingers * width, achieved, current, achieved * current)

    @staticmethod
    def _solve(function, low, high):
        """Bisection on an interval where `function` changes sign, a fixed number of halvings."""
        below = function(low) < 0
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            if (function(middle) < 0) == below:
                low = middle
            else:
                high = middle
        return (low + high) / 2


# Monotone cubics

def _slopes(axis, values):
    """Slopes at the points of a monotone cubic along the last axis, as SciPy's PchipInterpolator sets them."""
    steps = np.diff(axis)
    secants = np.diff(values, axis=-1) / steps
    if len(axis) < 3:
        return np.repeat(secants, 2, axis=-1)
    slopes = np.empty_like(values)

    # weighted harmonic mean inside, and zero at a turn
    before, after = secants[..., :-1], secants[..., 1:]
    first, second = 2 * steps[1:] + steps[:-1], steps[1:] + 2 * steps[:-1]
    rising = before * after > 0
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = (first + second) / (first / np.where(rising, before, 1.0) + second / np.where(rising, after, 1.0))
    slopes[..., 1:-1] = np.where(rising, mean, 0.0)

    # three-point ends, held to the sign and three times the end secant
    for end, near, far, near_step, far_step in ((0, secants[..., 0], secants[..., 1], steps[0], steps[1]),
                                                (-1, secants[..., -1], secants[..., -2], steps[-1], steps[-2])):
        slope = ((2 * near_step + far_step) * near - near_step * far) / (near_step + far_step)
        slope = np.where(np.sign(slope) != np.sign(near), 0.0, slope)
        slopes[..., end] = np.where((np.sign(near) != np.sign(far)) & (np.abs(slope) > 3 * np.abs(near)),
                                    3 * near, slope)
    return slopes


def _near(axis, value):
    """The points of an axis that set a monotone cubic between the two around a value: one more on each side."""
    index = int(min(max(np.searchsorted(axis, value, side="right") - 1, 0), len(axis) - 2))
    return slice(max(index - 1, 0), min(index + 3, len(axis)))


class _Curves:
    """Monotone cubics along the last axis, of the logarithm where a whole curve is positive.

    Drain current and conductances are exponential in VGS and VSB below threshold, and the logarithm of the current
    bends in moderate inversion, so a straight line between the logarithms at two points falls below the curve
    between them. A curve that reaches zero or below is fitted as it is.
    """

    def __init__(self, axis, values, logarithm=True):
        self.axis = axis
        self.positive = np.all(values > 0, axis=-1) & logarithm
        self.values = np.where(self.positive[..., None], np.log(np.where(values > 0, values, 1.0)), values)
        self.slopes = _slopes(axis, self.values)

    def __call__(self, at, rows=None):
        """The curves at `at`, or those of the rows given along the axis before the last."""
        axis = self.axis
        values, slopes, positive = self.values, self.slopes, self.positive
        if rows is not None:
            values, slopes, positive = values[..., rows, :], slopes[..., rows, :], positive[..., rows]
        index = int(min(max(np.searchsorted(axis, at, side="right") - 1, 0), len(axis) - 2))
        step = axis[index + 1] - axis[index]
        share = (at - axis[index]) / step
        found = ((1 + 2 * share) * (1 - share) ** 2 * values[..., index]
                 + share * (1 - share) ** 2 * step * slopes[..., index]
                 + share ** 2 * (3 - 2 * share) * values[..., index + 1]
                 + share ** 2 * (share - 1) * step * slopes[..., index + 1])
        return np.where(positive, np.exp(np.where(positive, found, 0.0)), found)


def main(args):
    """`icecap lookup`: one figure at a bias, or the sizing of a device for a gm/ID and a current."""
    table = load(args.corner, args.folder)
    if args.gm_id is not None or args.current is not None:
        if args.gm_id is None or args.current is None:
            raise LutError("sizing needs both --gm-id and --id")
        found = table.size(args.device, args.L, args.W, args.temp, args.gm_id, args.current, args.vds, args.vsb)
        print(f"vgs_v = {found.vgs:.4f}")
        print(f"fingers = {found.fingers}")
        print(f"width_um = {found.width:g}")
        print(f"gm_id_per_v = {found.gm_id:.3f}")
        print(f"gm_s = {found.gm:.4g}")
        return 0
    if args.vgs is None or args.quantity is None:
        raise LutError("a look-up needs a quantity and --vgs")
    value = table.value(args.device, args.quantity, args.L, args.W, args.temp, args.vgs, args.vds, args.vsb)
    print(f"{PRINTED[args.quantity]} = {value:.6g}")
    return 0
