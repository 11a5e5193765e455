"""Specification of a regulator"""

from dataclasses import dataclass, field
from pathlib import Path

from icecap.design import DesignError, read_toml

ROW_KEYS = {"name", "figure", "min", "max", "stretch", "at", "samples", "corners"}
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}


@dataclass
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    stretch: bool = False
    at: dict = field(default_factory=dict)
    samples: int = 0
    corners: tuple = ()
    unit: str = ""

    @property
    def runs(self):
        """Runs a corner takes, one for each combination of the row's conditions."""
        count = 1
        for values in self.at.values():
            count *= len(values) if isinstance(values, list) else 1
        return count

    def margin(self, value):
        """Distance inside the nearer limit, negative when outside."""
        margins = []
        if self.min is not None:
            margins.append(value - self.min)
        if self.max is not None:
            margins.append(self.max - value)
        return min(margins)

    def limit(self):
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}"
        if self.max is not None:
            return f"at most {self.max:g}"
        return f"at least {self.min:g}"


@dataclass
class Spec:
    name: str
    kit: str
    conditions: dict
    corners: list
    rows: list
    path: Path = None
    sizing: dict = field(default_factory=dict)

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise DesignError(f"{self.path}: no row {name}")


def _row(entry, path):
    if not isinstance(entry, dict) or "name" not in entry:
        raise DesignError(f"{path}: a [[row]] has no name")
    unknown = sorted(set(entry) - ROW_KEYS)
    if unknown:
        raise DesignError(f"{path}: row {entry['name']} has unknown key {unknown[0]}")
    if "figure" not in entry:
        raise DesignError(f"{path}: row {entry['name']} has no figure")
    if "min" not in entry and "max" not in entry:
        raise DesignError(f"{path}: row {entry['name']} has neither min nor max")
    for key in ("min", "max"):
        if key in entry and (isinstance(entry[key], bool) or not isinstance(entry[key], (int, float))):
            raise DesignError(f"{path}: row {entry['name']} {key} must be a number, not {entry[key]!r}")
    return Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), bool(entry.get("stretch", False)),
               dict(entry.get("at", {})), int(entry.get("samples", 0)), tuple(entry.get("corners", ())))


def _corner(entry, path):
    if not isinstance(entry, dict) or not {"name", "process", "vdd", "temp"} <= set(entry):
        raise DesignError(f"{path}: a [[corner]] needs name, process, vdd and temp")
    unknown = sorted(set(entry) - CORNER_KEYS)
    if unknown:
        raise DesignError(f"{path}: corner {entry['name']} has unknown key {unknown[0]}")
    return dict(entry)


def load(path):
    """Read a specification; any fault raises DesignError with one line."""
    path = Path(path)
    table = read_toml(path)
    for key in ("name", "kit", "conditions", "corner", "row"):
        if key not in table:
            raise DesignError(f"{path}: no {key}")
    corners = [_corner(entry, path) for entry in table["corner"]]
    rows = [_row(entry, path) for entry in table["row"]]
    sizing = table.get("sizing", {})
    if not isinstance(sizing, dict):
        raise DesignError(f"{path}: sizing must be a table")
    return Spec(table["name"], table["kit"], dict(table["conditions"]), corners, rows, path, dict(sizing))
