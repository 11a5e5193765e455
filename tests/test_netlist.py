"""Schematic netlist"""

import re
import subprocess
import sys
from argparse import Namespace
from pathlib import Path

import pytest

from icecap import design, netlist
from icecap.design import DesignError

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design/ldo_analog_rail/sizes.toml"


def folder_with(tmp_path, text=None):
    folder = tmp_path / "ldo"
    folder.mkdir()
    (folder / "sizes.toml").write_text(SIZES.read_text() if text is None else text)
    return folder


def one_line(error):
    return "\n" not in str(error.value)


def element(name, nodes, model, parameters):
    return f"X{name} {' '.join(nodes)} {model} {parameters}"


def raw_netlist(sizes, ports=None, extra=(), replace=None):
    """A netlist in the form that xschem writes for the committed schematic."""
    lines = [f".subckt {sizes.name} {' '.join(ports or sizes.ports)}"]
    for device in sizes.devices:
        key = device.name.lower()
        if device.kind in ("pfet_01v8", "nfet_01v8"):
            nodes = [device.pins[pin] for pin in "dgsb"]
            text = element(device.name, nodes, device.model,
                           f"L={{l_{key}}} W={{w_{key}}} nf={{nf_{key}}} ad='int((nf+1)/2) * W/nf * 0.29'\n+ mult=1 m=1")
        elif device.kind == "res_xhigh_po":
            text = element(device.name, [device.pins["n"], device.pins["p"], "VSS"], "sky130_fd_pr__res_xhigh_po_5p73",
                           f"L={{l_{key}}} mult=1 m=1")
        else:
            text = element(device.name, [device.pins["top"], device.pins["bottom"]], device.model,
                           f"W={{w_{key}}} L={{l_{key}}} MF=1 m=1")
        if replace and device.name == replace[0]:
            text = text.replace(*replace[1:])
        lines.append(text)
    lines += list(extra) + [".ends"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    """The netlist of the committed sizes, made once by the command."""
    folder = folder_with(tmp_path_factory.mktemp("committed"))
    netlist.main(Namespace(folder=str(folder)))
    return folder


# Committed design through xschem
def test_committed_netlist_has_every_device_with_its_numbers(committed):
    sizes = design.load(committed / "sizes.toml")
    text = (committed / "ldo_analog_rail.spice").read_text()
    lines = text.splitlines()
    for device in sizes.devices:
        mine = [line for line in lines if re.match(rf"X{device.name}(_\d+)?(_s\d+)? ", line)]
        assert len(mine) == device.parallel * (device.series if device.kind == "res_xhigh_po" else 1), device.name
        for line in mine:
            assert device.model in line.split()
            if device.kind in ("pfet_01v8", "nfet_01v8"):
                assert f"W={device.w * device.nf:g}" in line and f"L={device.l:g}" in line and f"nf={device.nf}" in line
            elif device.kind == "res_xhigh_po":
                assert f"L={device.l:g}" in line
            else:
                assert f"W={device.w:g}" in line and f"L={device.l:g}" in line


def test_committed_netlist_ports_in_order(committed):
    header = next(line for line in (committed / "ldo_analog_rail.spice").read_text().splitlines()
                  if line.lower().startswith(".subckt"))
    assert header.split()[1:] == ["ldo_analog_rail", "VIN", "VOUT", "VSNS", "VREF", "IBIAS", "VSS"]


def test_committed_netlist_has_no_braces_and_no_multiplier(committed):
    text = (committed / "ldo_analog_rail.spice").read_text()
    assert "{" not in text and "}" not in text
    assert not re.search(r"\b(m|mult|MF)=", text)
    assert text.startswith("* ")


def test_committed_netlist_only_m2_on_vsns(committed):
    users = [line.split()[0] for line in (committed / "ldo_analog_rail.spice").read_text().splitlines()
             if line.startswith("X") and "VSNS" in line.split()]
    assert users == ["XM2"]


def test_params_file_says_it_is_generated(committed):
    lines = (committed / "params.spice").read_text().splitlines()
    pass_device = design.load(committed / "sizes.toml").device("M1")
    assert "Generated" in lines[0]
    assert f".param w_m1={pass_device.w * pass_device.nf:g}" in lines
    assert not [path.name for path in committed.iterdir() if path.name.startswith(".")]


# Faulty sizes files
def test_missing_key_fails_in_one_line(tmp_path):
    text = re.sub(r"^l = .*\n", "", SIZES.read_text(), count=1, flags=re.M)
    with pytest.raises(DesignError, match="has no l") as error:
        netlist.main(Namespace(folder=str(folder_with(tmp_path, text))))
    assert one_line(error)


def test_garbled_toml_fails_in_one_line(tmp_path):
    text = SIZES.read_text().replace("nf = 128", "nf = = 128")
    with pytest.raises(DesignError, match="not valid TOML") as error:
        netlist.main(Namespace(folder=str(folder_with(tmp_path, text))))
    assert one_line(error)


def test_nokit_device_kind_refused(tmp_path):
    text = SIZES.read_text().replace('kind = "pfet_01v8"', 'kind = "nokit_pfet_01v8"', 1)
    with pytest.raises(DesignError, match="nokit_pfet_01v8") as error:
        netlist.main(Namespace(folder=str(folder_with(tmp_path, text))))
    assert one_line(error)


def test_garbled_sizes_exit_2_from_the_command(tmp_path):
    folder = folder_with(tmp_path, "[cell\n")
    done = subprocess.run([sys.executable, "-m", "icecap.cli", "netlist", str(folder)], capture_output=True, text=True)
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1


# Netlist checks on xschem's text
def test_sizes_are_put_in():
    sizes = design.load(SIZES)
    pass_device, resistor, capacitor = (sizes.device(name) for name in ("M1", "Rc", "Cc"))
    text = netlist.netlist_text(sizes, raw_netlist(sizes), Path("ldo_analog_rail.sch"))
    assert (f"XM1 VOUT vg VIN VIN sky130_fd_pr__pfet_01v8 L={pass_device.l:g} W={pass_device.w * pass_device.nf:g} "
            f"nf={pass_device.nf} ") in text
    assert f" VOUT vc VSS {resistor.model} L={resistor.l:g}" in text
    cascode = sizes.device("Ca")
    assert text.count(f" vg vc sky130_fd_pr__cap_mim_m3_1 W={capacitor.w:g} L={capacitor.l:g}") == capacitor.parallel
    assert text.count(f" va vc sky130_fd_pr__cap_mim_m3_1 W={cascode.w:g} L={cascode.l:g}") == cascode.parallel


def test_ports_out_of_order_refused():
    sizes = design.load(SIZES)
    ports = ["VOUT", "VIN", "VSNS", "VREF", "IBIAS", "VSS"]
    with pytest.raises(DesignError, match="ports are VOUT VIN") as error:
        netlist.netlist_text(sizes, raw_netlist(sizes, ports=ports), Path("ldo_analog_rail.sch"))
    assert one_line(error)


def test_unresolved_parameter_refused():
    sizes = design.load(SIZES)
    raw = raw_netlist(sizes, replace=("M3", "L={l_m3}", "L={l_m33}"))
    with pytest.raises(DesignError, match="l_m33") as error:
        netlist.netlist_text(sizes, raw, Path("ldo_analog_rail.sch"))
    assert one_line(error)


def test_nokit_element_refused():
    sizes = design.load(SIZES)
    raw = raw_netlist(sizes, replace=("M3", "sky130_fd_pr__nfet_01v8", "nokit__nfet_01v8"))
    with pytest.raises(DesignError, match="nokit__nfet_01v8, which is not a kit device") as error:
        netlist.netlist_text(sizes, raw, Path("ldo_analog_rail.sch"))
    assert one_line(error)


def test_ideal_element_refused():
    sizes = design.load(SIZES)
    raw = raw_netlist(sizes, extra=["R1 VOUT vc 500"])
    with pytest.raises(DesignError, match="R1 is not a kit device"):
        netlist.netlist_text(sizes, raw, Path("ldo_analog_rail.sch"))


def test_multiplier_refused():
    sizes = design.load(SIZES)
    raw = raw_netlist(sizes, replace=("M2", "mult=1 m=1", "mult=1 m=2"))
    with pytest.raises(DesignError, match="m=2"):
        netlist.netlist_text(sizes, raw, Path("ldo_analog_rail.sch"))


def test_device_missing_from_schematic_refused():
    sizes = design.load(SIZES)
    raw = "\n".join(line for line in raw_netlist(sizes).splitlines() if not line.startswith("XMB9 "))
    with pytest.raises(DesignError, match="no instance of MB9"):
        netlist.netlist_text(sizes, raw, Path("ldo_analog_rail.sch"))


def test_wrong_wiring_refused():
    sizes = design.load(SIZES)
    raw = raw_netlist(sizes, replace=("M2", "va vset VSNS VSNS", "va vset VOUT VSNS"))
    with pytest.raises(DesignError, match="M2 is wired to va vset VOUT VSNS"):
        netlist.netlist_text(sizes, raw, Path("ldo_analog_rail.sch"))


def test_series_and_parallel_resistor_segments():
    sizes = design.load(SIZES)
    devices = [design.Device(**{**device.__dict__, "series": 2, "parallel": 3}) if device.name == "Rc" else device
               for device in sizes.devices]
    record = design.Design(sizes.name, sizes.ports, devices, SIZES)
    out = netlist.netlist_text(record, raw_netlist(record), Path("ldo_analog_rail.sch"))
    segments = [line for line in out.splitlines() if line.startswith("XRc")]
    assert len(segments) == 6
    assert "XRc_1_s1 VOUT rc_1_1 VSS" in out and "XRc_1_s2 rc_1_1 vc VSS" in out


def test_device_drawn_twice_refused():
    sizes = design.load(SIZES)
    copy = next(line for line in raw_netlist(sizes).splitlines() if line.startswith("XM3 "))
    with pytest.raises(DesignError, match="M3 is drawn twice"):
        netlist.netlist_text(sizes, raw_netlist(sizes, extra=[copy]), Path("ldo_analog_rail.sch"))


def test_resistor_body_off_ground_refused():
    sizes = design.load(SIZES)
    raw = raw_netlist(sizes, replace=("Rc", "VOUT VSS", "VOUT VIN"))
    with pytest.raises(DesignError, match="Rc must have its body on VSS"):
        netlist.netlist_text(sizes, raw, Path("ldo_analog_rail.sch"))


def test_stray_brace_refused():
    sizes = design.load(SIZES)
    raw = raw_netlist(sizes, replace=("M3", "L={l_m3}", "L={l_m3}}"))
    with pytest.raises(DesignError, match="left unresolved") as error:
        netlist.netlist_text(sizes, raw, Path("ldo_analog_rail.sch"))
    assert one_line(error)


# xschem faults
def test_missing_symbol_fails_in_one_line(tmp_path):
    schematic = tmp_path / "bad.sch"
    schematic.write_text("v {xschem version=3.4.5 file_version=1.2}\nC {nosuch/thing.sym} 0 0 0 0 {name=X1}\n")
    with pytest.raises(DesignError, match="no symbol thing") as error:
        netlist.run_xschem(schematic, tmp_path, "bad", netlist.pdk.tech("xschem", "xschemrc"))
    assert one_line(error)
    assert [path.name for path in tmp_path.iterdir()] == ["bad.sch"]


def test_failing_xschem_fails_in_one_line(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "xschem"
    fake.write_text("#!/bin/sh\necho 'cannot open display' >&2\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    folder = folder_with(tmp_path)
    with pytest.raises(DesignError, match=r"xschem failed with status 1 \(cannot open display\)") as error:
        netlist.main(Namespace(folder=str(folder)))
    assert one_line(error)
    assert not (folder / "ldo_analog_rail.spice").exists()


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DesignError, match="xschem is not on PATH"):
        netlist.main(Namespace(folder=str(folder_with(tmp_path))))


def test_missing_schematic_fails(tmp_path):
    text = SIZES.read_text().replace('name = "ldo_analog_rail"', 'name = "no_such_cell"', 1)
    with pytest.raises(DesignError, match="no such schematic") as error:
        netlist.main(Namespace(folder=str(folder_with(tmp_path, text))))
    assert one_line(error)
