# ------------------------------------------------------------------------
# cli.py  The walc command
# ------------------------------------------------------------------------

import argparse
import os
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from walc import cells, kit, lef, magic


class UsageError(Exception):
    pass


def chosen(names):
    if not names:
        return list(cells.CELLS.values())
    return [cells.cell(name) for name in names]


def build_cell(cell, build):
    tcl = magic.write_tcl(cell, build / "tcl")
    drc = magic.run_script(cell.name, tcl, build)
    lef.write_lef(cell, build / "lef" / "magic" / f"{cell.name}.lef", build / "lef")
    return f"{cell.name}: {drc}"


def command_cells(arguments):
    build = Path(arguments.build)
    kit.magicrc(arguments.kit)
    lef.write_site(build / "lef")
    selected = chosen(arguments.cells)
    workers = max(1, min(len(selected), arguments.jobs))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(build_cell, cell, build) for cell in selected]
        for future in futures:
            print(future.result(), flush=True)


def command_tcl(arguments):
    for cell in chosen(arguments.cells):
        print(magic.write_tcl(cell, Path(arguments.build) / "tcl"))


# committed views and where the build leaves them
VIEWS = (("tcl", "tcl", "*.tcl"), ("lef", "lef", "*.lef"))


def command_update(arguments):
    """Copy built views over the committed ones."""
    build = Path(arguments.build)
    for built, committed, pattern in VIEWS:
        sources = sorted((build / built).glob(pattern))
        if not sources:
            raise UsageError(f"nothing built in {build / built}, run 'walc cells' first")
        Path(committed).mkdir(exist_ok=True)
        for source in sources:
            shutil.copyfile(source, Path(committed) / source.name)
            print(Path(committed) / source.name)


def command_list(arguments):
    for cell in cells.CELLS.values():
        print(cell.name if arguments.names else f"{cell.name:16} {cell.sites} sites  {cell.summary}")


def parser():
    top = argparse.ArgumentParser(prog="walc", description="WALC adiabatic cell library")
    top.add_argument("--kit", default=kit.KIT, help="process kit under PDK_ROOT")
    top.add_argument("--build", default="build", help="build folder")
    commands = top.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("cells", help="Tcl, layout, GDS and LEF of cells")
    sub.add_argument("cells", nargs="*")
    sub.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    sub.set_defaults(run=command_cells)

    sub = commands.add_parser("tcl", help="write the Magic Tcl of cells")
    sub.add_argument("cells", nargs="*")
    sub.set_defaults(run=command_tcl)

    sub = commands.add_parser("update", help="copy built views to the committed folders")
    sub.set_defaults(run=command_update)

    sub = commands.add_parser("list", help="list the cells")
    sub.add_argument("--names", action="store_true", help="names only, one a line")
    sub.set_defaults(run=command_list)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        kit.kit_root(arguments.kit)
        arguments.run(arguments)
    except (kit.KitError, cells.CellError, magic.MagicError, lef.LefError,
            UsageError) as error:
        print(f"walc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
