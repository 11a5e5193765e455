"""icecap command line"""

import argparse
import sys

from icecap import pdk
from icecap.design import BIASINGS, DesignError
from icecap.lut import LutError
from icecap.model import ModelError
from icecap.pdk import PdkError
from icecap.spice import SpiceError


def _netlist(args):
    from icecap import netlist
    return netlist.main(args)


def _layout(args):
    from icecap.layout import top
    return top.main(args)


def _lut(args):
    from icecap import lut_build
    return lut_build.main(args)


def _size(args):
    from icecap import size
    return size.main(args)


def _model(args):
    from icecap import model
    return model.main(args)


def _lookup(args):
    from icecap import lut
    return lut.main(args)


def _one_line_errors(command):
    """Make a command's refusal of its arguments one line with exit status 2, without the usage text."""
    def error(message):
        command.exit(2, f"{command.prog}: {message}\n")

    command.error = error


def parser():
    top = argparse.ArgumentParser(prog="icecap", description="cascoded-FVF regulator from specification to sign-off")
    commands = top.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="netlist the schematic with the numbers of a design folder's sizes.toml")
    netlist.add_argument("folder", help="design folder holding sizes.toml, such as build/ldo_analog_rail")
    netlist.set_defaults(run=_netlist, kit=True)

    layout = commands.add_parser("layout", help="draw the cell of a design folder's sizes.toml into NAME.gds")
    layout.add_argument("folder", help="design folder holding sizes.toml, such as build/ldo_analog_rail")
    layout.set_defaults(run=_layout, kit=False)

    from icecap import lut
    from icecap.lut_build import default_jobs
    tables = commands.add_parser("lut", help="build the device tables (gm/ID, gm/gds, fT) of each corner from ngspice sweeps")
    tables.add_argument("--corners", default=",".join(lut.CORNERS), help="process corners, comma-separated")
    tables.add_argument("--devices", default=",".join(lut.DEVICES), help="kit MOS devices, comma-separated")
    tables.add_argument("--L", default=",".join(f"{value:g}" for value in lut.LENGTHS), help="lengths in um")
    tables.add_argument("--W", default=",".join(f"{value:g}" for value in lut.WIDTHS), help="finger widths in um")
    tables.add_argument("--design", help="design folder; its transistors give the devices, lengths and widths, "
                        "in place of --devices, --L and --W")
    tables.add_argument("--temps", default=None, help="temperatures in C (default: those of the locked corner table)")
    tables.add_argument("-j", "--jobs", type=int, default=default_jobs(), help="corners run at once")
    tables.add_argument("--out", default=str(lut.FOLDER), help="folder of the tables")
    tables.add_argument("--force", action="store_true", help="rebuild tables that are up to date")
    tables.set_defaults(run=_lut, kit=True)

    lookup = commands.add_parser("lookup", help="read a figure of the device tables at a bias, or size a device for a gm/ID")
    lookup.add_argument("corner", help="process corner of the table, such as tt")
    lookup.add_argument("device", help="kit MOS device, such as nfet_01v8")
    lookup.add_argument("quantity", nargs="?", help=f"one of {', '.join(lut.STORED + lut.RATIOS)}")
    lookup.add_argument("--L", type=float, required=True, help="length in um")
    lookup.add_argument("--W", type=float, required=True, help="finger width in um")
    lookup.add_argument("--temp", type=float, default=27.0, help="temperature in C")
    lookup.add_argument("--vgs", type=float, help="VGS in V, a magnitude for a pfet")
    lookup.add_argument("--vds", type=float, required=True, help="VDS in V")
    lookup.add_argument("--vsb", type=float, default=0.0, help="VSB in V")
    lookup.add_argument("--gm-id", type=float, help="target gm/ID in 1/V, to size the device")
    lookup.add_argument("--id", dest="current", type=float, help="drain current in A, to size the device")
    lookup.add_argument("--folder", default=str(lut.FOLDER), help="folder of the tables")
    lookup.set_defaults(run=_lookup, kit=True)
    sizing = commands.add_parser("size", help="size the core from a specification and predict its loop at every corner")
    sizing.add_argument("spec", help="specification, such as specs/ldo_analog_rail.toml")
    sizing.add_argument("-o", "--out", required=True, help="design folder to write, such as build/ldo_analog_rail")
    sizing.add_argument("--tables", default=str(lut.FOLDER), help="folder of the device tables of icecap lut")
    sizing.add_argument("--model-tables", help="folder for the tables at the design's sizes (default: build/lut/NAME)")
    sizing.add_argument("-j", "--jobs", type=int, default=default_jobs(), help="corners run at once")
    sizing.add_argument("--biasing", choices=BIASINGS, default="dynamic",
                        help="dynamic, the RC-coupled biasing of Fig. 2 (default), or static, the bias mirrors before it")
    sizing.set_defaults(run=_size, kit=True)
    _one_line_errors(sizing)

    model = commands.add_parser("model", help="predict loop gain, poles and zeros, supply rejection and the faults from the small-signal model")
    model.add_argument("folder", help="design folder holding sizes.toml, such as build/ldo_analog_rail")
    model.add_argument("--tables", help="folder of the device tables with the design's lengths and widths "
                       "(default: build/lut/NAME, made by icecap lut --design FOLDER)")
    model.add_argument("--corners", help="corners of the corner table, comma-separated (default: all)")
    model.set_defaults(run=_model, kit=True)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser().parse_args(argv)
    args.argv = argv[1:]
    try:
        if args.kit:
            pdk.root()
        return args.run(args) or 0
    except (DesignError, LutError, ModelError, PdkError, SpiceError) as error:
        print(f"icecap: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
