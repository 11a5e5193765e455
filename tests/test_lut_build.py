"""Building the device tables: kit contents, deck, terminal figures and the command"""

import os
import re
import subprocess
import sys
from argparse import Namespace
from pathlib import Path

import numpy as np
import pytest

from icecap import lut, lut_build, lut_check, spice
from icecap.design import DesignError
from icecap.lut import Grid, LutError


def one_line(error):
    return "\n" not in str(error.value)


# Kit contents

def test_kit_corners_hold_the_five_process_corners():
    assert {"tt", "ss", "ff", "sf", "fs"} <= set(lut_build.kit_corners())
    assert "tt_mm" not in lut_build.kit_corners()


def test_kit_devices_are_the_1v8_mos_devices():
    devices = lut_build.kit_devices()
    assert {"nfet_01v8", "pfet_01v8"} <= set(devices)
    assert all(re.match(r"^[np]fet_01v8", device) for device in devices)


def test_bins_of_nfet_start_at_the_minimum_length():
    found = lut_build.bins("nfet_01v8")
    assert min(entry[0] for entry in found) == pytest.approx(0.15)
    lut_build.check_bin("nfet_01v8", 0.15, 1.0, found)
    lut_build.check_bin("nfet_01v8", 1.0, 8.0, found)


def test_length_without_a_bin_fails_naming_the_bins():
    with pytest.raises(LutError, match=r"L 0.1 um has no bin of nfet_01v8 at W 1 um in sky130A \(bins cover L 0.15 to") as error:
        lut_build.check_bin("nfet_01v8", 0.1, 1.0, lut_build.bins("nfet_01v8"))
    assert one_line(error)


def test_width_without_a_bin_fails():
    with pytest.raises(LutError, match="W 0.2 um has no bin of pfet_01v8"):
        lut_build.check_bin("pfet_01v8", 0.5, 0.2, lut_build.bins("pfet_01v8"))


def test_bin_edges_by_hand():
    found = [(0.15, 0.18, 1.0, 2.0), (0.18, 0.25, 1.0, 2.0)]
    lut_build.check_bin("nfet_01v8", 0.15, 1.0, found)
    lut_build.check_bin("nfet_01v8", 0.18, 1.999, found)
    with pytest.raises(LutError, match="L 0.25 um has no bin"):
        lut_build.check_bin("nfet_01v8", 0.25, 1.0, found)
    with pytest.raises(LutError, match="W 2 um has no bin"):
        lut_build.check_bin("nfet_01v8", 0.2, 2.0, found)


def test_default_temperatures_are_those_of_the_corner_table():
    assert lut_build.default_temps() == (-40.0, 27.0, 125.0)


# Deck

@pytest.fixture(scope="module")
def deck_text():
    grid = Grid("tt", lut.DEVICES, lut.LENGTHS, lut.WIDTHS, (-40.0, 27.0, 125.0))
    return lut_build.deck(grid, spice.header(spice.Corner("tt", "tt", 1.8, 27.0)))


def test_deck_has_one_instance_a_device_length_and_width(deck_text):
    instances = [line for line in deck_text.splitlines() if line.startswith("x")]
    assert len(instances) == len(lut.DEVICES) * len(lut.LENGTHS) * len(lut.WIDTHS)
    assert sum("sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=1.12" in line for line in instances) == 1
    assert all(" m=" not in line and " nf=" not in line and " nrd=" not in line for line in instances)


def test_deck_reads_the_corner_once_and_never_alters_a_length(deck_text):
    assert deck_text.count("models_fet.spice") == 1
    assert not re.search(r"alter\s+@?\S*\[?l\]?\s*=", deck_text)
    assert "alter @" not in deck_text


def test_deck_sweeps_every_bias_and_temperature_in_turn(deck_text):
    lines = deck_text.splitlines()
    sweeps = [line for line in lines if line.startswith("dc ")]
    assert len(sweeps) == 21
    assert set(sweeps) == {"dc vgs 0 1.8 0.025 vds 0 1.8 0.05"}
    assert [line for line in lines if line.startswith("option temp")] == ["option temp=-40", "option temp=27", "option temp=125"]
    assert [line for line in lines if line.startswith("alter vsb")].count("alter vsb dc=0.9") == 3


def test_deck_drives_the_pfet_with_negated_voltages(deck_text):
    assert "egp gp 0 g 0 -1" in deck_text and "edp dp 0 d 0 -1" in deck_text
    pfets = [line for line in deck_text.splitlines() if "pfet_01v8 " in line and line.startswith("x")]
    assert all(line.split()[1:5] == ["dp", "gp", "0", "sb"] for line in pfets)


def test_uneven_grid_fails():
    grid = Grid("tt", ("nfet_01v8",), (0.5,), (1.0,), (27.0,), vgs=(0.0, 0.1, 0.3))
    with pytest.raises(LutError, match="VGS grid must be evenly spaced"):
        lut_build.deck(grid, "")


# Terminal figures

def intrinsic(**changes):
    values = {"id": 1e-4, "gm": 1e-3, "gds": 0.0, "gmbs": 0.0, "vth": -0.5, "vdsat": -0.1, "cgg": 1e-15,
              "cgs": -0.6e-15, "cgd": -0.1e-15, "cdg": -0.2e-15, "cdd": 0.05e-15, "cds": -0.02e-15,
              "csg": -0.3e-15, "csd": -0.01e-15, "css": 0.3e-15, "cgso": 0.2e-15, "cgdo": 0.2e-15, "cgbo": 0.0,
              "capbd": 0.4e-15, "capbs": 0.4e-15}
    values.update(changes)
    return {key: np.array(value) for key, value in values.items()}


def test_terminal_figures_without_resistance_add_overlap_and_junction():
    figures = lut_build.terminal(intrinsic(), 0.0, 0.0)
    assert figures["gm"] == pytest.approx(1e-3)
    assert figures["cgg"] == pytest.approx(1.4e-15)
    assert figures["cgs"] == pytest.approx(0.8e-15)
    assert figures["cgd"] == pytest.approx(0.3e-15)
    assert figures["cdd"] == pytest.approx(0.65e-15)
    assert figures["css"] == pytest.approx(0.9e-15)
    assert figures["vth"] == pytest.approx(0.5) and figures["vdsat"] == pytest.approx(0.1)


def test_terminal_figures_by_hand_with_source_and_drain_resistance():
    # D = 1 + gm Rs = 1.1, so gm at the pins is 0.909 mS; the gate's charge sees the source move by Rs gm/D
    # cgg = 1.4 + (-0.3)(-50)(0.909m) + (-0.8)(100)(0.909m) = 1.340909 fF
    # cgs = -[(-0.3)(-50)(-0.909m) + (-0.8)(1 - 0.0909)] = 0.740909 fF
    # the drain's current returns through Rs, so cdd takes gm Rs/D of the source's csd: 0.65 - 0.01/11 fF
    figures = lut_build.terminal(intrinsic(), 100.0, 50.0)
    assert figures["gm"] == pytest.approx(1e-3 / 1.1)
    assert figures["cgg"] == pytest.approx(1.340909e-15, rel=1e-6)
    assert figures["cgs"] == pytest.approx(0.740909e-15, rel=1e-6)
    assert figures["cgd"] == pytest.approx(0.3e-15)
    assert figures["cdd"] == pytest.approx(0.649091e-15, rel=1e-6)
    assert figures["id"] == pytest.approx(1e-4)


def test_terminal_output_conductance_by_hand():
    # gds alone: D = 1 + gds (Rs + Rd) = 1.0015
    figures = lut_build.terminal(intrinsic(gm=0.0, gds=1e-5), 100.0, 50.0)
    assert figures["gds"] == pytest.approx(1e-5 / 1.0015)


def test_resistances_from_the_operating_point():
    grid = Grid("tt", ("nfet_01v8",), (0.5,), (1.0,), (27.0,))
    point = {"id_0_0_0": np.array([1e-4]), "vgs_0_0_0": np.array([1.79]), "vds_0_0_0": np.array([1.785])}
    assert lut_build.resistances(point, "x0_0_0", grid) == pytest.approx((100.0, 50.0))


def test_resistances_without_current_fail():
    grid = Grid("tt", ("nfet_01v8",), (0.5,), (1.0,), (27.0,))
    point = {"id_0_0_0": np.array([0.0]), "vgs_0_0_0": np.array([1.8]), "vds_0_0_0": np.array([1.8])}
    with pytest.raises(LutError, match="carries 0 A"):
        lut_build.resistances(point, "x0_0_0", grid)


def test_missing_operating_point_figure_fails():
    grid = Grid("tt", ("nfet_01v8",), (0.5,), (1.0,), (27.0,))
    with pytest.raises(LutError, match="operating point has no id_0_0_0"):
        lut_build.resistances({}, "x0_0_0", grid)


def test_garbled_list_fails():
    args = Namespace(corners="tt", devices="nfet_01v8", L="0.5,half", W="1", temps="27", jobs=1)
    with pytest.raises(LutError, match="--L 0.5,half: not a comma-separated list of numbers"):
        lut_build.grids(args)


def test_symmetric_figures_at_zero_drain_voltage():
    grid = Grid("tt", ("nfet_01v8",), (0.5,), (1.0,), (27.0,), vds=(0.0, 0.05, 0.1))
    figures = {name: np.array([[1.0], [2.0], [3.0]]) for name in ("cgs", "cgd", "cdd", "css")}
    figures["cgd"] = np.array([[3.0], [2.0], [1.0]])
    figures["css"] = np.array([[5.0], [5.0], [5.0]])
    result = lut_build.symmetric(figures, grid)
    assert result["cgs"][0, 0] == result["cgd"][0, 0] == 2.0
    assert result["cdd"][0, 0] == 3.0
    assert result["cgs"][1, 0] == 2.0 and result["cgd"][2, 0] == 1.0 and result["cdd"][2, 0] == 3.0


class Plain:
    """An output that is not a terminal, as in a CI log."""

    def __init__(self, terminal=False):
        self.text = ""
        self.terminal = terminal

    def isatty(self):
        return self.terminal

    def write(self, text):
        self.text += text

    def flush(self):
        pass


def build_two_corners(progress):
    """The updates of a build of two corners, as the workers send them."""
    for corner in ("tt", "ss"):
        progress.update(corner, state="sweeping")
        for done in range(12):
            progress.update(corner, done=done)
        progress.update(corner, done=12, state="checking")
        progress.update(corner, state="written")


def test_progress_off_a_terminal_prints_the_start_and_end_of_each_corner():
    stream = Plain()
    build_two_corners(lut_build.Progress(["tt", "ss"], 12, stream))
    lines = stream.text.splitlines()
    print("\n".join(lines))
    assert len(lines) == 4
    assert "tt 0/12 sweeping" in lines[0] and "0/24 sweeps" in lines[0]
    assert "tt 12/12 written" in lines[1] and "12/24 sweeps" in lines[1]
    assert "ss 0/12 sweeping" in lines[2]
    assert "ss 12/12 written" in lines[3] and "24/24 sweeps" in lines[3]


def test_progress_off_a_terminal_prints_a_failed_corner():
    stream = Plain()
    progress = lut_build.Progress(["tt"], 12, stream)
    progress.update("tt", state="sweeping")
    progress.update("tt", done=5)
    progress.update("tt", state="failed")
    lines = stream.text.splitlines()
    assert len(lines) == 2 and "tt 5/12 failed" in lines[1]


def test_progress_on_a_terminal_redraws_one_line():
    stream = Plain(terminal=True)
    progress = lut_build.Progress(["tt", "ss"], 12, stream)
    build_two_corners(progress)
    progress.close()
    assert stream.text.count("\n") == 1
    assert stream.text.count("\r") == 2 * (1 + 12 + 2)


# Command

SMALL = ["--corners", "tt", "--devices", "nfet_01v8", "--L", "0.5", "--W", "1", "--temps", "27"]


def icecap_lut(out, *words, env=None):
    return subprocess.run([sys.executable, "-m", "icecap.cli", "lut", "--out", str(out), "-j", "1", *words],
                          capture_output=True, text=True, env=env)


def assert_fails_cleanly(result, out, message):
    assert result.returncode == 2, result.stderr
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert message in result.stderr
    assert not out.exists() or not any(out.iterdir())


def test_missing_pdk_root_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    out = tmp_path / "lut"
    assert_fails_cleanly(icecap_lut(out, *SMALL, env=env), out, "PDK_ROOT is not set")


def test_unknown_corner_fails(tmp_path):
    out = tmp_path / "lut"
    assert_fails_cleanly(icecap_lut(out, "--corners", "tt,xx"), out, "corner xx is not in sky130A's combined library (it has tt")


def test_length_without_a_bin_fails_from_the_command(tmp_path):
    out = tmp_path / "lut"
    assert_fails_cleanly(icecap_lut(out, "--L", "0.1,0.5"), out, "L 0.1 um has no bin of nfet_01v8")


def test_device_of_another_kit_fails(tmp_path):
    out = tmp_path / "lut"
    assert_fails_cleanly(icecap_lut(out, "--devices", "nokit_nfet"), out,
                         "device nokit_nfet is not a 1.8 V MOS device of sky130A (it has")


def test_failing_ngspice_leaves_no_table(tmp_path):
    # an ngspice on PATH that fails at once
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\necho 'Error: no simulator here'\nexit 1\n")
    (tools / "ngspice").chmod(0o755)
    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}")
    out = tmp_path / "lut"
    assert_fails_cleanly(icecap_lut(out, *SMALL, env=env), out, "tt: ngspice failed (Error: no simulator here)")


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    out = tmp_path_factory.mktemp("small") / "lut"
    result = icecap_lut(out, *SMALL)
    assert result.returncode == 0, result.stderr
    return out, result


def test_small_table_is_built_and_checked(small):
    out, result = small
    table = lut.load("tt", out, Grid("tt", ("nfet_01v8",), (0.5,), (1.0,), (27.0,)))
    assert "ngspice-45" in table.meta["ngspice"]
    assert all(entry["error"] <= entry["tolerance"] for entry in table.meta["checks"])
    assert {entry["figure"] for entry in table.meta["checks"]} == set(lut_check.TOLERANCES)
    assert "7/7 sweeps" in result.stdout
    assert not list(out.glob(".*partial"))
    assert not (out.parent / "lut-runs" / "tt").exists()


def test_small_table_is_kept_when_up_to_date(small):
    out, _ = small
    result = icecap_lut(out, *SMALL)
    assert result.returncode == 0
    assert "is up to date" in result.stdout


def test_table_of_another_grid_is_rebuilt(small, tmp_path):
    out, _ = small
    copy = tmp_path / "lut"
    copy.mkdir()
    (copy / "sky130A_tt.npz").write_bytes((out / "sky130A_tt.npz").read_bytes())
    result = icecap_lut(copy, *SMALL[:-2], "--temps=-40,27")
    assert result.returncode == 0, result.stderr
    assert "rebuilding" in result.stdout and "temps" in result.stdout
    assert lut.read(copy / "sky130A_tt.npz").grid.temps == (-40.0, 27.0)


def test_truncated_table_is_rebuilt(small, tmp_path):
    out, _ = small
    copy = tmp_path / "lut"
    copy.mkdir()
    (copy / "sky130A_tt.npz").write_bytes((out / "sky130A_tt.npz").read_bytes()[:5000])
    result = icecap_lut(copy, *SMALL)
    assert result.returncode == 0, result.stderr
    assert "rebuilding" in result.stdout and "not a readable table" in result.stdout
    lut.read(copy / "sky130A_tt.npz")


def test_table_that_disagrees_with_the_second_simulation_is_refused(tmp_path, monkeypatch):
    # a table whose gm reads twice the second simulation must not be written
    real = lut_check.comparisons

    def doubled(*arguments):
        found = real(*arguments)
        for item in found:
            if item.figure == "gm":
                item.table *= 2
        return found

    monkeypatch.setattr(lut_check, "comparisons", doubled)
    out = tmp_path / "lut"
    args = Namespace(corners="tt", devices="nfet_01v8", L="0.5", W="1", temps="27", jobs=1, out=str(out),
                     force=False, argv=[])
    with pytest.raises(LutError, match="disagrees with a second simulation in 2 figures, worst tt: gm of nfet_01v8") as error:
        lut_build.main(args)
    assert one_line(error)
    assert not out.exists() or not any(out.iterdir())


def test_release_of_ngspice():
    assert lut_build._release("ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970") == "ngspice-45"
    assert lut_build.ngspice_release().startswith("ngspice-")


def test_design_sizes_are_those_of_the_committed_transistors():
    folder = Path(__file__).resolve().parents[1] / "design" / "ldo_analog_rail"
    devices, lengths, widths, sizes = lut_build.design_sizes(folder)
    assert devices == ("nfet_01v8", "pfet_01v8")
    assert lengths == (0.18, 0.35, 0.5, 1.0, 2.0, 8.0)
    assert 11.0 in widths and 2.2 in widths and 4.25 in widths
    assert ("pfet_01v8", 0.18, 11.0) in sizes and ("nfet_01v8", 8.0, 0.45) in sizes
    assert ("pfet_01v8", 8.0, 0.45) not in sizes
    assert len(sizes) < len(devices) * len(lengths) * len(widths)


# Design tables: only the sizes the design holds

SPARSE = Grid("tt", ("nfet_01v8", "pfet_01v8"), (0.5, 1.0), (1.0, 2.0), (27.0,),
              sizes=(("nfet_01v8", 0.5, 2.0), ("pfet_01v8", 1.0, 1.0)))


def test_sparse_grid_sweeps_only_its_sizes():
    print("sweep deck of a grid with two sizes of eight combinations")
    assert [entry[1:] for entry in lut_build.names(SPARSE)] == [("nfet_01v8", 0.5, 2.0), ("pfet_01v8", 1.0, 1.0)]
    assert {(lone.device, lone.length, lone.width) for lone in lut_check.lones(SPARSE)} == set(SPARSE.sizes)
    instances = [line for line in lut_build.deck(SPARSE, "* models\n").splitlines() if line.startswith("x")]
    assert len(instances) == 2


def test_grids_of_other_sizes_differ_in_either_order():
    other = Grid("tt", SPARSE.devices, SPARSE.lengths, SPARSE.widths, SPARSE.temps, sizes=SPARSE.sizes[:1])
    assert SPARSE.difference(other).startswith("sizes nfet_01v8 L 0.5 W 2 against")
    assert other.difference(SPARSE).startswith("sizes nfet_01v8 L 0.5 W 2, pfet_01v8 L 1 W 1 against")
    assert SPARSE.difference(SPARSE) is None
    dense = Grid("tt", SPARSE.devices, SPARSE.lengths, SPARSE.widths, SPARSE.temps)
    assert dense.difference(SPARSE) is not None and SPARSE.difference(dense) is not None


def test_design_of_a_garbled_size_fails(tmp_path):
    text = (Path(__file__).resolve().parents[1] / "design" / "ldo_analog_rail" / "sizes.toml").read_text()
    (tmp_path / "sizes.toml").write_text(text.replace("w = 11\n", "w = \"eleven\"\n", 1))
    with pytest.raises(DesignError, match="w"):
        lut_build.design_sizes(tmp_path)


@pytest.fixture(scope="module")
def sparse_table(tmp_path_factory):
    print("sweep of a sparse grid: two sizes of eight")
    out = tmp_path_factory.mktemp("sparse") / "lut"
    grid = Grid("tt", ("nfet_01v8", "pfet_01v8"), (0.5, 1.0), (1.0, 2.0), (27.0,),
                sizes=(("nfet_01v8", 0.5, 2.0), ("pfet_01v8", 1.0, 1.0)))
    lut_build.build_tables([grid], out, 1, False, "icecap lut --design (test)")
    return lut.read(lut.table_path(out, "tt"))


def test_sparse_table_holds_only_its_sizes(sparse_table):
    assert sparse_table.grid.sizes == (("nfet_01v8", 0.5, 2.0), ("pfet_01v8", 1.0, 1.0))
    current = sparse_table.arrays["nfet_01v8.id"]
    assert np.all(np.isfinite(current[0, 1])) and np.all(np.isnan(current[0, 0])) and np.all(np.isnan(current[1]))
    assert sparse_table.value("nfet_01v8", "id", 0.5, 2.0, 27.0, 0.9, 0.9) > 1e-6
    assert sparse_table.value("pfet_01v8", "gm_id", 1.0, 1.0, 27.0, 0.6, 0.9) > 1
    assert {(entry["device"], entry["length"], entry["width"]) for entry in sparse_table.meta["checks"]} == \
        set(sparse_table.grid.sizes)


def test_sparse_table_refuses_a_size_it_does_not_hold(sparse_table):
    with pytest.raises(LutError, match=r"nfet_01v8 at L 1 um and W 2 um is not in the table, which holds only "
                                       r"nfet_01v8 L 0.5 W 2, pfet_01v8 L 1 W 1") as error:
        sparse_table.value("nfet_01v8", "id", 1.0, 2.0, 27.0, 0.9, 0.9)
    assert one_line(error)


def test_sparse_table_with_a_gap_in_a_held_size_is_refused(sparse_table, tmp_path):
    arrays = {key: value.copy() for key, value in sparse_table.arrays.items()}
    arrays["pfet_01v8.gm"][1, 0, 0, 0, 5, 5] = np.nan
    with pytest.raises(LutError, match="pfet_01v8.gm holds values that are not finite at pfet_01v8 L 1 W 1"):
        lut.refuse(sparse_table.grid, arrays)
    arrays["pfet_01v8.gm"][1, 0, 0, 0, 5, 5] = sparse_table.arrays["pfet_01v8.gm"][1, 0, 0, 0, 5, 5]
    arrays["pfet_01v8.gm"][0, 1, 0, 0, 5, 5] = np.inf
    lut.refuse(sparse_table.grid, arrays)


def test_design_without_transistors_fails(tmp_path):
    text = (Path(__file__).resolve().parents[1] / "design" / "ldo_analog_rail" / "sizes.toml").read_text()
    blocks = text.split("[[device]]")
    kept = [block for block in blocks if not any(f'kind = "{kind}"' in block for kind in lut.DEVICES)]
    assert len(kept) < len(blocks)
    (tmp_path / "sizes.toml").write_text("[[device]]".join(kept))
    with pytest.raises(LutError, match="no transistors"):
        lut_build.design_sizes(tmp_path)


def test_design_sizes_of_a_missing_folder_fail(tmp_path):
    with pytest.raises(DesignError, match="nothing: no such file"):
        lut_build.design_sizes(tmp_path / "nothing")
