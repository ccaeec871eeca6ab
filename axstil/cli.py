# ----------------------------------------------------------------------
# cli.py    The axstil command
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from axstil import cdl, library, tech
from axstil import lef as lef_writer
from axstil import levels as level_bench
from axstil import spice
from axstil.pcells.shapes import LayoutError

LIBRARY = library.names()


def schematic(name):
    return Path("cells") / f"{name}.cdl"


def command_gds(arguments):
    from axstil import cells
    for name in arguments.cells or LIBRARY:
        path = cells.build(name, schematic(name)).write(Path(arguments.out) / f"{name}.gds")
        print(f"gds  {path}")


def command_lef(arguments):
    from axstil import lef
    for name in arguments.cells or LIBRARY:
        path = lef.write(Path(arguments.gds) / f"{name}.gds", schematic(name), Path(arguments.out) / f"{name}.lef")
        print(f"lef  {path}")


def command_verilog(arguments):
    from axstil import verilog
    for name in arguments.cells or LIBRARY:
        path = verilog.write(name, schematic(name), Path(arguments.out) / f"{name}.v")
        print(f"v    {path}")


def command_levels(arguments):
    from axstil import levels
    failed = []
    for name in arguments.cells or list(levels.BENCHES):
        results = levels.measure(name)
        text = f"{name}: output levels in percent of VDD, from {levels.BENCHES[name]}\n"
        text += levels.table(name, results) + "\n"
        path = Path("build/levels") / f"{name}.txt"
        path.write_text(text)
        print(text)
        for corner, found in results.items():
            try:
                levels.judge(found, f"{name} at {corner}")
            except levels.LevelError as error:
                failed.append(str(error))
    if failed:
        raise ValueError("; ".join(failed))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="axstil", description="Axstil cell library for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    gds = commands.add_parser("gds", help="draw cell layouts")
    gds.add_argument("cells", nargs="*")
    gds.add_argument("--out", default="build/gds")
    gds.set_defaults(run=command_gds)

    lef = commands.add_parser("lef", help="write LEF abstracts from the layouts")
    lef.add_argument("cells", nargs="*")
    lef.add_argument("--gds", default="build/gds")
    lef.add_argument("--out", default="build/lef")
    lef.set_defaults(run=command_lef)

    verilog = commands.add_parser("verilog", help="write behavioural Verilog")
    verilog.add_argument("cells", nargs="*")
    verilog.add_argument("--out", default="build/verilog")
    verilog.set_defaults(run=command_verilog)

    levels = commands.add_parser("levels", help="DC output levels of ratioed cells at both corners")
    levels.add_argument("cells", nargs="*")
    levels.set_defaults(run=command_levels)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (tech.TechError, cdl.CdlError, LayoutError, lef_writer.LefError, level_bench.LevelError, spice.SpiceError, OSError, ValueError, KeyError) as error:
        print(f"axstil: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
