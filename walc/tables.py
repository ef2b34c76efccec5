# ------------------------------------------------------------------------
# tables.py  Datasheet tables from the committed Liberty
# ------------------------------------------------------------------------

import argparse
import math
import sys
import textwrap
from pathlib import Path

from walc import cells, edge, spice
from walc.liberty import (EDGE_WORDS, LibertyError, point_place, read_library, table_entry,
                          table_points)

# points of the datasheet tables, ns and pF; constraints at the 25 MHz edges
DELAY_SLEWS = (0.51, 8.2, 205.0)
DELAY_LOAD = 0.005
PAIR_SLEW = 8.2
CONSTRAINT_SLEW = 8.2


def arc(pin, kind, related=None):
    found = [g for g in pin.find("timing") if g.attributes.get("timing_type") == kind
             and (related is None or g.attributes.get("related_pin") == related)]
    if len(found) != 1:
        raise LibertyError(f"pin {pin.name} has {len(found)} {kind} arcs")
    return found[0]


def point(group, first, second):
    """A table entry, or None where the table leaves that slew out."""
    if point_place(group, "index_1", first) is None:
        return None
    return table_entry(group, first, second)


def megahertz(slew):
    """Clock frequency of a PCy slew in ns, to two figures."""
    frequency = edge.slew_share() / (2 * slew * 1e-9) / 1e6
    return round(frequency, 1 - int(math.floor(math.log10(frequency))))


def highest_clock(cell, model):
    """Frequency of the fastest PCy slew at which every output arc has a row."""
    slews = []
    for output in model.outputs:
        pin = cell.one("pin", output)
        for kind, table in (("rising_edge", "cell_rise"), ("combinational_fall", "cell_fall")):
            slews.append(min(table_points(arc(pin, kind, model.clock).one(table), "index_1")))
    return megahertz(max(slews))


def rows_of(cell, libraries):
    """Rows (item, value at each corner) of the two datasheet tables."""
    model = cell.model
    found = [library.one("cell", cell.name) for library in libraries]
    output = model.outputs[0]
    delays = []
    for kind, table in (("rising_edge", "cell_rise"), ("combinational_fall", "cell_fall")):
        for slew in DELAY_SLEWS:
            values = [point(arc(c.one("pin", output), kind, model.clock).one(table), slew,
                            DELAY_LOAD) for c in found]
            delays.append((table, f"{model.clock} {slew:g} ns", values))
    if model.latch:
        for name, _ in model.pairs:
            for table in ("cell_rise", "cell_fall"):
                values = [point(arc(c.one("pin", output), "combinational", name).one(table),
                                PAIR_SLEW, DELAY_LOAD) for c in found]
                delays.append((table, f"{name} {PAIR_SLEW:g} ns", values))

    items = []
    word = EDGE_WORDS[model.storing_edge]
    senses = ("rise",) if model.mirrored else ("rise", "fall")
    for pin, _ in model.pairs:
        for kind, title in ((f"setup_{word}", "Setup"), (f"hold_{word}", "Hold")):
            for sense in senses:
                values = [point(arc(c.one("pin", pin), kind).one(f"{sense}_constraint"),
                                PAIR_SLEW, CONSTRAINT_SLEW) for c in found]
                moving = pin if model.mirrored else f"{pin} {sense}"
                items.append((f"{title} of {moving} (ns)", values))
    for pin in model.inputs + model.held + (model.clock,):
        values = [float(c.one("pin", pin).attributes["capacitance"]) * 1e3 for c in found]
        items.append((f"Capacitance of {pin} (fF)", values))
    items.append(("cell_leakage_power (pW)",
                  [float(c.attributes["cell_leakage_power"]) for c in found]))
    limits = {name: [float(c.one("pin", name).attributes["max_capacitance"]) * 1e3 for c in found]
              for name in model.outputs}
    if limits[model.outputs[0]] == limits[model.outputs[1]]:
        items.append((f"max_capacitance of {', '.join(model.outputs)} (fF)",
                      limits[model.outputs[0]]))
    else:
        items += [(f"max_capacitance of {name} (fF)", values) for name, values in limits.items()]
    items.append(("Highest clock of the tables (MHz)", [highest_clock(c, model) for c in found]))
    return delays, items


def number(value):
    return "none" if value is None else f"{value:.5g}"


def list_table(header, widths, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def text(cell, folder):
    corners = list(spice.CORNERS)
    names = [f"walc_{corner}.lib" for corner in corners]
    libraries = [read_library(Path(folder) / name) for name in names]
    delays, items = rows_of(cell, libraries)
    source = textwrap.fill(
        f"From {', '.join('lib/' + name for name in names[:-1])} and lib/{names[-1]}, made by "
        f"walc characterise (ngspice on build/extracted/{cell.name}.spice) and printed by "
        f"python -m walc.tables.", 78)
    lines = list_table(["Arc", "Related slew"] + corners, [16, 15, 23, 23, 23],
                       [[table, slew] + [number(v) for v in values]
                        for table, slew, values in delays])
    lines += ["", source, ""]
    lines += list_table(["Item"] + corners, [31, 23, 23, 23],
                        [[item] + [number(v) for v in values] for item, values in items])
    lines += ["", source]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m walc.tables",
                                     description="datasheet tables of a characterised cell")
    parser.add_argument("cell")
    parser.add_argument("--lib", default="lib", help="folder of the corner libraries")
    arguments = parser.parse_args(argv)
    try:
        cell = cells.cell(arguments.cell)
        if cell.model is None:
            raise cells.CellError(f"{cell.name} has no model")
        sys.stdout.write(text(cell, arguments.lib))
    except (cells.CellError, LibertyError) as error:
        print(f"walc.tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
