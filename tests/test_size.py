"""Sizer of the core"""

import json
import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from icecap import design as record
from icecap import size, spec as specification, spice
from icecap.size import SizingError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "ldo_analog_rail.toml"
TABLES = ROOT / "build" / "lut"
SIZES = ROOT / "design" / "ldo_analog_rail" / "sizes.toml"
LIMITS = ROOT / "signoff" / "ldo_analog_rail.limits.toml"


def spec_with(tmp_path, old, new, *more):
    """A copy of the specification with the first match of each pattern replaced."""
    text = SPEC.read_text()
    for pattern, replacement in [(old, new)] + list(zip(more[::2], more[1::2])):
        assert re.search(pattern, text, re.M), pattern
        text = re.sub(pattern, replacement, text, count=1, flags=re.M)
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


def icecap_size(spec_path, tmp_path, tables=TABLES, model_tables=None, out=None):
    """Run `icecap size` as you would, from the project's root."""
    print(f"running icecap size on {Path(spec_path).name}")
    return subprocess.run([sys.executable, "-m", "icecap.cli", "size", str(spec_path), "-o", str(out or tmp_path / "out"),
                           "--tables", str(tables), "--model-tables", str(model_tables or tmp_path / "model"), "-j", "2"],
                          cwd=ROOT, capture_output=True, text=True)


def stops(result, *words):
    """The run ended with status 2 and one line of stderr holding every word."""
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2, result.stdout[-2000:] + result.stderr[-2000:]
    assert len(lines) == 1, result.stderr
    for word in words:
        assert word in lines[0], lines[0]
    assert not (Path(result.args[result.args.index("-o") + 1]) / "sizes.toml").exists()


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """The transistors and passives of the default specification, without the model."""
    if not (TABLES / "sky130A_tt.npz").is_file():
        pytest.fail("build/lut has no tables; make them with `make lut`")
    spec = specification.load(SPEC)
    corners = spice.corners(LIMITS)
    chosen = size.choices(spec)
    tables = size.Tables(TABLES, corners, {chosen[key] for key in chosen if key.endswith("_l")})
    sizer = size.Sizer(spec, tables, corners, tmp_path_factory.mktemp("sizer"))
    print("sizing the transistors")
    transistors, currents = sizer.size()
    checks, voltages = sizer.bias_checks(replace(transistors, name=spec.name))
    print("sizing Rc and Cc, then the coupling, filter and bias networks")
    design = sizer.couple(sizer.compensate(replace(transistors, name=spec.name)))
    return sizer, design, currents, checks, voltages


# Sizes

def test_sizer_gives_the_committed_design(sized):
    _, design, _, _, _ = sized
    assert design.devices == record.load(SIZES).devices


def test_pass_device_within_128_fingers(sized):
    assert sized[1].device("M1").nf <= size.PASS_FINGERS


def test_replica_at_the_current_density_of_m2(sized):
    sizer, design, _, _, _ = sized
    m2, mr = design.device("M2"), design.device("MR")
    assert (m2.w, m2.l) == (mr.w, mr.l)
    assert math.isclose(sizer.choice["error_ua"] / m2.nf, sizer.choice["replica_ua"] / mr.nf)


def test_quiescent_current_within_the_limit(sized):
    _, _, currents, _, _ = sized
    assert currents["iq"] == 56.1
    assert currents["iq"] <= 60


def test_mirror_counts_follow_the_currents(sized):
    _, design, currents, _, _ = sized
    assert design.device("MB2").nf == currents["ibias1"]
    assert design.device("MB7").nf == currents["ibias2"]
    assert design.device("MB11").nf == currents["bleeder"]
    assert design.device("M13").nf == currents["feed"]
    assert design.device("M21").nf == currents["tail"]
    assert design.device("MB3").nf * currents["ibias3_drive"] == currents["ibias3"]


def test_cc_does_not_depend_on_rc(sized):
    sizer, design, _, _, _ = sized
    other = replace(design, devices=[replace(device, l=device.l * 3) if device.name == "Rc" else device
                                     for device in design.devices])
    parts = sizer.cc_device(other, sizer.pm_limit() + sizer.choice["pm_margin_deg"])
    assert parts == [design.device("Cc"), design.device("Ca")]


def test_cc_is_shared_between_vg_and_the_cascode_source(sized):
    print("Cc to vg and Ca to va, each its share of the Cc of expression 3")
    sizer, design, _, _, _ = sized
    cc, ca = design.device("Cc"), design.device("Ca")
    assert cc.pins == {"top": "vg", "bottom": "vc"} and ca.pins == {"top": "va", "bottom": "vc"}
    need, corner = sizer.cc_need["farad"], sizer.corners[sizer.cc_need["corner"]]
    farad = lambda device: sizer.passive_values(corner, design.device("Rc"), replace(device, name="Cc"))[1]
    miller, cascode = sizer.choice["cc_miller_share"], sizer.choice["cc_cascode_share"]
    assert miller * need <= farad(cc) < miller * need * 1.2
    assert cascode * need <= farad(ca) < cascode * need * 1.2


@pytest.mark.parametrize("key, value, words", [
    (r"^cc_miller_share = .*\n", "", ["[sizing] has no cc_miller_share"]),
    (r"^cc_cascode_share = .*$", "cc_cascode_share = -1", ["sizing.cc_cascode_share must be a positive number"]),
    (r"^cc_miller_share = .*$", 'cc_miller_share = "half"', ["sizing.cc_miller_share must be a positive number"]),
])
def test_missing_or_garbled_share_of_cc_stops(tmp_path, key, value, words):
    stops(icecap_size(spec_with(tmp_path, key, value), tmp_path), *words)


# Second simulations

DECK = """{title}
{header}
{body}
.control
op
{prints}
.endc
.end
"""


def ngspice(folder, title, corner, body, prints):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "run.sp").write_text(DECK.format(title=title, header=spice.header(corner), body=body, prints=prints))
    log = spice.batch(folder, "run.sp", title)
    return {match[1].lower(): float(match[2]) for match in re.finditer(r"^\s*(\S+)\s*=\s*(\S+)", log, re.M)}


def test_pass_width_carries_full_load_at_the_dropout_limit(sized, tmp_path):
    sizer, design, _, _, _ = sized
    m1 = design.device("M1")
    note = sizer.notes_pass
    corner = sizer.corners[note["corner"]]
    body = (f"vs s 0 {corner.vdd}\nvg g 0 {corner.vdd - note['vsg_v']}\nvd d 0 {corner.vdd - note['vsd_v']}\n"
            f"xm1 d g s s sky130_fd_pr__pfet_01v8 L={m1.l} W={m1.w} nf=1\n" * 1)
    found = ngspice(tmp_path, "one finger of M1 at the dropout point", corner, body, "print -i(vs)")
    carried = found["-i(vs)"] * m1.nf
    print(f"M1 carries {carried * 1e3:.3f} mA at {corner.name}, {note['current_a'] * 1e3:.3f} mA asked")
    assert note["current_a"] <= carried <= 1.05 * note["current_a"]


def test_rc_and_gm1_against_an_operating_point(sized, tmp_path):
    from icecap import rc_check
    sizer, design, _, _, _ = sized
    folder = ROOT / "build" / "ldo_analog_rail"
    if not (folder / "ldo_analog_rail.spice").is_file():
        pytest.fail("build/ldo_analog_rail has no netlist; make it with `make design`")
    gm1, rc = rc_check.measure(tmp_path, folder / "ldo_analog_rail.spice", "ldo_analog_rail", sizer.loads[0])
    print(f"gm1 {gm1 * 1e3:.4f} mS simulated, {sizer.rc_target['gm1_s'] * 1e3:.4f} mS from the tables; "
          f"Rc {rc:.1f} ohm simulated, {sizer.rc_target['rc_ohm']:.1f} ohm asked")
    assert gm1 == pytest.approx(sizer.rc_target["gm1_s"], rel=0.03)
    assert rc == pytest.approx(sizer.rc_target["rc_ohm"], rel=0.01)


@pytest.fixture(scope="module")
def operating_point(sized, tmp_path_factory):
    """Node voltages of the built netlist at tt and full load, from ngspice."""
    sizer = sized[0]
    netlist = ROOT / "build" / "ldo_analog_rail" / "ldo_analog_rail.spice"
    corner = sizer.corners["tt"]
    body = (f".include {netlist}\nvin VIN 0 {corner.vdd}\nvref VREF 0 1.2\nibias VIN IBIAS 2u\niload VOUT 0 10m\n"
            "xdut VIN VOUT VOUT VREF IBIAS 0 ldo_analog_rail")
    return ngspice(tmp_path_factory.mktemp("op"), "bias of the cell at full load", corner, body,
                   "print " + " ".join(f"v(xdut.{node})" for node in BIAS_NODES) + " v(VOUT) v(xdut.vg)")


BIAS_NODES = ("va", "vset", "vcn", "vbp", "vbn", "vt", "vd2", "vb3")

# The tables read vcn high at MB9's 0.45 um finger, below their narrowest table, so the nodes hung from it miss
# (pending row icecap:size:width_interpolation).
WIDTH_MISSES = {"va", "vcn", "vbn", "vt"}


@pytest.mark.parametrize("node", [pytest.param(node, marks=pytest.mark.xfail(
    strict=True, reason="read at a finger narrower than the tables, icecap:size:width_interpolation"))
    if node in WIDTH_MISSES else node for node in BIAS_NODES])
def test_bias_voltages_against_an_operating_point(sized, operating_point, node):
    found, predicted = operating_point[f"v(xdut.{node})"], sized[4]["tt"][node]
    print(f"{node}: {found:.3f} V simulated, {predicted:.3f} V from the tables")
    assert found == pytest.approx(predicted, abs=0.03)


def test_vout_and_gate_against_an_operating_point(sized, operating_point):
    predicted = sized[4]["tt"]
    assert operating_point["v(vout)"] == pytest.approx(predicted["vout"], abs=0.005)
    assert operating_point["v(xdut.vg)"] == pytest.approx(predicted["vg_full_load"], abs=0.03)


# Stops

def test_quiescent_limit_below_the_bias_stops(tmp_path):
    path = spec_with(tmp_path, r"^max = 60$", "max = 50")
    stops(icecap_size(path, tmp_path), "iq limit of 50 uA", "56.1 uA")


def test_quiescent_limit_just_above_the_bias_passes(tmp_path):
    spec = specification.load(spec_with(tmp_path, r"^max = 60$", "max = 56.1"))
    sizer = size.Sizer(spec, None, spice.corners(LIMITS), tmp_path)
    assert sizer.currents()["iq"] == 56.1


def test_dropout_below_128_fingers_stops(tmp_path):
    path = spec_with(tmp_path, r"^max = 200$", "max = 20")
    stops(icecap_size(path, tmp_path), "dropout limit of 20 mV", "128 fingers")


@pytest.mark.parametrize("old, new, words", [
    (r"^error_gm_id = .*$", "", ("no error_gm_id",)),
    (r"^error_gm_id = .*$", 'error_gm_id = "fifteen"', ("error_gm_id must be a positive number",)),
    (r"^error_gm_id = .*$", "error_gm_id = 15\nerror_gain = 3", ("unknown key error_gain",)),
    (r"^\[sizing\]$", "[sizing", ("not valid TOML",)),
    (r"^vout_v = .*$", 'vout_v = "1.2"', ("conditions.vout_v",)),
    (r"^vout_v = .*$", "vout_v = [1.2]", ("conditions.vout_v must be a finite number",)),
    (r"^pass_l = .*$", "pass_l = 0.77", ("no table at L 0.77 um",)),
    (r"^pm_margin_deg = .*$", "pm_margin_deg = inf", ("pm_margin_deg must be a positive number",)),
    (r"^pm_margin_deg = .*$", "pm_margin_deg = 45", ("target of 90 deg", "not below the 90 deg")),
    (r"^pm_margin_deg = .*$", "pm_margin_deg = 50", ("target of 95 deg",)),
    (r"^iload_ma = .*$", "iload_ma = [10, 0.1]", ("conditions.iload_ma = [10, 0.1] runs backwards",)),
    (r"^cload_pf = .*$", "cload_pf = [100, 0]", ("conditions.cload_pf = [100, 0] runs backwards",)),
    (r"^vin_v = .*$", "vin_v = [1.98, 1.62]", ("conditions.vin_v = [1.98, 1.62] runs backwards",)),
    (r"^temp_c = .*$", "temp_c = [125, -40]", ("conditions.temp_c = [125, -40] runs backwards",)),
    (r"^cload_pf = .*$", "cload_pf = 100", ("conditions.cload_pf must be a list of 2 finite numbers",)),
    (r"^temp_c = .*$", "", ("conditions.temp_c must be a list of 2 finite numbers",)),
    (r"^iload_ma = .*$", "iload_ma = [0.1, inf]", ("conditions.iload_ma must be a list of 2 finite numbers",)),
    (r"^iload_ma = .*$", "iload_ma = [nan, 10]", ("conditions.iload_ma must be a list of 2 finite numbers",)),
    (r"^iload_ma = .*$", "iload_ma = [10, 10]", ("conditions.iload_ma = [10, 10] holds one load",)),
    (r"^iload_ma = .*$", "iload_ma = [0, 10]", ("conditions.iload_ma = [0, 10]: the least load must be above 0 mA",)),
    (r"^iload_ma = .*$", "iload_ma = [0.1, 5]", ("row iq asks for iload 10 mA, outside conditions.iload_ma = [0.1, 5]",)),
    (r"^cload_pf = .*$", "cload_pf = [10, 100]", ("row pm_0p1ma asks for cload 0 pF, outside conditions.cload_pf",)),
    (r"^vin_v = .*$", "vin_v = [1.6, 1.98]", ("conditions.vin_v = [1.6, 1.98] reaches beyond the corner table's VIN "
                                             "of 1.62 to 1.98 V",)),
    (r"^temp_c = .*$", "temp_c = [-40, 150]", ("conditions.temp_c = [-40, 150] reaches beyond the corner table's "
                                               "temperature of -40 to 125 C",)),
    (r"^cascode_gm_id = .*$", "cascode_gm_id = 12", ("M3 reach gm/ID", "against the 12 /V chosen")),
    (r"^pmirror_gm_id = .*$", "pmirror_gm_id = 20", ("MB6, MB7 at gm/ID 20 /V need fingers", "above 20 um")),
])
def test_garbled_specification_stops(tmp_path, old, new, words):
    stops(icecap_size(spec_with(tmp_path, old, new), tmp_path), *words)


def test_tables_without_a_corner_stop(tmp_path):
    tables = tmp_path / "tables"
    tables.mkdir()
    (tables / "sky130A_tt.npz").symlink_to(TABLES / "sky130A_tt.npz")
    stops(icecap_size(SPEC, tmp_path, tables), "no table for corner ss")


def test_missing_specification_stops(tmp_path):
    stops(icecap_size(tmp_path / "none.toml", tmp_path), "no such file")


def test_output_folder_that_is_a_file_stops(tmp_path):
    (tmp_path / "afile").write_text("")
    result = icecap_size(SPEC, tmp_path, out=tmp_path / "afile")
    assert result.returncode == 2 and len(result.stderr.strip().splitlines()) == 1, result.stderr[-2000:]
    assert "afile" in result.stderr


def test_header_names_the_specification_as_the_project_does(tmp_path):
    assert size.spec_label(SPEC) == "specs/ldo_analog_rail.toml"
    assert size.spec_label(Path("specs/ldo_analog_rail.toml")) == "specs/ldo_analog_rail.toml"
    assert size.spec_label(tmp_path / "spec.toml") == str(tmp_path / "spec.toml")


# Worst picks

def test_worst_picks_in_both_orders():
    assert size.worst({"tt": 1.0, "ss": 2.0}) == ("tt", 1.0)
    assert size.worst({"ss": 2.0, "tt": 1.0}) == ("tt", 1.0)
    assert size.worst({"tt": 1.0, "ss": 2.0}, lowest=False) == ("ss", 2.0)
    assert size.worst({"ss": 2.0, "tt": 1.0}, lowest=False) == ("ss", 2.0)


def case(corner, pm, p2=10e6, ugf=1e6, z2=50e6, a0=70.0):
    return {"corner": corner, "iload_ma": 0.1, "cload_pf": 100.0, "pm_deg": pm, "ugf_hz": ugf, "p2_hz": p2,
            "z2_hz": z2, "z1_hz": 1e9, "p1_hz": 100.0, "a0_db": a0, "paper_z1_hz": 1e9, "paper_z2_hz": 1e8,
            "paper_p1_hz": 1e-5, "paper_p2_hz": 1e6, "paper_pm_deg": pm}


@pytest.mark.parametrize("order", [1, -1])
def test_case_rows_pick_the_worst_corner_in_both_orders(order):
    cases = [case("tt", 60.0, p2=5e6, a0=80.0), case("ff_hot", 52.0, p2=8e6, z2=90e6, a0=65.0)][::order]
    needed = {("tt", 0.1): 60.0, ("ff_hot", 0.1): 60.0}
    (_, entries), = size.case_rows(cases, 45.0, needed)
    found = {entry[0]: entry for entry in entries}
    assert found["PM"][2]["corner"] == "ff_hot" and found["PM"][5] == pytest.approx(7.0)
    assert found["A0"][2]["corner"] == "ff_hot" and found["A0"][5] == pytest.approx(5.0)
    assert found["p2"][2]["corner"] == "tt" and found["p2"][5] == pytest.approx(5.0)
    assert found["z2"][2]["corner"] == "ff_hot" and found["z2"][5] == pytest.approx(90 / 8)


def test_gain_needed_by_load_regulation():
    spec = specification.load(SPEC)
    # 1/(gm1 (1 + A0)) = 0.5 ohm with gm1 = 2 mS gives 1 + A0 = 1000
    assert size.gain_needed_db(spec, 2e-3) == pytest.approx(20 * math.log10(999))


def test_spice_numbers():
    assert size.spice_number("0.1m", "here") == pytest.approx(1e-4)
    assert size.spice_number("100p", "here") == pytest.approx(1e-10)
    assert size.spice_number("0", "here") == 0
    assert size.spice_number("100pF", "here") == pytest.approx(1e-10)
    assert size.spice_number("0.1mA", "here") == pytest.approx(1e-4)
    assert size.spice_number("1meg", "here") == pytest.approx(1e6)
    with pytest.raises(SizingError, match="not a SPICE value"):
        size.spice_number("10 pF", "here")


# Ranges of the conditions, designed at their ends as well as at the rows' points

def conditions_of(path):
    spec = specification.load(path)
    return spec, size.check_conditions(spec, spice.corners(LIMITS)), size.loop_cases(spec)


def test_default_specification_is_designed_at_the_rows_points_and_the_range_ends():
    spec, notes, (loads, cloads) = conditions_of(SPEC)
    assert notes == []
    assert loads == pytest.approx([1e-4, 1e-3, 1e-2])
    assert cloads == pytest.approx([0, 1e-10])


def test_wider_cload_range_adds_its_end_to_the_loop_cases(tmp_path):
    _, _, (loads, cloads) = conditions_of(spec_with(tmp_path, r"^cload_pf = .*$", "cload_pf = [0, 200]"))
    assert loads == pytest.approx([1e-4, 1e-3, 1e-2])
    assert cloads == pytest.approx([0, 1e-10, 2e-10])


def test_wider_load_range_adds_its_end_to_the_loop_cases(tmp_path):
    _, _, (loads, cloads) = conditions_of(spec_with(tmp_path, r"^iload_ma = .*$", "iload_ma = [0.05, 20]"))
    assert loads == pytest.approx([5e-5, 1e-4, 1e-3, 1e-2, 2e-2])
    assert cloads == pytest.approx([0, 1e-10])


@pytest.mark.parametrize("text, stops_here", [
    ("vin_v = [1.62, 1.98]", False), ("vin_v = [1.6199, 1.98]", True), ("vin_v = [1.62, 1.9801]", True),
    ("temp_c = [-40, 125]", False), ("temp_c = [-40.01, 125]", True), ("temp_c = [-40, 125.01]", True),
    ("iload_ma = [0.1, 10]", False), ("iload_ma = [0.1, 9.999]", True), ("iload_ma = [0.1001, 10]", True),
    ("cload_pf = [0, 100]", False), ("cload_pf = [0, 99.99]", True), ("cload_pf = [-0.01, 100]", True),
])
def test_range_just_past_the_corners_or_the_rows_stops(tmp_path, text, stops_here):
    key = text.split(" = ")[0]
    path = spec_with(tmp_path, rf"^{key} = .*$", text)
    if stops_here:
        with pytest.raises(SizingError, match=f"conditions.{key}"):
            conditions_of(path)
    else:
        conditions_of(path)


def test_narrower_supply_range_is_checked_at_the_corners_and_noted(tmp_path):
    _, notes, _ = conditions_of(spec_with(tmp_path, r"^vin_v = .*$", "vin_v = [1.7, 1.9]"))
    assert notes == ["VIN 1.7 to 1.9 V lies inside the corners' 1.62 to 1.98 V, at which the design is checked"]


def test_merged_values_are_taken_once_in_either_order():
    assert size._merged([1e-2, 1e-4, 0.1 * 1e-3, 1e-2]) == [1e-4, 1e-2]
    assert size._merged([0.1 * 1e-3, 1e-4, 1e-2]) == [1e-4, 1e-2]


def test_pass_device_sized_for_the_greatest_load_of_the_range(tmp_path):
    path = spec_with(tmp_path, r"^iload_ma = .*$", "iload_ma = [0.1, 20]", r"^pass_max_w = .*$", "pass_max_w = 25")
    spec = specification.load(path)
    corners = spice.corners(LIMITS)
    chosen = size.choices(spec)
    tables = size.Tables(TABLES, corners, {chosen[key] for key in chosen if key.endswith("_l")})
    wide = size.Sizer(spec, tables, corners, tmp_path / "wide").pass_device()
    default = record.load(SIZES).device("M1")
    print(f"M1 for 20 mA: {wide.nf} x {wide.w} um, for 10 mA: {default.nf} x {default.w} um")
    assert wide.nf * wide.w > 1.9 * default.nf * default.w


def test_load_step_runs_between_the_ends_of_the_load_range(tmp_path):
    # the built default netlist carries 20 mA at the supply of tt, so one corner shows the step and its measure
    netlist = ROOT / "build" / "ldo_analog_rail" / "ldo_analog_rail.spice"
    if not netlist.is_file():
        pytest.fail("build/ldo_analog_rail has no netlist; make it with `make design`")
    spec = specification.load(spec_with(tmp_path, r"^iload_ma = .*$", "iload_ma = [0.1, 20]"))
    corners = {"tt": spice.corners(LIMITS)["tt"]}
    checks = size.load_step_checks(spec, netlist, corners, tmp_path / "work", 2)
    print("\n".join(f"{check.what} {check.value:.1f} mV at {check.corner}" for check in checks))
    assert [check.what for check in checks] == ["load_step_undershoot (schematic)", "load_step_overshoot (schematic)"]
    assert all(check.corner in ("tt 0pF", "tt 100pF") for check in checks)
    waveform = (tmp_path / "work" / "load_step" / "tt_cload_100p" / "load_step.txt").read_text().split("\n")
    loads = [float(line.split()[-1]) for line in waveform[1:] if line.strip()]
    assert max(loads) == pytest.approx(20e-3, rel=1e-6) and min(loads) == pytest.approx(1e-4, rel=1e-6)


# Dynamic biasing

def test_no_capacitance_gives_the_ramps_own_height():
    print("checking expression 1 where the gate swing asked for reaches the ramp")
    with pytest.raises(SizingError, match=r"^spec.toml: expression 1 for C1 at the gate of M13: a gate swing of 360 mV "
                                          r"is not below the 360 mV that the coupling capacitors pass of the ramp, so "
                                          r"no C reaches it$"):
        size.coupling("spec.toml", "C1", "M13", 0.36, 0.36, 1e6)
    found = size.coupling("spec.toml", "C1", "M13", 0.359, 0.36, 1e6)
    assert 0 < found["c_f"] < math.inf

    # C2 as large as C1 halves what the ramp can give the gate
    with pytest.raises(SizingError, match=r"a gate swing of 180 mV is not below the 180 mV"):
        size.coupling("spec.toml", "C1", "M13", 0.18, 0.36, 1e6, ratio=1.0)
    found = size.coupling("spec.toml", "C1", "M13", 0.179, 0.36, 1e6, ratio=1.0, fixed=50e-15)
    from icecap import paper
    assert paper.ramp_swing(0.36, 1e-6, 1e6, found["c_f"], 1.0, 50e-15) == pytest.approx(0.179, rel=1e-9)


def test_ramp_form_against_a_hand_calculation():
    # the slow-ramp limit dVgate dt / (dVin R) for RC far below dt, and the swing of C = dt / R, one time constant
    found = size.coupling("spec.toml", "C1", "M13", 0.0124, 0.36, 1e6)
    assert found["c_f"] == pytest.approx(0.0124e-6 / 0.36 / 1e6, rel=1e-6)
    assert found["slow_ramp_f"] == pytest.approx(34.44e-15, rel=1e-3)
    from icecap import paper
    assert paper.ramp_swing(0.36, 1e-6, 1e6, 1e-12) == pytest.approx(0.36 * (1 - math.exp(-1)), rel=1e-9)
    assert paper.ramp_capacitance(0.36 * (1 - math.exp(-1)), 0.36, 1e-6, 1e6) == pytest.approx(1e-12, rel=1e-6)


def test_printed_expression_1_is_no_capacitance():
    from icecap import paper
    # -(1e6 / 1e-6) ln(1 - 0.0124 * 1e-6 / 0.36), a value near R dVgate / dVin
    assert paper.expression_1(1e6, 1e-6, 0.0124, 0.36) == pytest.approx(1e6 * 0.0124 / 0.36, rel=1e-6)


RAMP_DECK = """ramp through C onto a node that R holds at 0 V
{header}
vin in 0 pwl(0 0 1u 0.36 2u 0.36)
{devices}
.control
tran 1n 1u 0 1n
let swing = v(gate)[length(v(gate)) - 1]
print swing
.endc
.end
"""


def test_ramp_form_against_a_transient_of_kit_devices(tmp_path):
    """C from the ramp form and the swing of the drawn R1 and C1 in a transient agree within 5 %."""
    from icecap import model
    sizes = record.load(SIZES)
    r1, c1 = sizes.device("R1"), sizes.device("C1")
    corner = spice.corners(LIMITS)["tt"]
    pair = record.Design("coupling", record.PORTS, [replace(r1, name="Rc"), replace(c1, name="Cc")], SIZES)
    ohm, farad = model.passives(pair, corner, tmp_path / "passives")
    print(f"R1 {ohm / 1e3:.1f} kohm and C1 {farad * 1e15:.2f} fF from the kit's models")

    # chain R1's segments from the gate to ground, and hang C1 from the ramp
    ends = ["gate"] + [f"r{index}" for index in range(1, r1.series)] + ["0"]
    devices = [f"xr{index} {ends[index]} {ends[index + 1]} 0 {r1.model} L={r1.l:g}" for index in range(r1.series)]
    devices += [f"xc{index} gate in {c1.model} W={c1.w:g} L={c1.l:g}" for index in range(c1.parallel)]
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    (tmp_path / "ramp.sp").write_text(RAMP_DECK.format(header=spice.header(corner), devices="\n".join(devices)))
    swing = spice.figures(spice.batch(tmp_path, "ramp.sp", "ramp of C1 and R1"), str(tmp_path))["swing"]
    from icecap import paper
    found = paper.ramp_capacitance(swing, 0.36, 1e-6, ohm)
    print(f"swing {swing * 1e3:.3f} mV at the end of the ramp, so C {found * 1e15:.2f} fF by the ramp form")
    assert found == pytest.approx(farad, rel=0.05)


class FakeCorner:
    def __init__(self, name):
        self.name = name


def vref_sizer(drawn):
    """A sizer whose RB1 and MB9 give each corner the VREF current of `drawn` in uA, one uA of it MR's."""
    sizer = size.Sizer.__new__(size.Sizer)
    sizer.corners = {name: FakeCorner(name) for name in drawn}
    sizer.choice = {"replica_ua": 1.0}
    sizer.vref = 1.2
    sizer.spec = specification.load(SPEC)
    sizer.passive_values = lambda corner, resistor, capacitor: (1e6, 1e-15)
    sizer.vcn = lambda corner, mb9: 1.2 - (drawn[corner.name] - 1.0) * 1e-6 * 1e6
    return sizer


@pytest.mark.parametrize("drawn", [{"tt": 1.5, "ff_hot": 1.9}, {"ff_hot": 1.9, "tt": 1.5}])
def test_vref_current_picks_the_greatest_corner_in_both_orders(drawn):
    design = record.load(SIZES)
    check = vref_sizer(drawn).vref_check(design)
    assert (check.corner, round(check.value, 9)) == ("ff_hot", 1.9)
    assert check.margin == pytest.approx(0.1)


def test_vref_current_just_past_its_limit_stops():
    check = vref_sizer({"tt": 2.001}).vref_check(record.load(SIZES))
    assert check.margin < 0 and check.stops


@pytest.mark.parametrize("first, second", [(20.0, 30.0), (30.0, 20.0)])
def test_line_step_figures_pick_the_greatest_in_both_orders(monkeypatch, tmp_path, first, second):
    spec = specification.load(SPEC)
    corners = spice.corners(LIMITS)
    values = iter([first, second] + [10.0] * 100)

    def run(deck, netlist, corner, folder, params, post=None, expect=()):
        assert post[-2:] == ["--line", "1.62,1.98"] and params["line_low"] == "1.62"
        value = next(values)
        return {"overshoot_mv": value, "undershoot_mv": value / 2}

    monkeypatch.setattr(spice, "run", run)
    found = size.line_step_figures(spec, tmp_path / "cell.spice", corners, tmp_path, 1)
    assert found["overshoot_mv"] == {"value": 30.0, "where": "tt 0.1mA 100pF" if second == 30.0 else "tt 0.1mA 0pF"}
    assert found["undershoot_mv"] == {"value": 15.0, "where": found["overshoot_mv"]["where"]}


@pytest.mark.parametrize("old, new, words", [
    (r"^tail_ua = .*\n", "", ["[sizing] has no tail_ua"]),
    (r"^coupling_kohm = .*$", 'coupling_kohm = "large"', ["sizing.coupling_kohm must be a positive number"]),
    (r"^filter_tau_us = .*$", "filter_tau_us = -10", ["sizing.filter_tau_us must be a positive number"]),
    (r"^ibias3_boost_share = .*$", "ibias3_boost_share = 0", ["sizing.ibias3_boost_share must be a positive number"]),
])
def test_missing_or_garbled_key_of_the_dynamic_biasing_stops(tmp_path, old, new, words):
    stops(icecap_size(spec_with(tmp_path, old, new), tmp_path), *words)


@pytest.mark.parametrize("first, second", [(20.0, 30.0), (30.0, 20.0)])
def test_ring_checks_pick_the_greatest_in_both_orders(monkeypatch, tmp_path, first, second):
    spec = specification.load(SPEC)
    corners = spice.corners(LIMITS)
    values = iter([first, second, 10.0, 10.0, 10.0])

    def run(deck, netlist, corner, folder, params, post=None, expect=()):
        assert params == {"iload": repr(1e-4), "cload": repr(1e-10)}
        return {"ring_excess_pct": next(values)}

    monkeypatch.setattr(spice, "run", run)
    check, = size.ring_checks(spec, tmp_path / "cell.spice", corners, tmp_path, 1)
    names = list(corners)
    assert (check.value, check.corner) == (30.0, names[1] if second == 30.0 else names[0])
    assert check.limit == 59.7 and check.margin == pytest.approx(29.7)


def test_ring_limit_without_a_sign_off_configuration_is_noted(monkeypatch, tmp_path, capsys):
    spec = specification.load(SPEC)
    monkeypatch.setattr(spec, "name", "other_rail")
    assert size.ring_checks(spec, tmp_path / "cell.spice", spice.corners(LIMITS), tmp_path, 1) == []
    assert "no signoff/other_rail.toml" in capsys.readouterr().out
