import argparse
import sys
from pathlib import Path

from coasize import datasheet, netlist, simulate, spec, sweep
from coasize import sizing as sizing_module
from coasize.layout import build
from coasize.layout.bitcell import LayoutError
from coasize.measure import butterfly, ncurve, pattern, wrdata, write

PLOT_KINDS = ("butterfly", "write", "write_butterfly", "ncurve", "pattern")


def command_netlist(args):
    sizing = sizing_module.load(args.sizing)
    out_dir = Path(args.out) if args.out else Path(args.sizing).parent
    for path in netlist.write_cells(sizing, out_dir, source=args.sizing):
        print(f"wrote {path}")


def command_layout(args):
    sizing = sizing_module.load(args.sizing)
    for path in build.write_cells(sizing, Path(args.gds), Path(args.lef)):
        print(f"wrote {path}")


def command_picture(args):
    from coasize.layout import picture

    print(f"wrote {picture.write_png(args.gds, args.png)}")


def command_datasheet(args):
    out = datasheet.write(args.values, args.out, spec.read(args.spec), args.run_text, args.commit, args.uncommitted)
    print(f"wrote {out}")


def command_least(args):
    print(datasheet.least_folder(args.values, spec.read(args.spec), args.row))


def command_plot(args):
    from coasize import plot

    print(f"wrote {plot.write_png(args.kind, args.run_dir, args.png, args.title)}")


def command_sweep(args):
    found = sweep.read(args.sweep)
    summary = sweep.run(found, runs=args.runs, workers=args.jobs, scheduler=args.scheduler,
                        progress=not args.quiet)
    return 0 if summary["simulated"] else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="coasize", description="Sizing of 6T SRAM bitcells for SKY130")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist_parser = commands.add_parser("netlist", help="write the cells' schematics from a sizing file")
    netlist_parser.add_argument("sizing")
    netlist_parser.add_argument("--out", help="folder for the schematics (default: beside the sizing file)")
    netlist_parser.set_defaults(run=command_netlist)

    layout_parser = commands.add_parser("layout", help="draw the cells and write GDS and LEF")
    layout_parser.add_argument("sizing")
    layout_parser.add_argument("--gds", default="build/gds")
    layout_parser.add_argument("--lef", default="build/lef")
    layout_parser.set_defaults(run=command_layout)

    picture_parser = commands.add_parser("picture", help="draw a layout into a PNG with the kit's colours")
    picture_parser.add_argument("gds")
    picture_parser.add_argument("png")
    picture_parser.set_defaults(run=command_picture)

    datasheet_parser = commands.add_parser("datasheet", help="write the datasheet tables from signoff's values.csv")
    datasheet_parser.add_argument("values", metavar="VALUES_CSV", help="signoff's spec/values.csv")
    datasheet_parser.add_argument("out", metavar="OUT_RST", help="reStructuredText file to write")
    datasheet_parser.add_argument("--spec", metavar="CONFIG", required=True,
                                  help="the signoff configuration of the run, read with its includes")
    datasheet_parser.add_argument("--run", dest="run_text", metavar="COMMAND", required=True,
                                  help="the signoff command that made the values, named in the output")
    datasheet_parser.add_argument("--commit", metavar="HASH", required=True, help="the commit it ran at")
    datasheet_parser.add_argument("--uncommitted", action="store_true",
                                  help="the tree it ran in had uncommitted changes")
    datasheet_parser.set_defaults(run=command_datasheet)

    least_parser = commands.add_parser("least", help="print the run folder, BENCH/CONDITION, of a row's least value")
    least_parser.add_argument("values", metavar="VALUES_CSV", help="signoff's spec/values.csv")
    least_parser.add_argument("row", metavar="ROW", help="a row of the specification")
    least_parser.add_argument("--spec", metavar="CONFIG", required=True,
                              help="the signoff configuration of the run, read with its includes")
    least_parser.set_defaults(run=command_least)

    plot_parser = commands.add_parser("plot", help="draw the curves of one bench run into a PNG")
    plot_parser.add_argument("kind", metavar="KIND", choices=PLOT_KINDS, help=", ".join(PLOT_KINDS))
    plot_parser.add_argument("run_dir", metavar="RUN_DIR", help="folder that holds the bench's wrdata files")
    plot_parser.add_argument("png", metavar="PNG")
    plot_parser.add_argument("--title", metavar="TEXT", help="title above the figure")
    plot_parser.set_defaults(run=command_plot)

    sweep_parser = commands.add_parser("sweep", help="run the stages of a sweep file and write runs/NAME/candidates.csv")
    sweep_parser.add_argument("sweep", metavar="SWEEP_TOML")
    sweep_parser.add_argument("-j", "--jobs", type=int, help="decks run at once (default: one per core)")
    sweep_parser.add_argument("--scheduler", metavar="ADDRESS",
                              help="run the decks on the dask.distributed scheduler at ADDRESS")
    sweep_parser.add_argument("--runs", default="runs", help="folder of the run folders (default: runs)")
    sweep_parser.add_argument("--quiet", action="store_true", help="no progress bar")
    sweep_parser.set_defaults(run=command_sweep)

    args = parser.parse_args(argv)
    if getattr(args, "jobs", None) is not None and args.jobs < 1:
        parser.error("-j must be 1 or more")
    try:
        code = args.run(args)
    except KeyboardInterrupt:
        print("coasize: interrupted; every finished deck is kept, and the same command goes on from them",
              file=sys.stderr)
        return 130
    except simulate.SimulationError as error:
        print(f"coasize: {error}", file=sys.stderr)
        return 1
    except (sweep.SweepError, sizing_module.SizingError, LayoutError, datasheet.DatasheetError, spec.SpecError, FileNotFoundError,
            ModuleNotFoundError, wrdata.VectorFileError, butterfly.ButterflyError, write.WriteError,
            ncurve.NCurveError, pattern.PatternError) as error:
        print(f"coasize: {error}", file=sys.stderr)
        return 2
    return code or 0


if __name__ == "__main__":
    sys.exit(main())
