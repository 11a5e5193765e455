"""Design record"""

import os
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KINDS = {
    "pfet_01v8": ("d", "g", "s", "b"),
    "nfet_01v8": ("d", "g", "s", "b"),
    "res_xhigh_po": ("p", "n"),
    "cap_mim_m3_1": ("top", "bottom"),
}
XHIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
PORTS = ("VIN", "VOUT", "VSNS", "VREF", "IBIAS", "VSS")
BIASINGS = ("dynamic", "static")


class DesignError(Exception):
    """A design file that can't be used; the message is one line naming the file and the cause."""


@dataclass
class Device:
    name: str
    kind: str
    pins: dict
    w: float
    l: float
    nf: int = 1
    series: int = 1
    parallel: int = 1
    group: str = ""
    role: str = ""

    @property
    def model(self):
        if self.kind == "res_xhigh_po":
            return f"sky130_fd_pr__res_xhigh_po_{self.w:.2f}".replace(".", "p")
        return f"sky130_fd_pr__{self.kind}"

    @property
    def total_width(self):
        return self.w * self.nf


@dataclass
class Design:
    name: str
    ports: tuple
    devices: list
    path: Path = None
    notes: dict = field(default_factory=dict)
    biasing: str = "dynamic"

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise DesignError(f"{self.path}: no device {name}")

    def nets(self):
        found = dict.fromkeys(self.ports)
        for device in self.devices:
            found.update(dict.fromkeys(device.pins.values()))
        return list(found)

    def params(self):
        """The schematic's parameters, {name: value}, as `PARAM_DEVICE`.

        A transistor's w_ is the instance W, which is the sum over its fingers, because the kit's models and LVS
        both read W as the total width of an nf-finger device.
        """
        values = {}
        for device in self.devices:
            key = device.name.lower()
            if device.kind in ("pfet_01v8", "nfet_01v8"):
                values[f"w_{key}"] = round(device.total_width, 6)
                values[f"l_{key}"] = device.l
                values[f"nf_{key}"] = device.nf
            else:
                values[f"w_{key}"] = device.w
                values[f"l_{key}"] = device.l
        return values


def _number(value, what, path, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{path}: {what} must be a number, not {value!r}")
    if positive and value <= 0:
        raise DesignError(f"{path}: {what} must be positive, not {value}")
    return value


def _device(entry, path):
    if not isinstance(entry, dict) or "name" not in entry:
        raise DesignError(f"{path}: a [[device]] entry has no name")
    name = entry["name"]
    known = {"name", "kind", "pins", "w", "l", "nf", "series", "parallel", "group", "role"}
    unknown = sorted(set(entry) - known)
    if unknown:
        raise DesignError(f"{path}: device {name} has unknown key {unknown[0]}")
    for key in ("kind", "pins", "w", "l"):
        if key not in entry:
            raise DesignError(f"{path}: device {name} has no {key}")
    kind = entry["kind"]
    if kind not in KINDS:
        raise DesignError(f"{path}: device {name} is a {kind}, which is not a sky130A device this tool draws")
    pins = entry["pins"]
    if not isinstance(pins, dict) or set(pins) != set(KINDS[kind]):
        raise DesignError(f"{path}: device {name} needs pins {', '.join(KINDS[kind])}")
    for pin, net in pins.items():
        if not isinstance(net, str) or not net:
            raise DesignError(f"{path}: device {name} pin {pin} names no net")
    w = _number(entry["w"], f"{name}.w", path)
    l = _number(entry["l"], f"{name}.l", path)
    counts = {}
    for key in ("nf", "series", "parallel"):
        value = entry.get(key, 1)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DesignError(f"{path}: {name}.{key} must be a whole number of at least 1, not {value!r}")
        counts[key] = value
    if kind == "res_xhigh_po" and not any(abs(w - width) < 1e-6 for width in XHIGH_PO_WIDTHS):
        raise DesignError(f"{path}: {name}.w = {w} is not a res_xhigh_po width ({', '.join(map(str, XHIGH_PO_WIDTHS))})")
    if kind in ("pfet_01v8", "nfet_01v8") and l < 0.15:
        raise DesignError(f"{path}: {name}.l = {l} is below the 0.15 um minimum of {kind}")
    return Device(name, kind, dict(pins), float(w), float(l), group=entry.get("group", ""), role=entry.get("role", ""), **counts)


def read_toml(path, error=None):
    """The table of a TOML file; a missing or garbled file raises `error` (DesignError by default) with one line."""
    error = error or DesignError
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as fault:
        raise error(f"{path}: not valid TOML ({fault})") from None


def load(path):
    """Read sizes.toml into a Design; any fault raises DesignError."""
    path = Path(path)
    if path.is_dir():
        path = path / "sizes.toml"
    table = read_toml(path)
    cell = table.get("cell")
    if not isinstance(cell, dict) or "name" not in cell:
        raise DesignError(f"{path}: no [cell] table with a name")
    ports = tuple(cell.get("ports", ()))
    if ports != PORTS:
        raise DesignError(f"{path}: [cell] ports must be {' '.join(PORTS)}")
    biasing = cell.get("biasing", "dynamic")
    if biasing not in BIASINGS:
        raise DesignError(f"{path}: [cell] biasing must be {' or '.join(BIASINGS)}, not {biasing!r}")
    entries = table.get("device")
    if not isinstance(entries, list) or not entries:
        raise DesignError(f"{path}: no [[device]] entries")
    devices = [_device(entry, path) for entry in entries]
    names = [device.name for device in devices]
    for name in names:
        if names.count(name) > 1:
            raise DesignError(f"{path}: device {name} is listed twice")
    return Design(cell["name"], ports, devices, path, table.get("notes", {}), biasing)


def write_atomic(path, text):
    """Write a file through a temporary file in its folder, so no half-written file is left."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)

        # give the file the usual mode, since mkstemp makes it private
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(temporary, 0o666 & ~mask)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


# Writing

def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return f"{value:g}" if "e" not in f"{value:g}" else repr(value)
    return str(value)


def text(record, header=(), comments=None):
    """sizes.toml of a design, with `header` as its first comment lines and `comments` {device name: line} above
    a device; design.load reads it back to an equal record."""
    comments = comments or {}
    lines = [f"# {line}" if line else "#" for line in header]
    lines += ["", "[cell]", f'name = "{record.name}"', "ports = [" + ", ".join(f'"{port}"' for port in record.ports) + "]"]
    if record.biasing != "dynamic":
        lines.append(f'biasing = "{record.biasing}"')
    for device in record.devices:
        lines.append("")
        if device.name in comments:
            lines.append(f"# {comments[device.name]}")
        lines += ["[[device]]", f'name = "{device.name}"', f'kind = "{device.kind}"']
        if device.group:
            lines.append(f'group = "{device.group}"')
        if device.role:
            lines.append(f'role = "{device.role}"')
        pins = ", ".join(f'{pin} = "{net}"' for pin, net in device.pins.items())
        lines += [f"pins = {{{pins}}}", f"w = {_value(float(device.w))}", f"l = {_value(float(device.l))}"]
        for key in ("nf", "series", "parallel"):
            if getattr(device, key) != 1 or (key == "nf" and device.kind in ("pfet_01v8", "nfet_01v8")):
                lines.append(f"{key} = {getattr(device, key)}")
    if record.notes:
        lines += ["", "[notes]"] + [f"{key} = {_value(value)}" for key, value in record.notes.items()]
    return "\n".join(lines) + "\n"
