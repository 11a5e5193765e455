"""Device table files, refusal and the look-up, on tables made here"""

import json
import math
import subprocess
import sys

import numpy as np
import pytest

from icecap import lut
from icecap.lut import Grid, LutError

TEMP = 27.0
SLOPE = 1.4
THRESHOLD = 0.45
BETA = 2e-4


def one_line(error):
    return "\n" not in str(error.value)


def thermal_voltage(temp):
    return 1 / lut.thermal_limit(temp)


def grid(**changes):
    fields = dict(corner="tt", devices=("nfet_01v8",), lengths=(0.5,), widths=(1.0,), temps=(TEMP,))
    fields.update(changes)
    return Grid(**fields)


def model(vgs, vds, vsb, temp=TEMP):
    """A long-channel charge model: drain current, gm and gds; gm/ID tops out at 1/(n UT)."""
    thermal = thermal_voltage(temp)
    threshold = THRESHOLD + 0.1 * vsb
    x = (vgs - threshold) / (2 * SLOPE * thermal)
    soft = np.logaddexp(0, x)
    share = 1 / (1 + np.exp(-x))
    saturation = (1 - np.exp(-vds / thermal)) * (1 + 0.05 * vds)
    slope = np.exp(-vds / thermal) / thermal * (1 + 0.05 * vds) + (1 - np.exp(-vds / thermal)) * 0.05
    full = 2 * SLOPE * BETA * thermal ** 2 * soft ** 2
    return full * saturation, 2 * BETA * thermal * soft * share * saturation, full * slope


def arrays_for(table_grid):
    vgs = np.array(table_grid.vgs)[None, :]
    vds = np.array(table_grid.vds)[:, None]
    arrays = {}
    for device in table_grid.devices:
        planes = {quantity: np.zeros(table_grid.shape) for quantity in lut.STORED}
        for temp_index, temp in enumerate(table_grid.temps):
            for vsb_index, vsb in enumerate(table_grid.vsb):
                current, gm, gds = model(vgs, vds, vsb, temp)
                cell = (slice(None), slice(None), temp_index, vsb_index)
                planes["id"][cell] = current
                planes["gm"][cell] = gm
                planes["gds"][cell] = gds
                planes["gmbs"][cell] = 0.2 * gm
                planes["cgg"][cell] = 1.2e-15 + 0.5e-15 * vgs + 0 * vds
                planes["cgs"][cell] = 0.8e-15
                planes["cgd"][cell] = 0.25e-15
                planes["cdd"][cell] = 0.7e-15
                planes["vth"][cell] = THRESHOLD + 0.1 * vsb
                planes["vdsat"][cell] = 0.05 + 0.5 * np.maximum(vgs - THRESHOLD, 0) + 0 * vds
        arrays.update({f"{device}.{quantity}": value for quantity, value in planes.items()})
    return arrays


def written(tmp_path, table_grid=None, arrays=None, meta=None):
    table_grid = table_grid or grid()
    arrays = arrays_for(table_grid) if arrays is None else arrays
    path = lut.table_path(tmp_path, table_grid.corner)
    lut.write(path, table_grid, arrays, meta or {"model_hash": "none"})
    return path


@pytest.fixture
def table(tmp_path):
    return lut.read(written(tmp_path))


# Files

def test_table_round_trip(tmp_path):
    path = written(tmp_path)
    found = lut.read(path)
    assert found.grid == grid()
    assert found.arrays["nfet_01v8.id"].dtype == np.float32
    assert found.meta["kit"] == "sky130A" and found.meta["format"] == lut.FORMAT
    assert not list(tmp_path.glob(".*partial"))


def test_grid_difference_names_the_field():
    assert grid().difference(grid()) is None
    assert grid().difference(grid(lengths=(0.5, 1.0))).startswith("lengths 0.5, 1 against 0.5")
    assert grid(temps=(27.0,)).difference(grid(temps=(-40.0,))) == "temps -40 against 27"


def test_missing_table_fails(tmp_path):
    with pytest.raises(LutError, match="no such table") as error:
        lut.read(tmp_path / "sky130A_tt.npz")
    assert one_line(error)


def test_truncated_table_fails(tmp_path):
    path = written(tmp_path)
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(LutError, match="not a readable table") as error:
        lut.read(path)
    assert one_line(error)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "sky130A_tt.npz"
    path.write_bytes(b"PK\x03\x04 this is no table" * 40)
    with pytest.raises(LutError, match="not a readable table") as error:
        lut.read(path)
    assert one_line(error)


def test_table_of_another_format_fails(tmp_path):
    path = written(tmp_path)
    with np.load(path) as data:
        contents = {key: data[key] for key in data.files}
    meta = json.loads(str(contents["meta"]))
    meta["format"] = lut.FORMAT + 1
    contents["meta"] = np.array(json.dumps(meta))
    np.savez(path, **contents)
    with pytest.raises(LutError, match="table format"):
        lut.read(path)


def test_table_without_a_quantity_fails(tmp_path):
    arrays = arrays_for(grid())
    del arrays["nfet_01v8.cgd"]
    with pytest.raises(LutError, match="no cgd of nfet_01v8"):
        lut.refuse(grid(), arrays)


def test_table_of_wrong_shape_fails():
    arrays = arrays_for(grid())
    arrays["nfet_01v8.gm"] = arrays["nfet_01v8.gm"][..., :-1]
    with pytest.raises(LutError, match="has shape"):
        lut.refuse(grid(), arrays)


def test_table_with_a_value_that_is_not_finite_fails():
    arrays = arrays_for(grid())
    arrays["nfet_01v8.cgs"][0, 0, 0, 2, 5, 7] = np.nan
    with pytest.raises(LutError, match="not finite at nfet_01v8 L 0.5 W 1 27 C VSB 0.3 VDS 0.25 VGS 0.175"):
        lut.refuse(grid(), arrays)


def test_current_that_is_not_positive_above_zero_drain_voltage_fails():
    arrays = arrays_for(grid())
    arrays["nfet_01v8.id"][0, 0, 0, 0, 1, 3] = 0.0
    with pytest.raises(LutError, match="not positive at .* VDS 0.05 VGS 0.075"):
        lut.refuse(grid(), arrays)


# Refusal: gm/ID against q/kT

def test_thermal_limit_by_hand():
    # q/kT at 300.15 K: 1.602177e-19 / (1.380649e-23 * 300.15) = 38.66 /V
    assert lut.thermal_limit(27.0) == pytest.approx(38.66, abs=0.01)
    assert lut.thermal_limit(-40.0) == pytest.approx(49.77, abs=0.01)
    assert lut.thermal_limit(125.0) == pytest.approx(29.15, abs=0.01)


def gm_id_at(temp, share):
    """A table at one temperature with gm/ID set to a share of q/kT at one point."""
    table_grid = grid(temps=(temp,))
    arrays = arrays_for(table_grid)
    point = (0, 0, 0, 1, 10, 4)
    arrays["nfet_01v8.gm"][point] = arrays["nfet_01v8.id"][point] * lut.thermal_limit(temp) * share
    return table_grid, arrays


@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_gm_id_just_past_q_over_kt_is_refused(temp):
    with pytest.raises(LutError, match="gm/ID .* exceeds q/kT") as error:
        lut.refuse(*gm_id_at(temp, 1.001))
    assert "VSB 0.15 VDS 0.5 VGS 0.1" in str(error.value)


@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_gm_id_just_below_q_over_kt_is_kept(temp):
    lut.refuse(*gm_id_at(temp, 0.999))


def test_gm_id_limit_follows_each_temperature():
    # a point over q/kT at 125 C but under it at -40 C is refused only in the hot plane
    table_grid = grid(temps=(-40.0, 125.0))
    arrays = arrays_for(table_grid)
    arrays["nfet_01v8.gm"][0, 0, 0, 0, 10, 4] = arrays["nfet_01v8.id"][0, 0, 0, 0, 10, 4] * 40.0
    lut.refuse(table_grid, arrays)
    arrays["nfet_01v8.gm"][0, 0, 1, 0, 10, 4] = arrays["nfet_01v8.id"][0, 0, 1, 0, 10, 4] * 40.0
    with pytest.raises(LutError, match="at nfet_01v8 L 0.5 W 1 125 C"):
        lut.refuse(table_grid, arrays)


def test_gm_id_at_zero_drain_voltage_is_not_checked():
    arrays = arrays_for(grid())
    arrays["nfet_01v8.gm"][0, 0, 0, 0, 0, 10] = 1.0
    lut.refuse(grid(), arrays)


# Refusal: current rising with VGS in saturation

def test_flat_current_in_saturation_is_refused():
    arrays = arrays_for(grid())
    current = arrays["nfet_01v8.id"]
    current[0, 0, 0, 0, 30, 40] = current[0, 0, 0, 0, 30, 39]
    with pytest.raises(LutError, match="does not rise with VGS in saturation at .* VDS 1.5 VGS 1$"):
        lut.refuse(grid(), arrays)


def test_current_rising_just_enough_in_saturation_is_kept():
    arrays = arrays_for(grid())
    current = arrays["nfet_01v8.id"]
    current[0, 0, 0, 0, 30, 40] = current[0, 0, 0, 0, 30, 39] * (1 + 1e-5)
    current[0, 0, 0, 0, 30, 41] = max(current[0, 0, 0, 0, 30, 41], current[0, 0, 0, 0, 30, 40] * (1 + 1e-5))
    lut.refuse(grid(), arrays)


def test_falling_current_outside_saturation_is_kept():
    # below vdsat the rule does not apply
    arrays = arrays_for(grid())
    arrays["nfet_01v8.vdsat"][0, 0, 0, 0, 2, 39:41] = 1.0
    arrays["nfet_01v8.id"][0, 0, 0, 0, 2, 40] = arrays["nfet_01v8.id"][0, 0, 0, 0, 2, 39] * 0.9
    lut.refuse(grid(), arrays)


# Look-up

def test_grid_points_come_back_exactly(table):
    current, gm, gds = model(0.8, 0.9, 0.3)
    assert table.value("nfet_01v8", "id", 0.5, 1.0, TEMP, 0.8, 0.9, 0.3) == pytest.approx(float(current), rel=1e-6)
    assert table.value("nfet_01v8", "gm", 0.5, 1.0, TEMP, 0.8, 0.9, 0.3) == pytest.approx(float(gm), rel=1e-6)
    assert table.value("nfet_01v8", "gds", 0.5, 1.0, TEMP, 0.8, 0.9, 0.3) == pytest.approx(float(gds), rel=1e-6)


def test_ratios_by_hand(table):
    current, gm, gds = model(0.6, 0.9, 0.0)
    assert table.value("nfet_01v8", "gm_id", 0.5, 1.0, TEMP, 0.6, 0.9) == pytest.approx(float(gm / current), rel=1e-5)
    assert table.value("nfet_01v8", "gm_gds", 0.5, 1.0, TEMP, 0.6, 0.9) == pytest.approx(float(gm / gds), rel=1e-5)
    ft = float(gm) / (2 * math.pi * (1.2e-15 + 0.5e-15 * 0.6))
    assert table.value("nfet_01v8", "ft", 0.5, 1.0, TEMP, 0.6, 0.9) == pytest.approx(ft, rel=1e-5)


def test_repeated_lookup_is_the_same_and_other_points_still_checked(table):
    print("the same bias twice, a nearby bias, then a bias off the table")
    first = table.value("nfet_01v8", "gm_id", 0.5, 1.0, TEMP, 0.6137, 0.9, 0.1)
    assert table.value("nfet_01v8", "gm_id", 0.5, 1.0, TEMP, 0.6137, 0.9, 0.1) == first
    assert table.value("nfet_01v8", "gm_id", 0.5, 1.0, TEMP, 0.6138, 0.9, 0.1) != first
    with pytest.raises(lut.LutError):
        table.value("nfet_01v8", "gm_id", 0.5, 1.0, TEMP, 2.5, 0.9, 0.1)
    with pytest.raises(lut.LutError):
        table.value("nfet_01v8", "gm_id", 0.7, 1.0, TEMP, 0.6137, 0.9, 0.1)


def test_weak_inversion_current_between_points_follows_the_exponential(table):
    # halfway between two VGS points 25 mV apart, a straight line would read 6 % high; the logarithm is close
    current = float(model(0.2125, 0.9, 0.0)[0])
    assert table.value("nfet_01v8", "id", 0.5, 1.0, TEMP, 0.2125, 0.9) == pytest.approx(current, rel=2e-3)


def straight_between_logarithms(vgs_low, vgs_high, vgs, vds, vsb):
    """The current of the model read as a straight line between the logarithms at two VGS points."""
    share = (vgs - vgs_low) / (vgs_high - vgs_low)
    low, high = (float(model(value, vds, vsb)[0]) for value in (vgs_low, vgs_high))
    return math.exp((1 - share) * math.log(low) + share * math.log(high))


def test_moderate_inversion_current_between_points_follows_the_bend(table):
    # near threshold the logarithm of the current bends, so a straight line between two logarithms reads low
    print("reading the model 12.5 mV above threshold, between two VGS points")
    current = float(model(0.4625, 0.9, 0.0)[0])
    straight = straight_between_logarithms(0.45, 0.475, 0.4625, 0.9, 0.0)
    found = table.value("nfet_01v8", "id", 0.5, 1.0, TEMP, 0.4625, 0.9)
    print(f"cubic {100 * (found / current - 1):+.3f} %, straight line {100 * (straight / current - 1):+.3f} %")
    assert found == pytest.approx(current, rel=5e-4)
    assert abs(straight / current - 1) > 10 * abs(found / current - 1)


def test_current_between_body_points_follows_a_curved_body_effect():
    # a threshold that rises with the square root of VSB, read halfway between two VSB points
    table_grid = grid()
    arrays = arrays_for(table_grid)
    rise = lambda vsb: 0.4 * (math.sqrt(0.8 + vsb) - math.sqrt(0.8))
    vgs = np.array(table_grid.vgs)[None, :]
    vds = np.array(table_grid.vds)[:, None]
    for index, vsb in enumerate(table_grid.vsb):
        arrays["nfet_01v8.id"][0, 0, 0, index] = model(vgs - rise(vsb), vds, 0.0)[0]
    table = lut.Table("made here", table_grid, arrays, {})
    for vsb in (0.075, 0.375, 0.825):
        current = float(model(0.5 - rise(vsb), 0.9, 0.0)[0])
        assert table.value("nfet_01v8", "id", 0.5, 1.0, TEMP, 0.5, 0.9, vsb) == pytest.approx(current, rel=2e-3), vsb


@pytest.mark.parametrize("logarithm", [False, True])
def test_monotone_cubic_is_that_of_scipy(logarithm):
    from scipy.interpolate import PchipInterpolator
    axis = np.array([0.0, 0.1, 0.15, 0.3, 0.6, 0.65, 0.9])
    values = np.array([[1.0, 2.0, 2.5, 2.4, 4.0, 7.0, 7.5], [0.5, 0.6, 0.8, 1.5, 3.0, 3.1, 3.3]])
    if not logarithm:
        values[0, 0] = -1.0
    curves = lut._Curves(axis, values)
    for at in np.linspace(0, 0.9, 37):
        fitted = PchipInterpolator(axis, np.log(values) if logarithm else values, axis=-1)(at)
        expected = np.exp(fitted) if logarithm else fitted
        if not logarithm:
            expected[1] = math.exp(PchipInterpolator(axis, np.log(values[1]))(at))
        assert curves(at) == pytest.approx(expected, rel=1e-12), at


def test_monotone_cubic_near_a_point_is_that_of_the_whole_axis():
    rng = np.random.default_rng(7)
    axis = np.sort(rng.uniform(0, 1.8, 12))
    values = np.exp(rng.normal(size=(3, 12)))
    whole = lut._Curves(axis, values)
    for at in np.linspace(axis[0], axis[-1], 61):
        near = lut._near(axis, at)
        assert lut._Curves(axis[near], values[..., near])(at) == pytest.approx(whole(at), rel=1e-12), at


def test_current_with_tiny_positive_values_at_zero_drain_voltage_is_read_as_it_is():
    # the tables hold about 1e-32 A/um at VDS 0 V near VGS 0; a logarithm through them would read 1e8 times low
    table_grid = grid()
    arrays = arrays_for(table_grid)
    arrays["nfet_01v8.id"][..., 0, :] = 1e-32
    table = lut.Table("made here", table_grid, arrays, {})
    high = table.value("nfet_01v8", "id", 0.5, 1.0, TEMP, 0.0125, 0.05)
    found = table.value("nfet_01v8", "id", 0.5, 1.0, TEMP, 0.0125, 0.0125)
    print(f"{found:.3g} A/um at 12.5 mV against {high:.3g} A/um at 50 mV")
    assert 0.1 * high < found < high


def test_monotone_cubic_of_two_points_is_a_line():
    curves = lut._Curves(np.array([0.0, 1.0]), np.array([-1.0, 3.0]))
    assert float(curves(0.25)) == pytest.approx(0.0)


def test_capacitance_between_points_is_linear(table):
    assert table.value("nfet_01v8", "cgg", 0.5, 1.0, TEMP, 0.6125, 0.9) == pytest.approx(1.2e-15 + 0.5e-15 * 0.6125, rel=1e-6)


def test_first_drain_voltage_cell_stays_between_its_points(table):
    # the current is zero at VDS 0 V, and the monotone shape along VDS never overshoots
    low = table.value("nfet_01v8", "id", 0.5, 1.0, TEMP, 1.0, 0.0)
    high = table.value("nfet_01v8", "id", 0.5, 1.0, TEMP, 1.0, 0.05)
    assert low == 0.0
    assert low < table.value("nfet_01v8", "id", 0.5, 1.0, TEMP, 1.0, 0.025) < high


@pytest.mark.parametrize("change, message", [
    (dict(device="pfet_01v8"), r"device pfet_01v8 is not in the table \(it has nfet_01v8\)"),
    (dict(length=0.35), r"L 0.35 um is not in the table \(it has 0.5 um\)"),
    (dict(width=8.0), r"W 8 um is not in the table \(it has 1 um\)"),
    (dict(temp=125.0), r"temperature 125 C is not in the table \(it has 27 C\)"),
    (dict(vgs=1.85), r"VGS 1.85 V is outside the table \(0 to 1.8 V\)"),
    (dict(vds=-0.1), r"VDS -0.1 V is outside the table \(0 to 1.8 V\)"),
    (dict(vsb=1.0), r"VSB 1 V is outside the table \(0 to 0.9 V\)"),
    (dict(name="beta"), r"no quantity beta"),
])
def test_look_up_outside_the_table_fails(table, change, message):
    asked = dict(device="nfet_01v8", name="id", length=0.5, width=1.0, temp=TEMP, vgs=0.8, vds=0.9, vsb=0.0)
    asked.update(change)
    with pytest.raises(LutError, match=message) as error:
        table.value(asked["device"], asked["name"], asked["length"], asked["width"], asked["temp"], asked["vgs"],
                    asked["vds"], asked["vsb"])
    assert one_line(error)


def test_ratio_without_current_fails(table):
    with pytest.raises(LutError, match="gm_id of nfet_01v8 has no value at VGS 0.8 V, VDS 0 V") as error:
        table.value("nfet_01v8", "gm_id", 0.5, 1.0, TEMP, 0.8, 0.0)
    assert one_line(error)


def test_triode_current_is_read_linearly_in_drain_voltage():
    # a current linear in VDS comes back exactly between two VDS points, where a logarithm would read 6 % low
    table_grid = grid()
    arrays = arrays_for(table_grid)
    vgs = np.array(table_grid.vgs)[None, :]
    vds = np.array(table_grid.vds)[:, None]
    arrays["nfet_01v8.id"][0, 0, 0, 0] = 1e-4 * vds * (1 + vgs)
    table = lut.Table("made here", table_grid, arrays, {})
    assert table.value("nfet_01v8", "id", 0.5, 1.0, TEMP, 1.2, 0.075) == pytest.approx(1e-4 * 0.075 * 2.2, rel=1e-9)


def test_ratio_between_drain_voltage_points_near_zero(table):
    # in the first VDS cell both gm and id are read linearly, so their ratio stays that of the model
    current, gm, _ = model(0.4, 0.05, 0.0)
    assert table.value("nfet_01v8", "gm_id", 0.5, 1.0, TEMP, 0.4, 0.02) == pytest.approx(float(gm / current), rel=0.01)


# Inverse look-up

def test_sizing_gives_whole_fingers_and_the_current(table):
    found = table.size("nfet_01v8", 0.5, 1.0, TEMP, 15.0, 20e-6, 0.9)
    assert isinstance(found.fingers, int) and found.fingers >= 1
    assert found.width == found.fingers * 1.0
    carried = table.value("nfet_01v8", "id", 0.5, 1.0, TEMP, found.vgs, 0.9) * found.width
    assert carried == pytest.approx(20e-6, rel=1e-6)
    assert found.gm_id == pytest.approx(15.0, rel=0.05)
    assert found.gm == pytest.approx(found.gm_id * 20e-6)


def test_sizing_rounds_to_the_nearer_finger_count(table):
    # at the VGS for gm/ID 15 one finger carries a known current; 2.4 and 2.6 fingers' worth round apart
    single = table.size("nfet_01v8", 0.5, 1.0, TEMP, 15.0, 1e-6, 0.9)
    vgs = table._solve(lambda value: table.value("nfet_01v8", "gm_id", 0.5, 1.0, TEMP, value, 0.9) - 15.0, 0.0, 1.7)
    per_finger = table.value("nfet_01v8", "id", 0.5, 1.0, TEMP, vgs, 0.9)
    assert single.fingers == 1
    assert table.size("nfet_01v8", 0.5, 1.0, TEMP, 15.0, 2.4 * per_finger, 0.9).fingers == 2
    assert table.size("nfet_01v8", 0.5, 1.0, TEMP, 15.0, 2.6 * per_finger, 0.9).fingers == 3


def test_sizing_that_one_finger_cannot_meet_fails(table):
    # 1 nA needs a small fraction of a finger, and one whole finger runs far deeper in weak inversion
    with pytest.raises(LutError, match=r"gm/ID 10 /V at 1e-09 A needs .* fingers .* and 1 give .*; choose a narrower finger") as error:
        table.size("nfet_01v8", 0.5, 1.0, TEMP, 10.0, 1e-9, 0.9)
    assert one_line(error)


def test_sizing_within_the_rounding_tolerance_is_kept(table):
    found = table.size("nfet_01v8", 0.5, 1.0, TEMP, 15.0, 20e-6, 0.9)
    assert abs(found.gm_id / 15.0 - 1) <= lut.SIZE_TOLERANCE


def test_sizing_at_zero_drain_voltage_fails(table):
    with pytest.raises(LutError, match="gm/ID of nfet_01v8 has no value at VDS 0 V") as error:
        table.size("nfet_01v8", 0.5, 1.0, TEMP, 15.0, 20e-6, 0.0)
    assert one_line(error)


def test_sizing_above_the_weak_inversion_limit_fails(table):
    with pytest.raises(LutError, match="above what nfet_01v8 L 0.5 um reaches") as error:
        table.size("nfet_01v8", 0.5, 1.0, TEMP, 40.0, 20e-6, 0.9)
    assert one_line(error)


def test_sizing_that_needs_vgs_above_the_table_fails(table):
    with pytest.raises(LutError, match="needs VGS above 1.8 V"):
        table.size("nfet_01v8", 0.5, 1.0, TEMP, 0.5, 20e-6, 0.9)


@pytest.mark.parametrize("gm_id, current", [(0.0, 1e-6), (10.0, -1e-6)])
def test_sizing_with_a_target_that_is_not_positive_fails(table, gm_id, current):
    with pytest.raises(LutError, match="must be positive"):
        table.size("nfet_01v8", 0.5, 1.0, TEMP, gm_id, current, 0.9)


# Loading against the kit

def test_load_refuses_a_table_of_other_model_files(tmp_path):
    written(tmp_path, meta={"model_hash": "0" * 64})
    with pytest.raises(LutError, match="built from other model files") as error:
        lut.load("tt", tmp_path)
    assert one_line(error)


def test_load_refuses_a_table_of_another_grid(tmp_path):
    written(tmp_path, meta={"model_hash": lut.model_hash(lut.model_files("tt"))})
    assert lut.load("tt", tmp_path, grid()).grid == grid()
    with pytest.raises(LutError, match="table grid has lengths 0.5 against 0.5, 1 asked for"):
        lut.load("tt", tmp_path, grid(lengths=(0.5, 1.0)))


def test_load_of_a_missing_corner_lists_the_tables(tmp_path):
    written(tmp_path)
    with pytest.raises(LutError, match=r"no table for corner ss \(tables in .*: tt\)"):
        lut.load("ss", tmp_path)


def test_model_hash_changes_with_a_file(tmp_path):
    first, second = tmp_path / "a.spice", tmp_path / "b.spice"
    first.write_text("* one\n")
    second.write_text("* two\n")
    before = lut.model_hash([first, second])
    second.write_text("* two, edited\n")
    assert lut.model_hash([first, second]) != before


# Command

def lookup(*words, env=None):
    return subprocess.run([sys.executable, "-m", "icecap.cli", "lookup", *words], capture_output=True, text=True,
                          env=env)


def test_lookup_command_on_a_truncated_table_fails_with_one_line(tmp_path):
    path = written(tmp_path)
    path.write_bytes(path.read_bytes()[:1000])
    result = lookup("tt", "nfet_01v8", "id", "--L", "0.5", "--W", "1", "--vgs", "0.8", "--vds", "0.9",
                    "--folder", str(tmp_path))
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert "not a readable table" in result.stderr


def test_lookup_command_on_a_garbled_table_fails_with_one_line(tmp_path):
    (tmp_path / "sky130A_tt.npz").write_text("id = 3\n")
    result = lookup("tt", "nfet_01v8", "gm_id", "--L", "0.5", "--W", "1", "--vgs", "0.8", "--vds", "0.9",
                    "--folder", str(tmp_path))
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
