"""Predictions of the model against simulation of the committed design"""

import re
from pathlib import Path

import pytest

from icecap import design as record
from icecap import model, spice
from icecap.measure import read_table, tian_gain

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "ldo_analog_rail" / "sizes.toml"
SCHEMATIC = ROOT / "build" / "ldo_analog_rail" / "ldo_analog_rail.spice"
TABLES = ROOT / "build" / "lut" / "ldo_analog_rail"
LIMITS = ROOT / "signoff" / "ldo_analog_rail.limits.toml"
CASES = {"0.1m": 1e-4, "10m": 1e-2}
CLOAD = "100p"
KINDS = ("pm_deg", "a0_db", "ugf_hz", "p2_hz", "z2_hz", "psrr_10k_db")
ZERO_KINDS = ("z1_hz", "z2_hz")

# expressions that miss the model by more than 20 % where the poles are 10 times apart (signoff/pending)
PAPER_MISSES = {
    "z1": "expression 5 takes gm1/Cgd1 alone, the model's zero of Cgd1 is shared with the Miller zero",
    "z2": "expression 6 leaves out the 1/gm1 in series with Rc, which Rc = 1/gm1 cancels at 0.1 mA",
    "p1": "expression 7 is dimensionally inconsistent as printed",
    "p2": "expression 8 leaves out the pole splitting of Cc",
}


def corner():
    return spice.corners(LIMITS)["tt"]


def bench(name, netlist, iload, folder, cload=CLOAD):
    post = ["python3", "-m", "icecap.measure", name]
    return spice.run(ROOT / "benches" / f"{name}.sp", netlist, corner(), folder, {"iload": iload, "cload": cload},
                     post=post)


@pytest.fixture(scope="module")
def built():
    for path, make in ((SCHEMATIC, "make design"), (TABLES / "sky130A_tt.npz", "make design-lut")):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing; make it with `{make}`")
    design = record.load(SIZES)
    return model.Model(design, spice.corners(LIMITS), TABLES, ROOT / "build" / "test-model")


@pytest.fixture(scope="module")
def compared(built, built_prediction, tmp_path_factory):
    """Predicted and simulated figures at tt with 100 pF, {load: (predicted, simulated)}."""
    found = {}
    for name, iload in CASES.items():
        folder = tmp_path_factory.mktemp(f"loop_{name}")
        print(f"simulating loop and psrr at {name}A, {CLOAD}F")
        simulated = bench("loop", SCHEMATIC, name, folder)
        simulated["a0_db"] = simulated.pop("gain_db")
        simulated.update(bench("psrr", SCHEMATIC, name, tmp_path_factory.mktemp(f"psrr_{name}")))
        predicted = built_prediction.case("tt", iload, 100e-12)
        simulated.update(model.simulated_roots(folder, predicted["p2_hz"], predicted["z2_hz"]))
        found[name] = (predicted, simulated)
    return found


# predictions that miss the simulation, by (kind, load)
MISSES = {}


@pytest.mark.parametrize("kind, load", [
    pytest.param(kind, load, marks=pytest.mark.xfail(strict=True, reason=MISSES[kind, load]))
    if (kind, load) in MISSES else (kind, load) for kind in KINDS for load in CASES])
def test_prediction_within_tolerance(compared, kind, load):
    predicted, simulated = compared[load]
    if kind in ZERO_KINDS and predicted[kind] is None:
        pytest.xfail(f"listed in signoff/pending as icecap:model:zero_owner: the model names no {kind[:2]} at {load}A")
    error, inside = model.within(kind, predicted[kind], simulated[kind])
    print(f"{kind} at {load}A: model {predicted[kind]:.4g}, simulation {simulated[kind]:.4g}, error {error:.3g}")
    assert inside


def test_simulated_loop_gain_is_fitted_closely(compared):
    for load, (_, simulated) in compared.items():
        print(f"rational fit of the simulated loop gain at {load}A: error {simulated['fit_error']:.2e}")
        assert simulated["fit_error"] < 1e-2


@pytest.fixture(scope="module")
def every_case(built_prediction):
    """The model's figures at every corner, load and CLOAD, {(corner, iload, cload): figures}.

    They are those that make design wrote to prediction.json for the committed design with the same tables.
    """
    assert built_prediction.loads == list(model.LOADS) and built_prediction.cloads == list(model.CLOADS)
    return {(name, iload, cload): built_prediction.case(name, iload, cload)
            for name in spice.corners(LIMITS) for iload in model.LOADS for cload in model.CLOADS}


@pytest.mark.parametrize("name", ["z1", "z2", "p1", "p2"])
def test_paper_expression_agrees_where_poles_are_apart(every_case, name):
    misses = []
    checked = 0
    for (where, iload, cload), found in every_case.items():
        error = found[f"paper_{name}_error"]
        if not found["apart"] or error is None:
            continue
        checked += 1
        case = f"{where} {iload * 1e3:g} mA {cload * 1e12:g} pF"
        print(f"{name} at {case}: paper {found[f'paper_{name}_hz']:.3g} Hz, model {found[f'{name}_hz']:.3g} Hz, "
              f"{error:+.1%}")
        if abs(error) > model.AGREEMENT:
            misses.append(f"{case} ({error:+.0%})")
    if not checked and any(found["apart"] for found in every_case.values()) and \
            all(found[f"{name}_hz"] is None for found in every_case.values() if found["apart"]):
        pytest.xfail(f"listed in signoff/pending as icecap:model:zero_owner: the model names no {name} where the "
                     "poles are 10 times apart")
    assert checked, "no corner, load or CLOAD has its poles 10 times apart"
    if name in PAPER_MISSES and misses:
        pytest.xfail(f"listed in signoff/pending as icecap:model:paper_{name}: {PAPER_MISSES[name]}")
    assert not misses


def shorted_rc(text):
    """The schematic netlist with Rc replaced by a join of its two nets."""
    lines = [line for line in text.splitlines() if not line.startswith("XRc ")]
    return "\n".join(re.sub(r"^(XCc_\d+ vg) vc ", r"\1 VOUT ", line) for line in lines) + "\n"


def halved_pass(text):
    """The schematic netlist with M1 at half its fingers of the same width."""
    def half(match):
        width, fingers = float(match[2]), int(match[3])
        return f"{match[1]} W={width / 2:g} nf={fingers // 2} "
    return re.sub(r"^(XM1 .*) W=([0-9.]+) nf=(\d+) ", half, text, flags=re.MULTILINE)


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as icecap:model:split_cc: with Ca on va the model "
                   "moves the phase margin at tt by about a tenth of the simulated change when Rc is shorted")
def test_fault_changes_against_simulation(built, tmp_path):
    """The phase-margin change of a shorted Rc and the load-regulation change of half the pass fingers, at tt."""
    text = SCHEMATIC.read_text()
    variants = {"shorted": shorted_rc(text), "half": halved_pass(text)}
    for name, changed in variants.items():
        assert changed != text, f"the {name} variant left the netlist unchanged"
        (tmp_path / f"{name}.spice").write_text(changed)

    print("simulating the shorted Rc and the half pass array at tt")
    nominal_pm = bench("loop", SCHEMATIC, "0.1m", tmp_path / "pm")["pm_deg"]
    shorted_pm = bench("loop", tmp_path / "shorted.spice", "0.1m", tmp_path / "pm_shorted")["pm_deg"]
    nominal_reg = bench("load_reg", SCHEMATIC, "0.1m", tmp_path / "reg", cload="0")["load_reg_mv_per_ma"]
    half_reg = bench("load_reg", tmp_path / "half.spice", "0.1m", tmp_path / "reg_half", cload="0")["load_reg_mv_per_ma"]

    tt = corner()
    rc, _ = built.passives(tt)
    predicted_pm = built.predict(tt, 1e-4, 100e-12, exact=False)["pm_deg"] - \
        built.predict(tt, 1e-4, 100e-12, rc=0.0, exact=False)["pm_deg"]
    predicted_reg = built.load_regulation(tt, model.halved_pass(built.design)) - built.load_regulation(tt)
    simulated_pm, simulated_reg = nominal_pm - shorted_pm, half_reg - nominal_reg
    print(f"shorted Rc: pm falls by {predicted_pm:.2f} deg in the model, {simulated_pm:.2f} deg simulated")
    print(f"half pass: load regulation rises by {predicted_reg:.4f} mV/mA in the model, {simulated_reg:.4f} simulated")

    assert simulated_pm > 0 and simulated_reg > 0
    assert predicted_pm / simulated_pm == pytest.approx(1, abs=0.5)
    assert predicted_reg / simulated_reg == pytest.approx(1, abs=0.5)


def probed_inner_loop(text):
    """The schematic netlist with a Tian probe put between VOUT and Rc, inside the cell."""
    changed = re.sub(r"^XRc VOUT vc ", "XRc vrc vc ", text, flags=re.MULTILINE)
    return changed.replace("\nXRc vrc vc ", "\nvprobe vrc VOUT dc 0 ac 1\niprobe 0 VOUT dc 0 ac 0\nXRc vrc vc ", 1)


@pytest.mark.parametrize("iload, cload", [("1m", "0"), ("0.1m", "100p")])
def test_inner_loop_margin_against_simulation(built, tmp_path, iload, cload):
    """The phase margin of the Miller loop alone, probed by the same method in the model and in a simulation."""
    text = SCHEMATIC.read_text()
    netlist = tmp_path / "probed.spice"
    netlist.write_text(probed_inner_loop(text))
    assert "vprobe vrc VOUT" in netlist.read_text(), "the probe was not put into the netlist"
    spice.run(ROOT / "tests" / "cases" / "inner_loop.sp", netlist, corner(), tmp_path,
              {"iload": iload, "cload": cload})
    names = ["v(vout)", "v(xdut.vrc)", "i(v.xdut.vprobe)"]
    runs = []
    for name in ("inner_voltage.txt", "inner_current.txt"):
        found = read_table(tmp_path / name, names)
        runs.append({"v(vout)": found["v(vout)"], "v(vsns)": found["v(xdut.vrc)"],
                     "i(vprobe)": found["i(v.xdut.vprobe)"]})
    frequencies = read_table(tmp_path / "inner_voltage.txt", names)["_scale"].real
    simulated_ugf, simulated_pm = model.margins(frequencies, tian_gain(*runs))
    predicted = built.predict(corner(), float(iload[:-1]) * 1e-3, float(cload.rstrip("p") or 0) * 1e-12,
                              exact=False)
    print(f"inner loop at {iload}A, {cload}F: model {predicted['inner_pm_deg']:.1f} deg at "
          f"{predicted['inner_ugf_hz']:.3g} Hz, simulation {simulated_pm:.1f} deg at {simulated_ugf:.3g} Hz")
    error, inside = model.within("pm_deg", predicted["inner_pm_deg"], simulated_pm)
    assert inside
    assert model.within("ugf_hz", predicted["inner_ugf_hz"], simulated_ugf)[1]
