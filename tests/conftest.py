"""Shared fixtures"""

import json
import math
from pathlib import Path

import pytest

from icecap import design as record

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "ldo_analog_rail"
SIZES = ROOT / "design" / "ldo_analog_rail" / "sizes.toml"
MODEL_TABLES = ROOT / "build" / "lut" / "ldo_analog_rail"

# modules whose code computes the model's predictions, each a prerequisite of sizes.toml in the Makefile
PREDICTED_BY = ("model", "paper", "lut", "measure", "poles", "spice", "size")

# Files that size the design for minutes, handed to the workers first, because a worker that takes one of them
# last keeps the whole run waiting on it. pyproject.toml turns off the order of xdist, which hands out the files
# with the most tests first. make test prints the longest tests, by which the list is kept.
LONG_FILES = ("test_size.py", "test_size_runs.py", "test_dynamic_bias.py")


def pytest_collection_modifyitems(config, items):
    # move the long files to the front, every other file and every test of a file keeping its order
    rank = {name: index for index, name in enumerate(LONG_FILES)}
    items.sort(key=lambda item: rank.get(item.path.name, len(LONG_FILES)))


class BuiltPrediction:
    """The model's cases and faults that `icecap size` wrote to prediction.json when make design built the
    committed design."""

    def __init__(self, path):
        self.path = path
        self.text = json.loads(path.read_text())
        self.cases = self.text["predictions"]
        self.faults = self.text["faults"]
        self.loads = self.text["conditions"]["iload_a"]
        self.cloads = self.text["conditions"]["cload_f"]
        self.design = record.load(SIZES)

    def case(self, corner, iload, cload):
        """The figures of one corner, load in A and CLOAD in F."""
        found = [case for case in self.cases if case["corner"] == corner and math.isclose(case["iload_ma"], iload * 1e3)
                 and math.isclose(case["cload_pf"], cload * 1e12, abs_tol=1e-9)]
        assert len(found) == 1, f"{self.path} holds {len(found)} cases at {corner}, {iload:g} A and {cload:g} F"
        return found[0]

    def predict(self, design, corners, tables, work, loads, cloads, jobs):
        """The cases and faults of `icecap size` for the committed design, in place of a fresh run of the model."""
        print(f"taking the model's cases from {self.path.relative_to(ROOT)}")
        assert design.devices == self.design.devices, "the sized design differs from the committed one"
        assert Path(tables).resolve() == MODEL_TABLES
        assert [case["corner"] for case in self.cases[::len(self.loads) * len(self.cloads)]] == list(corners)
        assert list(loads) == self.loads and list(cloads) == self.cloads
        return self.cases, self.faults


@pytest.fixture(scope="session")
def built_prediction():
    """prediction.json of build/ldo_analog_rail, checked to be of the committed design and newer than its code."""
    path = BUILT / "prediction.json"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; make it with `make design`")

    # refuse a build of other sizes, tables or code
    if record.load(BUILT / "sizes.toml").devices != record.load(SIZES).devices:
        pytest.fail(f"{BUILT.relative_to(ROOT)} holds other sizes than {SIZES.relative_to(ROOT)}; run `make design`")
    found = BuiltPrediction(path)
    if (ROOT / found.text["model_tables"]).resolve() != MODEL_TABLES:
        pytest.fail(f"{path.relative_to(ROOT)} was predicted with the tables in {found.text['model_tables']}")
    sources = [ROOT / "src" / "icecap" / f"{name}.py" for name in PREDICTED_BY] + sorted(MODEL_TABLES.glob("*.npz"))
    newer = [source for source in sources if source.stat().st_mtime > path.stat().st_mtime]
    if newer:
        pytest.fail(f"{newer[0].relative_to(ROOT)} is newer than {path.relative_to(ROOT)}; remove "
                    f"{(BUILT / 'sizes.toml').relative_to(ROOT)} and run `make design`")
    print(f"reading the model's {len(found.cases)} cases from {path.relative_to(ROOT)}")
    return found
