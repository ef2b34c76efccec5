# ------------------------------------------------------------------------
# compare_liberty.py  Table-by-table difference of two WALC libraries
# ------------------------------------------------------------------------
"""Compare two Liberty files of the same cells entry by entry.

usage: python compare_liberty.py BEFORE.lib AFTER.lib [--limit 1.0]

Entries are matched by cell, pin, related pin, timing type, table and
index values. An entry moves when it changes by more than the limit in
percent and by more than its floor: 0.5 ps for delays and slews, as the
sign-off rebuilt check allows, and one search step (the reach over 2048)
for setup and hold. Exits 1 when an entry moves or a table is missing.
"""

import argparse
import sys

from walc import characterise, liberty

# floor of delays and slews, ns
DELAY_FLOOR = 0.0005


def tables(path):
    """(cell, pin, related, type, table, index_1, index_2) to value, and the scalar figures."""
    library = liberty.read_library(path)
    found = {}
    for cell in library.find("cell"):
        for name in ("cell_leakage_power",):
            found[(cell.name, "", "", "", name, 0.0, 0.0)] = float(cell.attributes[name])
        for pin in cell.find("pin"):
            for name in ("capacitance", "max_capacitance"):
                if name in pin.attributes:
                    found[(cell.name, pin.name, "", "", name, 0.0, 0.0)] = \
                        float(pin.attributes[name])
            for timing in pin.find("timing"):
                related = timing.attributes.get("related_pin", "").strip('"')
                kind = timing.attributes.get("timing_type", "")
                for group in timing.groups:
                    first = liberty.table_points(group, "index_1")
                    second = liberty.table_points(group, "index_2")
                    for row, values in zip(first, group.values()):
                        for column, value in zip(second, values):
                            found[(cell.name, pin.name, related, kind, group.kind, row,
                                   column)] = value
    return found


def floor(key):
    """Change that counts as no move, whatever the share."""
    *_, kind, table, row, column = key
    if kind.startswith(("setup", "hold")):
        low, high = characterise.search_range(row, column)
        return (high - low) / 4096 * 1e9
    return DELAY_FLOOR if table.startswith(("cell_", "rise_tr", "fall_tr")) else 0.0


def compare(before, after, limit):
    """Rows of moved entries, and keys found in one file only."""
    moved = []
    for key in sorted(set(before) & set(after)):
        old, new = before[key], after[key]
        change = abs(new - old)
        share = 100 * change / abs(old) if old else (0.0 if not change else float("inf"))
        if share > limit and change > floor(key):
            moved.append((key, old, new, share))
    missing = sorted(set(before) ^ set(after))
    return moved, missing


def largest(before, after):
    """Largest share of change by table kind, whatever the floor."""
    worst = {}
    for key in set(before) & set(after):
        old, new = before[key], after[key]
        share = 100 * abs(new - old) / abs(old) if old else 0.0
        name = key[3] + " " + key[4] if key[3] else key[4]
        if share >= worst.get(name, (0.0, None))[0]:
            worst[name] = (share, key)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("--limit", type=float, default=1.0, help="percent")
    arguments = parser.parse_args(argv)
    before, after = tables(arguments.before), tables(arguments.after)
    moved, missing = compare(before, after, arguments.limit)

    print(f"{len(set(before) & set(after))} entries compared")
    for name, (share, key) in sorted(largest(before, after).items()):
        print(f"  largest {name:40} {share:8.3f} %  {' '.join(map(str, key[:3]))}")
    for key, old, new, share in moved:
        print(f"moved {' '.join(map(str, key))}: {old:g} -> {new:g} ({share:.2f} %)")
    for key in missing:
        print(f"in one file only: {' '.join(map(str, key))}")
    print(f"{len(moved)} entries moved past {arguments.limit} % and their floor, "
          f"{len(missing)} in one file only")
    return 1 if moved or missing else 0


if __name__ == "__main__":
    sys.exit(main())
