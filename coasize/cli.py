import argparse
import sys
from pathlib import Path

from coasize import sizing as sizing_module


def command_netlist(args):
    sizing = sizing_module.load(args.sizing)

    from coasize import netlist

    out_dir = Path(args.out) if args.out else Path(args.sizing).parent
    for path in netlist.write_cells(sizing, out_dir, source=args.sizing):
        print(f"wrote {path}")


def command_layout(args):
    sizing = sizing_module.load(args.sizing)

    from coasize.layout import build

    for path in build.write_cells(sizing, Path(args.gds), Path(args.lef)):
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="coasize", description="Sizing of 6T SRAM bitcells for SKY130")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the cells' schematics from a sizing file")
    netlist.add_argument("sizing")
    netlist.add_argument("--out", help="folder for the schematics (default: beside the sizing file)")
    netlist.set_defaults(run=command_netlist)

    layout = commands.add_parser("layout", help="draw the cells and write GDS and LEF")
    layout.add_argument("sizing")
    layout.add_argument("--gds", default="build/gds")
    layout.add_argument("--lef", default="build/lef")
    layout.set_defaults(run=command_layout)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except sizing_module.SizingError as error:
        print(f"coasize: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
