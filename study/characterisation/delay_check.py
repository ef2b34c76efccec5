# ------------------------------------------------------------------------
# delay_check.py  Delay tables over subsets of the side states
# ------------------------------------------------------------------------

import argparse
import dataclasses
import hashlib
import json
import shlex
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from walc import cells, characterise, spice

HERE = Path(__file__).resolve().parent

# defaults
NETLISTS = Path("build/extracted")
BUILD    = Path("build/study/delay")
WORKERS  = 3
BATCH    = 20

# both earlier pulses, whatever the product's default
HISTORIES = ("same", "other")

# share of a table entry that a cut may move it by
LIMIT = 0.005

SENSES     = ("rise", "fall")
QUANTITIES = ("delay", "slew")


# ------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------

def make_job(cell, corner, states, netlists, folder):
    model = cells.CELLS[cell].model
    if model is None:
        sys.exit(f"{cell} has no model")
    if states == "every":
        model = dataclasses.replace(model, timing_states=())
    netlist = Path(netlists) / f"{cell}.spice"
    ports = tuple(spice.subckt_ports(netlist, cell))
    return characterise.Job(cell, model, corner, netlist, ports, "delay", Path(folder))


def measure_batch(job, runs, keys):
    """Simulate one batch in its own folder and keep each run's edges, None where one fails."""
    began = clock.monotonic()
    job.folder.mkdir(parents=True, exist_ok=True)
    waves = characterise.simulate(job, runs)
    vdd = spice.corner(job.corner).vdd
    clock_name = f"v({job.model.clock.lower()})"
    measured = []
    for (output, slew, load, side, start), wave in zip(keys, waves):
        point = (output, slew, load)
        found, failed = {}, set()
        characterise.record(found, failed, point, wave["time"], wave[clock_name],
                            wave[f"v({output.lower()})"], vdd, start)
        if point in failed:
            measured.append(None)
        else:
            measured.append({sense: list(found[point][sense][0]) for sense in SENSES})

    # raw files are large and read once
    for raw in job.folder.glob("run*.raw"):
        raw.unlink()
    return measured, job.runs, clock.monotonic() - began


def simulate_all(job, workers, size):
    """Every delay run of the job in batches over a few workers; (key, edges) of each run."""
    characterise.DELAY_HISTORIES = {job.corner: HISTORIES}
    characterise.COLD_CORNER = None
    runs, keys = characterise.delay_runs(job)
    batches = [(runs[index:index + size], keys[index:index + size])
               for index in range(0, len(runs), size)]
    results, job_seconds, count = [], 0.0, 0
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = []
        for number, (part, part_keys) in enumerate(batches):
            batch_job = dataclasses.replace(job, folder=job.folder / f"batch{number:03d}", runs=0)
            futures.append((part_keys, pool.submit(measure_batch, batch_job, part, part_keys)))
        for number, (part_keys, future) in enumerate(futures, 1):
            measured, made, seconds = future.result()
            job_seconds += seconds
            count += made
            results += [(key, value) for key, value in zip(part_keys, measured)]
            print(f"[{number}/{len(batches)}] {made} runs, {seconds:.1f} s", flush=True)
    return results, count, job_seconds


def saved_form(results):
    return [[list(key[:3]), list(key[3]), key[4], value] for key, value in results]


def read_saved(rows):
    return [((*point, tuple(side), start), value) for point, side, start, value in rows]


# ------------------------------------------------------------------------
# tables of a subset
# ------------------------------------------------------------------------

def tables_of(job, results, keep):
    """The product's tables from the runs whose side state passes keep."""
    found, failed = {}, set()
    for (output, slew, load, side, start), value in results:
        if not keep(side):
            continue
        point = (output, slew, load)
        if value is None:
            failed.add(point)
            continue
        entry = found.setdefault(point, {sense: [] for sense in SENSES})
        for sense in SENSES:
            entry[sense].append(tuple(value[sense]))
    return characterise.arc_tables(job, job.model.clock, found, failed)


def entries(arcs):
    """Every table entry by (output, sense, quantity, clock slew, load), in ns."""
    flat = {}
    for output, by_sense in arcs.items():
        for sense, table in by_sense.items():
            for quantity in QUANTITIES:
                for slew, row in zip(table["slews"], table[quantity]):
                    for load, value in zip(characterise.LOADS, row):
                        flat[(output, sense, quantity, slew, load)] = value
    return flat


def setter(results, place):
    """Side state that gives the full set's value of an entry."""
    output, sense, quantity, slew, load = place
    column = QUANTITIES.index(quantity)
    best = None
    for key, value in results:
        if key[:3] != (output, slew, load) or value is None:
            continue
        if best is None or value[sense][column] > best[0]:
            best = (value[sense][column], key[3])
    return best[1] if best else None


def compare(full, part):
    """Relative differences of the common entries, the largest first."""
    rows = []
    for place in full.keys() & part.keys():
        reference = full[place]
        difference = part[place] - reference
        rows.append((abs(difference) / abs(reference), difference, reference, place))
    rows.sort(key=lambda row: (-row[0], row[3]))
    missing = sorted(set(full) ^ set(part))
    return rows, missing


# ------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------

def subsets(job, states):
    """Named subsets of the side states, each a test of (state, history, side load)."""
    chosen = [("other history", lambda side: side[1] == "other"),
              ("same history",  lambda side: side[1] == "same")]
    if states == "every":
        model = cells.CELLS[job.cell].model
        named = {characterise.when_text(levels) for levels in model.delay_levels()}
        chosen += [("named states",
                    lambda side: side[0] in named),
                   ("named states, other history",
                    lambda side: side[0] in named and side[1] == "other")]
    return chosen


def place_text(place):
    output, sense, quantity, slew, load = place
    return f"{output} {sense} {quantity} at {slew:g} ns, {load * 1000:g} fF"


def point_text(point):
    """An output at a clock slew, and at a load where one is given."""
    if len(point) == 2:
        return f"{point[0]} at {point[1]:g} ns"
    output, slew, load = point
    return f"{output} at {slew:g} ns, {load * 1000:g} fF"


def side_text(side):
    state, history, load = side
    return f"{state}, {history}, side {load * 1000:g} fF"


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def extended(place, *listed):
    """True when an entry is extended from lighter loads in any of the tables."""
    output, sense, quantity, slew, load = place
    return any([output, slew, load] in points for points in listed)


def failure_lines(results, left_out):
    """Each point where some side state does not switch, with those states."""
    sides, failing = {}, {}
    for (output, slew, load, side, start), value in results:
        sides[(output, slew, load)] = sides.get((output, slew, load), 0) + 1
        if value is None:
            failing.setdefault((output, slew, load), []).append(side)
    lines = []
    for point, found in sorted(failing.items()):
        histories = " and ".join(sorted({side[1] for side in found}))
        states = "; ".join(sorted({side[0] for side in found}))
        row = ", slew left out" if list(point[:2]) in left_out else ""
        lines.append(f"  {point_text(point)}: {len(found)} of {sides[point]} side states "
                     f"({histories} history; {states}){row}")
    return lines


def report(job, states, results, run_facts):
    chosen = "the model's states" if states == "model" else "every state"
    lines = [f"Delay side-state check: {job.cell} at {job.corner}, {chosen}", ""]
    width = max(len(name) for name in run_facts)
    lines += [f"{name:<{width}}  {value}" for name, value in run_facts.items()]

    full_arcs, full_listed, full_unswitched = tables_of(job, results, lambda side: True)
    full = entries(full_arcs)
    lines += ["", "Points where an output does not switch in some side state, extended from the "
              "lighter loads", "unless the slew is left out:"]
    lines += failure_lines(results, [point[1:] for point in full_unswitched]) or ["  none"]

    lines += ["", f"Largest relative difference against all side states, over every entry and "
              f"over those measured", f"in both sets (none extended), with the entries above "
              f"{LIMIT:.1%} counted:", ""]
    header = f"{'subset':<28} {'entries':<9} {'largest':>8} {'over':>5}  where (full value, change)"
    lines += [header, "-" * len(header)]
    details = []
    for name, keep in subsets(job, states):
        try:
            arcs, listed, unswitched = tables_of(job, results, keep)
        except characterise.CharacteriseError as error:
            lines.append(f"{name:<28} failed: {error}")
            continue
        rows, missing = compare(full, entries(arcs))
        measured = [row for row in rows if not extended(row[3], full_listed, listed)]
        for kind, chosen_rows in (("all", rows), ("measured", measured)):
            share, difference, reference, place = chosen_rows[0]
            over = sum(1 for row in chosen_rows if row[0] > LIMIT)
            lines.append(f"{name:<28} {kind:<9} {share:>8.3%} {over:>5}  {place_text(place)} "
                         f"({reference * 1000:.2f} ps, {difference * 1000:+.2f} ps)")
        details.append((name, rows, missing, listed, unswitched))

    for name, rows, missing, listed, unswitched in details:
        lines += ["", f"{name}: largest difference by table", ""]
        for output in job.model.outputs:
            for sense in SENSES:
                for quantity in QUANTITIES:
                    table_rows = [row for row in rows if row[3][:3] == (output, sense, quantity)]
                    if not table_rows:
                        continue
                    share, difference, reference, place = table_rows[0]
                    if share == 0:
                        lines.append(f"  {output:<3} {sense:<5} {quantity:<6} {share:>8.3%}  "
                                     f"every entry equal")
                        continue
                    point = [output, place[3], place[4]]
                    where = [label for label, points in (("full", full_listed), ("subset", listed))
                             if point in points]
                    if where:
                        origin = "extended in " + ("both" if len(where) == 2 else where[0])
                    else:
                        origin = "full value set by " + side_text(setter(results, place))
                    lines.append(f"  {output:<3} {sense:<5} {quantity:<6} {share:>8.3%}  "
                                 f"at {place[3]:g} ns, {place[4] * 1000:g} fF, {origin}")
        if missing:
            lines.append(f"  entries in only one of the two sets: {len(missing)}")
        left_out = ([point[1:] for point in unswitched], [point[1:] for point in full_unswitched])
        for what, mine, theirs in (("extended points", listed, full_listed),
                                   ("slews left out", *left_out)):
            for where, first, second in (("full set", theirs, mine), ("subset", mine, theirs)):
                only = [point_text(point) for point in first if point not in second]
                if only:
                    lines.append(f"  {what} of the {where} only: {', '.join(only)}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Delay tables over subsets of the side states")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=list(spice.CORNERS))
    parser.add_argument("--states", default="model", choices=("model", "every"),
                        help="the model's delay states, or every state")
    parser.add_argument("--netlists", type=Path, default=NETLISTS)
    parser.add_argument("--build", type=Path, default=BUILD, help="run folder")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--batch", type=int, default=BATCH, help="runs per ngspice deck")
    parser.add_argument("--saved", action="store_true",
                        help="report from the measurements of an earlier run")
    arguments = parser.parse_args()

    # the characteriser is edited while studies run, so its hash is taken as it is loaded
    source = file_hash(characterise.__file__)
    folder = arguments.build / arguments.cell / arguments.corner / arguments.states
    job = make_job(arguments.cell, arguments.corner, arguments.states, arguments.netlists, folder)
    saved = folder / "measured.json"
    name = f"delay_check_{arguments.cell}_{arguments.corner}_{arguments.states}.txt"

    if arguments.saved:
        stored = json.loads(saved.read_text())
        results, run_facts = read_saved(stored["results"]), stored["facts"]
    else:
        began = clock.monotonic()
        results, count, job_seconds = simulate_all(job, min(arguments.workers, 3), arguments.batch)
        wall = clock.monotonic() - began
        run_facts = {
            "command":      "python study/characterisation/delay_check.py "
                            + " ".join(shlex.quote(word) for word in sys.argv[1:]),
            "netlist":      f"{job.netlist} (sha256 {file_hash(job.netlist)})",
            "characterise": f"walc/characterise.py sha256 {source}",
            "histories":    " ".join(HISTORIES),
            "side loads":   " ".join(f"{load * 1000:g} fF" for load in characterise.SIDE_LOADS),
            "states":       "; ".join(characterise.when_text(levels)
                                      for levels in job.model.delay_levels()),
            "runs":         f"{count} in batches of {arguments.batch}, "
                            f"{min(arguments.workers, 3)} workers",
            "wall time":    f"{wall:.0f} s",
            "job time":     f"{job_seconds:.0f} s",
        }
        saved.write_text(json.dumps({"facts": run_facts, "results": saved_form(results)}))

    text = report(job, arguments.states, results, run_facts)
    (HERE / name).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
