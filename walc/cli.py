# ------------------------------------------------------------------------
# cli.py  The walc command
# ------------------------------------------------------------------------

import argparse
import os
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from walc import cells, chain, characterise, kit, layout, lef, liberty, magic, screen, spice, verilog
from walc.raw import RawError


class UsageError(Exception):
    pass


class BuildError(Exception):
    pass


# errors that stop one cell and not the others
CELL_ERRORS = (cells.CellError, layout.LayoutError, magic.MagicError, lef.LefError,
               kit.KitError)

# errors of characterisation and models
MODEL_ERRORS = (characterise.CharacteriseError, spice.SpiceError, liberty.LibertyError, RawError,
                chain.ChainError)


def cores():
    """Cores this process may run on, which a taskset or a container can narrow."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def chosen(names):
    if not names:
        return list(cells.CELLS.values())
    return [cells.cell(name) for name in names]


def build_cell(cell, build):
    tcl = magic.write_tcl(cell, build / "tcl")
    count = magic.run_script(cell.name, tcl, build)
    lef.write_lef(cell, build / "lef" / "magic" / f"{cell.name}.lef", build / "lef")
    return f"{cell.name}: magic drc count: {count}"


def command_cells(arguments):
    build = Path(arguments.build)
    kit.magicrc(arguments.kit)
    lef.write_site(build / "lef")
    selected = chosen(arguments.cells)
    workers = max(1, min(len(selected), arguments.jobs))
    failed = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {cell.name: pool.submit(build_cell, cell, build) for cell in selected}
        for name, future in futures.items():
            try:
                print(future.result(), flush=True)
            except CELL_ERRORS as error:
                message = str(error) if str(error).startswith(name) else f"{name}: {error}"
                print(f"walc: {message}", file=sys.stderr, flush=True)
                failed.append(name)
    if failed:
        raise BuildError(f"{len(failed)} of {len(selected)} cells failed: {' '.join(failed)}")


def command_benches(arguments):
    print(chain.write_deck(Path(arguments.build) / "benches", arguments.kit))
    print(screen.write_deck(Path(arguments.build) / "benches"))


def command_tcl(arguments):
    for cell in chosen(arguments.cells):
        print(magic.write_tcl(cell, Path(arguments.build) / "tcl"))


def modelled(names):
    selected = chosen(names)
    unmodelled = [cell.name for cell in selected if cell.model is None]
    if unmodelled:
        raise UsageError(f"no model for {', '.join(unmodelled)}")
    return [cell for cell in cells.CELLS.values() if cell.model] if not names else selected


def command_characterise(arguments):
    build = Path(arguments.build)
    selected = modelled(arguments.cells)
    corners = arguments.corner or list(spice.CORNERS)
    targets = [(cell.name, cell.model) for cell in selected]
    committed = None if arguments.fresh else Path("lib")
    characterise.characterise(targets, corners, arguments.netlists, build, arguments.jobs,
                              kinds=arguments.kind or characterise.KINDS,
                              report=lambda line: print(line, flush=True), committed=committed)

    # a library holds every modelled cell
    library = [cell for cell in cells.CELLS.values() if cell.model]
    for corner in corners:
        entries = [(cell.name, cell.area, cell.model,
                    characterise.collect(build, cell.name, cell.model, corner))
                   for cell in library]
        for name, _, _, result in entries:
            for related, output, slew in result["unswitched"]:
                print(f"{name} {corner}: {output} does not switch at a {slew} ns edge of "
                      f"{related} with any load, and the row is left out")
        print(liberty.write_library(corner, entries, build / "lib"))
        print(characterise.write_seeds(build, [(cell.name, cell.model) for cell in library], corner,
                                       characterise.seed_file(build / "lib", corner)))


def command_verilog(arguments):
    build = Path(arguments.build)
    path = build / "lib" / f"walc_{VERILOG_CORNER}.lib"
    for written in verilog.write_models(modelled(arguments.cells), path, build / "verilog"):
        print(written)


# corner whose tables the Verilog specify blocks take
VERILOG_CORNER = "typ_1p20V_25C"

# committed views of each cell, and the site
VIEWS = (("tcl", "{cell}.tcl"), ("lef", "{cell}.lef"))
MODEL_VIEWS = (("verilog", "{cell}.v"),)
SITE  = Path("lef") / "walc_site.lef"
BENCHES = (Path("benches") / "chain.sp", Path("benches") / "screen.sp")


def command_update(arguments):
    """Copy the built views of the library's cells over the committed ones."""
    build = Path(arguments.build)
    copies = [(build / SITE, SITE)] + [(build / deck, deck) for deck in BENCHES]
    for cell in cells.CELLS.values():
        for folder, pattern in VIEWS + (MODEL_VIEWS if cell.model else ()):
            name = pattern.format(cell=cell.name)
            copies.append((build / folder / name, Path(folder) / name))
    for corner in spice.CORNERS:
        for name in (Path("lib") / f"walc_{corner}.lib", characterise.seed_file("lib", corner)):
            copies.append((build / name, name))
    missing = [str(source) for source, _ in copies if not source.is_file()]
    if missing:
        raise UsageError(f"not built: {', '.join(missing)}; run 'make' first")
    for source, committed in copies:
        committed.parent.mkdir(exist_ok=True)
        shutil.copyfile(source, committed)
        print(committed)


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
    sub.add_argument("--jobs", type=int, default=cores())
    sub.set_defaults(run=command_cells)

    sub = commands.add_parser("tcl", help="write the Magic Tcl of cells")
    sub.add_argument("cells", nargs="*")
    sub.set_defaults(run=command_tcl)

    sub = commands.add_parser("characterise", help="ngspice characterisation and Liberty")
    sub.add_argument("cells", nargs="*")
    sub.add_argument("--corner", action="append", choices=list(spice.CORNERS),
                     help="one corner; repeat for more (default: all)")
    sub.add_argument("--netlists", default="build/extracted", help="extracted netlists")
    sub.add_argument("--kind", action="append", choices=list(characterise.KINDS),
                     help="one kind of run; repeat for more (default: all)")
    sub.add_argument("--jobs", type=int, default=cores())
    sub.add_argument("--fresh", action="store_true",
                     help="search every setup and hold from the start, without the seeds in lib/")
    sub.set_defaults(run=command_characterise)

    sub = commands.add_parser("verilog", help="Verilog models from the typical Liberty")
    sub.add_argument("cells", nargs="*")
    sub.set_defaults(run=command_verilog)

    sub = commands.add_parser("benches", help="write the bench decks")
    sub.set_defaults(run=command_benches)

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
    except CELL_ERRORS + MODEL_ERRORS + (UsageError, BuildError) as error:
        print(f"walc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
