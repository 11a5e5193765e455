"""Tests of the ngspice runner"""

from pathlib import Path

import numpy as np
import pytest

from icecap import spice
from icecap.pdk import PdkError
from icecap.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ldo_analog_rail.limits.toml"

DIVIDER = """divider trial
v1 top 0 {vdd}
r1 top mid {upper}
r2 mid 0 1k tc1=0.01
.control
op
echo "mid_v = $&v(mid)"
.endc
.end
"""

CELL = """* empty cell
.subckt nothing a
r1 a 0 1meg
.ends nothing
"""


@pytest.fixture
def cell(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CELL)
    return path


@pytest.fixture
def divider(tmp_path):
    path = tmp_path / "divider.sp"
    path.write_text(DIVIDER)
    return path


def test_corner_table_of_the_limits():
    table = spice.corners(LIMITS)
    assert list(table) == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    assert table["tt"] == spice.Corner("tt", "tt", 1.8, 27, "nom", "nom")
    assert table["ss_cold"] == spice.Corner("ss_cold", "ss", 1.62, -40, "high", "high")
    assert table["ff_hot"] == spice.Corner("ff_hot", "ff", 1.98, 125, "low", "low")


def test_corner_table_missing_fails(tmp_path):
    with pytest.raises(SpiceError, match="no such file"):
        spice.corners(tmp_path / "absent.toml")


def test_corner_table_garbled_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(SpiceError, match="limits.toml"):
        spice.corners(path)


def test_corner_without_supply_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = 'tt'\nprocess = 'tt'\ntemp = 27\n")
    with pytest.raises(SpiceError, match="a corner has no vdd"):
        spice.corners(path)


def test_corner_with_unknown_passives_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = 'x'\nprocess = 'tt'\nvdd = 1.8\ntemp = 27\nres = 'wcs'\ncap = 'low'\n")
    with pytest.raises(SpiceError, match="res wcs"):
        spice.corners(path)


def test_typical_header_keeps_nominal_passives():
    text = spice.header(spice.corners(LIMITS)["tt"])
    assert "continuous/parameters_fet_tt.spice" in text
    assert "continuous/parameters_res_nom.spice" in text
    assert "rescap/res_typical__cap_typical__lin.spice" in text
    assert ".temp 27\n" in text
    assert ".param vdd=1.8\n" in text
    assert ".lib" not in text


def test_slow_hot_header_takes_high_passives():
    text = spice.header(spice.corners(LIMITS)["ss_hot"])
    for name in ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high",
                 "res_high__cap_high.spice", "res_high__cap_high__lin.spice", "corners/ss.spice"):
        assert name in text
    for name in ("_nom", "typical", "_tt"):
        assert name not in text
    assert ".temp 125\n" in text
    assert ".param vdd=1.62\n" in text


def test_fast_cold_header_takes_low_passives():
    text = spice.header(spice.corners(LIMITS)["ff_cold"])
    assert "parameters_res_low" in text and "res_low__cap_low__lin.spice" in text
    assert ".temp -40\n" in text


def test_header_without_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(PdkError, match="holds no sky130A"):
        spice.header(spice.corners(LIMITS)["tt"])


def test_figures_are_read_from_name_value_lines():
    found = spice.figures("Note: something\nmid_v = 0.9\n  gain_db = 6.5e1 \nno. of rows : 3\n")
    assert found == {"mid_v": 0.9, "gain_db": 65.0}


def test_garbled_figure_fails():
    with pytest.raises(SpiceError, match="mid_v = 0.9x is not a number"):
        spice.figures("mid_v = 0.9x\n")


def test_run_reads_figures_at_the_corner(tmp_path, divider, cell):
    found = spice.run(divider, cell, spice.corners(LIMITS)["ss_hot"], tmp_path / "run", {"upper": "1k"},
                      expect=["mid_v"])
    # 1.62 V over 1k and 1.98k, the lower resistor taken 98 C above its nominal temperature
    assert found["mid_v"] == pytest.approx(1.62 * 1.98 / 2.98, rel=1e-5)
    assert (tmp_path / "run" / ".spiceinit").read_text().startswith("set num_threads=1")
    assert (tmp_path / "run" / "run.sp").read_text().startswith("divider trial\n")


def test_parameter_of_a_run_overrides_the_default_of_the_deck(tmp_path, cell):
    deck = tmp_path / "defaults.sp"
    deck.write_text(DIVIDER.replace("r1 top mid {upper}", ".param upper=3k\nr1 top mid {upper}"))
    corner = spice.corners(LIMITS)["tt"]
    print("running the divider with its own upper resistor, then with the run's")
    assert spice.run(deck, cell, corner, tmp_path / "own", expect=["mid_v"])["mid_v"] == pytest.approx(1.8 / 4, rel=1e-5)
    found = spice.run(deck, cell, corner, tmp_path / "set", {"upper": "1k"}, expect=["mid_v"])
    assert found["mid_v"] == pytest.approx(0.9, rel=1e-5)


def test_run_with_missing_figure_fails(tmp_path, divider, cell):
    with pytest.raises(SpiceError, match="no gain_db in the output"):
        spice.run(divider, cell, spice.corners(LIMITS)["tt"], tmp_path / "run", {"upper": "1k"},
                  expect=["mid_v", "gain_db"])


def test_run_with_ngspice_error_fails_in_one_line(tmp_path, divider, cell):
    # a parameter that nothing sets stops ngspice
    with pytest.raises(SpiceError, match="ngspice failed") as caught:
        spice.run(divider, cell, spice.corners(LIMITS)["tt"], tmp_path / "run", {}, expect=["mid_v"])
    assert "\n" not in str(caught.value)


def test_run_with_missing_deck_fails(tmp_path, cell):
    with pytest.raises(SpiceError, match="absent.sp: missing"):
        spice.run(tmp_path / "absent.sp", cell, spice.corners(LIMITS)["tt"], tmp_path / "run")


def test_run_with_missing_netlist_fails(tmp_path, divider):
    with pytest.raises(SpiceError, match="cell.spice: missing"):
        spice.run(divider, tmp_path / "cell.spice", spice.corners(LIMITS)["tt"], tmp_path / "run")


def test_run_with_failing_post_fails(tmp_path, divider, cell):
    with pytest.raises(SpiceError, match="ring.txt: missing"):
        spice.run(divider, cell, spice.corners(LIMITS)["tt"], tmp_path / "run", {"upper": "1k"},
                  post=["python3", "-m", "icecap.measure", "ring"])


# Binary raw files

def raw_file(path, names, rows, flags="real"):
    header = ["Title: trial", "Date: now", "Command: ngspice-45", "Plotname: DC transfer characteristic",
              f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = []
    for row in rows:
        for value in row:
            values += [value.real, value.imag] if flags == "complex" else [value]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.array(values, dtype="<f8").tobytes())
    return path


def test_raw_file_is_read(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(v-sweep)", "v(out)"], [(0.0, 1.0), (0.5, 2.0), (1.0, 3.0)])
    vectors, fields = spice.read_raw(path, 3)
    assert list(vectors["v(out)"]) == [1.0, 2.0, 3.0]
    assert fields["Command"] == "ngspice-45"


def test_complex_raw_file_is_read(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["frequency", "i(vd)"], [(1e5, 1 + 2j), (1e6, 3 - 4j)], "complex")
    vectors, _ = spice.read_raw(path)
    assert vectors["i(vd)"][1] == 3 - 4j
    assert vectors["frequency"][0] == 1e5


def test_cut_raw_file_fails(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(a)", "v(b)"], [(0.0, 1.0), (0.5, 2.0)])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(SpiceError, match="bytes of data, expected"):
        spice.read_raw(path)


def test_raw_file_of_other_length_fails(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(a)"], [(0.0,), (0.5,)])
    with pytest.raises(SpiceError, match="2 points, expected 3"):
        spice.read_raw(path, 3)


def test_raw_file_that_is_not_binary_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: trial\nValues:\n 0 1\n")
    with pytest.raises(SpiceError, match="not a binary raw file"):
        spice.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        spice.read_raw(tmp_path / "absent.raw")
