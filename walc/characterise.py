# ------------------------------------------------------------------------
# characterise.py  ngspice characterisation of adiabatic stages
# ------------------------------------------------------------------------

import hashlib
import json
import time as clock
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from walc import edge, spice
from walc.cells import Model
from walc.raw import RawError, read_raw


class CharacteriseError(Exception):
    pass


# ------------------------------------------------------------------------
# grids and counts
# ------------------------------------------------------------------------

# clock slews, ns, 400 MHz down to 1 MHz
CLOCK_SLEWS = (0.51, 1.28, 3.2, 8.2, 20.5, 51.2, 205.0)

# output loads, pF, a stage input up to 20 fF
LOADS = (0.001, 0.002, 0.005, 0.01, 0.02)

# constraint grid, ns
PAIR_SLEWS             = (0.51, 8.2, 205.0)
CONSTRAINT_CLOCK_SLEWS = (0.51, 8.2, 205.0)

# Setup and hold searches start within a sixteenth of the reach of the two
# edges, where most values of the multiplexers lay, and widen to a quarter,
# then to the whole reach, only where a bracket holds no change of outcome.
# Each bracket has its own count of rounds, so the last step is always
# reach/2048, as 12 rounds over the whole reach gave.
BRACKETS = ((1 / 16, 8), (1 / 4, 10), (1.0, 12))

# condition failing at the value, same last step
NEAR_BRACKET = 1 / 16
NEAR_ROUNDS  = 7

# The slow corners start from the typical value, within a 64th of the
# whole search of two reaches, again in rounds that end at the same step.
SEED_CORNER  = "typ_1p20V_25C"
SEED_BRACKET = 1 / 64
SEED_ROUNDS  = 6

# stored-state rule of the arcs check, shares of vdd
END_LEVEL = 0.3
GLITCH    = 0.5
CLOCK_TOP = 0.95

# The inner nodes of a mux settle for microseconds after the clock edge,
# and only the end is read, so the leakage runs hold the clock high for
# 10 us with a time step of a fifth of the edge.
LEAKAGE_SLEW  = 8.2
LEAKAGE_HOLD  = 10000.0
LEAKAGE_STEPS = 5

# edges and plateaus, ns
PIN_SLEW     = 0.51
EVENT        = 14.0
PAIR_SWAP    = 0.51
EARLIER_SLEW = 0.07
LEAD         = 1.0
TAIL         = 2.0

# state of the earlier pulse against the stored one
HISTORIES = ("same", "other")

# The delay runs after a pulse of the same state moved no entry by more
# than 0.24 % at the typical and hot corners, but at the cold corner every
# output that fails to switch fails only after one, so that corner keeps
# both histories, and a model's cold states are added there.
DELAY_HISTORIES = {
    "typ_1p20V_25C":   ("other",),
    "slow_1p08V_125C": ("other",),
    "slow_1p08V_m40C": HISTORIES,
}
COLD_CORNER = "slow_1p08V_m40C"

# load on the other output, pF
SIDE_LOADS = (0.0, 0.001)

# clock capacitance runs: history and other load
CAPACITANCE_SIDE = ("other", SIDE_LOADS[-1])

# Largest time step, as a share of the slowest edge of a run. Every edge
# is a PWL of edge.STEPS segments, and ngspice stops at each corner, so the
# share only bounds the steps on the plateaus. The earlier pulse of a
# setup or hold search is run once for each condition, at the finer share.
STEPS_PER_EDGE = 5
STATE_STEPS    = 50

# A run from a stored state holds each node at its voltage through a
# conductance that is switched off over the first picosecond, S and s.
HOLD_CONDUCTANCE = 1e3
HOLD_RELEASE     = 1e-12


# ------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------


def crossing(time, values, level, rising, after=0.0):
    """First time after 'after' that values pass level in the given sense, interpolated."""
    above = values >= level
    start = np.searchsorted(time, after)
    for index in range(max(start, 1), len(time)):
        if rising and above[index] and not above[index - 1]:
            break
        if not rising and above[index - 1] and not above[index]:
            break
    else:
        sense = "rise" if rising else "fall"
        raise CharacteriseError(f"no {sense} through {level:.3f} V after {after * 1e9:.3f} ns")
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return float(t0 + (level - v0) / (v1 - v0) * (t1 - t0))


def charge(time, current, start, stop):
    """Charge delivered by a source between two times (ngspice counts current into the source)."""
    inside = (time >= start) & (time <= stop)
    return float(-np.trapezoid(current[inside], time[inside]))


def worst(values, larger=True):
    """The worst of a set of figures: the largest delay or constraint, or the least margin."""
    values = list(values)
    if not values:
        raise CharacteriseError("no value to choose from")
    if any(value is None or not np.isfinite(value) for value in values):
        raise CharacteriseError("a value is missing")
    return max(values) if larger else min(values)


# ------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------

@dataclass
class Run:
    """One transient run: pin waveforms, output load and length, all in seconds.

    A run with a state starts at 'start' from the node voltages that an
    earlier run of the same sources reached there, as (node, volts) pairs.
    """
    sources: dict
    loads: dict
    stop: float
    step: float
    start: float = 0.0
    state: tuple = ()


def constant(value):
    return [(0.0, value), (1.0, value)]


def clock_pulse(start, slew, plateau, vdd, fall=True):
    """Power clock rising at start, high for plateau, then falling unless told not to; seconds."""
    rise = edge.pwl(start, slew, 0.0, vdd)
    if not fall:
        return rise + [(rise[-1][0] + plateau + 1.0, vdd)]
    top = rise[-1][0] + plateau
    return rise + edge.pwl(top, slew, vdd, 0.0) + [(top + edge.duration(slew) + 1.0, 0.0)]


def clock_pulses(pulses, vdd):
    """Several pulses in turn, each (start, slew, plateau) in seconds."""
    points = [(0.0, 0.0)]
    for start, slew, plateau in pulses:
        points += clock_pulse(start, slew, plateau, vdd)[:-1]
    return points + [(points[-1][0] + 1.0, 0.0)]


def pair_swaps(swaps, high_first, vdd):
    """Two complementary pins swapping at each (centre, slew) in turn, in seconds."""
    level = vdd if high_first else 0.0
    first = [(0.0, level)]
    for centre, slew in swaps:
        target = vdd - level
        first += edge.pwl(centre - edge.duration(slew) / 2, slew, level, target)
        level = target
    first.append((first[-1][0] + 1.0, level))
    second = [(t, vdd - v) for t, v in first]
    return first, second


def value_at(points, time):
    """Level of a piecewise-linear source at a time."""
    return float(np.interp(time, [t for t, _ in points], [v for _, v in points]))


def shifted(points, start):
    """A source from start on, moved to begin at zero."""
    if not start:
        return points
    return [(0.0, value_at(points, start))] + [(t - start, v) for t, v in points if t > start]


def truncated(points, stop):
    """A source up to stop, held at its level there."""
    return [(t, v) for t, v in points if t < stop] + [(stop, value_at(points, stop))]


def driven(model):
    return model.inputs + model.held + (model.clock,)


def circuit(cell, model, corner, netlist, ports, nodes=()):
    """Cell, sources and loads of a deck, and a holder for each node of a stored state."""
    lines = [spice.header(f"{cell} characterisation at {corner}", corner, netlist)]
    lines.append(f"xdut {' '.join(port.lower() for port in ports)} {cell}")
    lines.append("vvdd vdd 0 {vdd}")
    lines.append("vvss vss 0 0")
    for pin in driven(model):
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for output in model.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 1f")
    if nodes:
        lines.append("vhold hold 0 pwl(0 0 1 0)")
    for index, node in enumerate(nodes):
        lines.append(f"vlevel{index} level{index} 0 0")
        lines.append(f"bhold{index} {node} 0 i = {HOLD_CONDUCTANCE:g} * v(hold) * "
                     f"(v({node}) - v(level{index}))")
    return lines


def state_nodes(runs):
    """Nodes of the stored states of a batch, the same for every run that has one."""
    found = {tuple(node for node, _ in run.state) for run in runs if run.state}
    if len(found) > 1:
        raise CharacteriseError("runs of one batch start from different nodes")
    return next(iter(found), ())


def commands(model, ports, runs, nodes=(), every=False):
    """Control lines of a batch: each run sets every source, load and holder, then writes."""
    vectors = "" if every else " " + " ".join(
        [f"v({port.lower()})" for port in ports if port not in ("VDD", "VSS")]
        + [f"i(v{pin.lower()})" for pin in driven(model)] + ["i(vvdd)", "i(vvss)"])
    lines = []
    for number, run in enumerate(runs):
        for pin, points in run.sources.items():
            values = " ".join(f"{t:.9e} {v:.6g}" for t, v in shifted(points, run.start))
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {values} ]")
        for output in model.outputs:
            lines.append(f"alter cload_{output.lower()} = {run.loads[output]:.6e}")
        if nodes:
            held = 1 if run.state else 0
            lines.append(f"alter @vhold[pwl] = [ 0 {held} {HOLD_RELEASE:.3e} 0 ]")
            lines += [f"alter @vlevel{index}[dc] = {volts:.9g}"
                      for index, (_, volts) in enumerate(run.state)]
        length = run.stop - run.start
        lines.append(f"tran {run.step:.4e} {length:.6e} 0 {run.step:.4e}")
        lines.append(f"write run{number}.raw{vectors}")
        lines.append("destroy all")
    return lines


def deck(cell, model, corner, netlist, runs, ports, every=False):
    """Batch deck of runs; every=True writes every vector."""
    nodes = state_nodes(runs)
    lines = circuit(cell, model, corner, netlist, ports, nodes)
    lines += [".control", "set filetype=binary"]
    lines += commands(model, ports, runs, nodes, every)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(job, runs, every=False):
    """Run a batch of runs in the job's folder and read every raw file.

    A job that keeps a session sends runs from a stored state to one
    ngspice that holds the circuit, so the kit's models are read once.
    Times are given from the runs' own zero, whatever their start.
    """
    folder = job.folder
    for old in folder.glob("run*.raw"):
        old.unlink()
    job.runs += len(runs)
    nodes = state_nodes(runs)
    if job.keep and nodes:
        if job.session is None:
            job.session = spice.Session(circuit(job.cell, job.model, job.corner, job.netlist,
                                                job.ports, nodes), folder)
            job.nodes = nodes
        if nodes != job.nodes:
            raise CharacteriseError(f"{job.cell} {job.corner}: runs of one session start from "
                                    f"different nodes")
        job.session.run(commands(job.model, job.ports, runs, nodes, every))
    else:
        spice.run(deck(job.cell, job.model, job.corner, job.netlist, runs, job.ports, every),
                  folder)
    waves = []
    for number, run in enumerate(runs):
        try:
            wave = read_raw(folder / f"run{number}.raw")
        except RawError as error:
            raise CharacteriseError(f"{job.cell} {job.corner}: {error}")
        wave["time"] = wave["time"] + run.start
        waves.append(wave)
    return waves


def least_loads(model):
    return {output: LOADS[0] * 1e-12 for output in model.outputs}


def step_for(*slews, steps=STEPS_PER_EDGE):
    """Largest time step: a share of the slowest edge, as ngspice stops at every corner of a PWL."""
    return max(edge.duration(slew * 1e-9) for slew in slews) / steps


@dataclass
class Job:
    cell: str
    model: Model
    corner: str
    netlist: Path
    ports: tuple
    kind: str
    folder: Path
    runs: int = 0
    part: tuple = ()
    seeds: dict = None
    phases: dict = field(default_factory=dict)
    states: dict = field(default_factory=dict)
    keep: bool = False
    exact: bool = False
    session: object = None
    nodes: tuple = ()


# ------------------------------------------------------------------------
# delay, slew and pin capacitance
# ------------------------------------------------------------------------

def pin_levels(model, levels, vdd):
    """Constant sources for levels of the true pins; complements opposite, held pins low."""
    sources = {}
    for true, complement in model.pairs:
        sources[true] = constant(vdd * levels[true])
        sources[complement] = constant(vdd * (1 - levels[true]))
    for name in model.held:
        sources[name] = constant(0.0)
    return sources


def measured_outputs(model):
    """Outputs whose arcs are simulated; a mirrored cell's complement is the image of the first."""
    return model.outputs[:1] if model.mirrored else model.outputs


def job_outputs(job):
    """Outputs of a delay job: the one its part names, or every measured output."""
    return tuple(job.part[:1]) or measured_outputs(job.model)


def deciding(model, levels):
    """True pins whose swap alone changes the state."""
    return [name for name in levels
            if model.state({**levels, name: 1 - levels[name]}) != model.state(levels)]


def delay_states(model, output, cold=False):
    """States in which an output is high, each with a neighbour, one pair away, where it is low.

    A model may name its delay states, one for each path of its networks,
    and more for the cold corner; otherwise every state is taken.
    """
    wanted = 1 if output == model.outputs[0] else 0
    found = []
    for levels in model.delay_levels(cold):
        if model.state(levels) != wanted:
            continue
        moving = deciding(model, levels)
        if not moving:
            raise CharacteriseError(f"no pin decides the state {when_text(levels)}")
        other = {**levels, moving[0]: 1 - levels[moving[0]]}
        found.append((levels, other, moving[0]))
    if not found:
        raise CharacteriseError(f"no state of {' '.join(model.inputs)} sets {output} high")
    return found


def corner_states(job, output):
    """Delay states of an output at the job's corner, or the one that the job names."""
    found = delay_states(job.model, output, job.corner == COLD_CORNER)
    if len(job.part) > 1:
        found = [state for state in found if when_text(state[0]) == job.part[1]]
        if not found:
            raise CharacteriseError(f"{job.cell}: no delay state {job.part[1]} of {output}")
    return found


def delay_runs(job):
    """An earlier pulse of the same or the other state, then the measured rise and fall."""
    vdd = spice.corner(job.corner).vdd
    model = job.model
    runs, keys = [], []
    for output in job_outputs(job):
        for levels, other, moved in corner_states(job, output):
            pair = next(pair for pair in model.pairs if pair[0] == moved)
            for slew in CLOCK_SLEWS:
                length = edge.duration(slew * 1e-9)
                plateau = max(length, EVENT * 1e-9)
                first = LEAD * 1e-9
                swap = first + 2 * length + plateau + plateau / 2
                start = first + 2 * length + 2 * plateau
                pulses = [(first, slew * 1e-9, plateau), (start, slew * 1e-9, plateau)]
                for history in DELAY_HISTORIES[job.corner]:
                    sources = pin_levels(model, levels, vdd)
                    if history == "other":
                        sources[pair[0]], sources[pair[1]] = pair_swaps(
                            [(swap, PAIR_SWAP * 1e-9)], bool(other[moved]), vdd)
                    sources[model.clock] = clock_pulses(pulses, vdd)
                    stop = start + 3 * length + plateau + TAIL * 1e-9
                    for load in LOADS:
                        for side in SIDE_LOADS:
                            loads = {name: side * 1e-12 for name in model.outputs}
                            loads[output] = load * 1e-12
                            state = when_text({name: levels[name] for name in levels})
                            runs.append(Run(sources, loads, stop, step_for(slew)))
                            keys.append((output, slew, load, (state, history, side), start))
    return runs, keys


def measure_delays(job, keys, waves):
    """Delays and slews by output, slew and load, the points that fail, and the clock charges."""
    vdd = spice.corner(job.corner).vdd
    clock_name = f"v({job.model.clock.lower()})"
    found = {}
    failed = set()
    for (output, slew, load, side, start), wave in zip(keys, waves):
        record(found, failed, (output, slew, load), wave["time"], wave[clock_name],
               wave[f"v({output.lower()})"], vdd, start)
    return found, failed, clock_charges(job, keys, waves)


def delay_rows(found):
    """found as rows of output, slew, load, sense, delay and slew, for a result file."""
    return [[output, slew, load, sense, delay, transition]
            for (output, slew, load), senses in sorted(found.items())
            for sense in ("rise", "fall") for delay, transition in senses[sense]]


def delay_tables(cell, model, corner, rows, missed):
    """Delay and slew tables of the clock arcs from the rows of every delay job of a corner."""
    found = {}
    for output, slew, load, sense, delay, transition in rows:
        entry = found.setdefault((output, slew, load), {"rise": [], "fall": []})
        entry[sense].append((delay, transition))
    failed = {tuple(point) for point in missed}
    job = Job(cell, model, corner, None, (), "delay", None)
    return arc_tables(job, model.clock, found, failed)


def clock_charges(job, keys, waves):
    """Charge per volt that the clock delivers over each measured rise at the least loads.

    The rising output carries its 1 fF load and the other output 1 fF, so
    the figure holds the charge of the 1 fF on the output that rises.
    """
    vdd = spice.corner(job.corner).vdd
    found = []
    for (output, slew, load, side, start), wave in zip(keys, waves):
        if slew != CLOCK_SLEWS[0] or load != LOADS[0] or side[1:] != CAPACITANCE_SIDE:
            continue
        time = wave["time"]
        try:
            crossing(time, wave[f"v({output.lower()})"], vdd / 2, True, start)
        except CharacteriseError:
            continue
        length = edge.duration(slew * 1e-9)
        current = wave[f"i(v{job.model.clock.lower()})"]
        found.append(charge(time, current, start - 1e-9, start + length + 1e-9) / vdd)
    if not found:
        raise CharacteriseError(f"{job.cell} {job.corner}: no run for the clock capacitance")
    return found


def data_runs(job):
    """A latch with its clock high from the start: the pair swaps up, then back down."""
    vdd = spice.corner(job.corner).vdd
    model = job.model
    if len(model.pairs) != 1:
        raise CharacteriseError(f"{job.cell}: data runs are written for a latch of one pair")
    true, complement = model.pairs[0]
    runs, keys = [], []
    for output in measured_outputs(model):
        for slew in CLOCK_SLEWS:
            length = edge.duration(slew * 1e-9)
            settle = max(length, EVENT * 1e-9)
            up = LEAD * 1e-9 + length / 2
            down = up + length + settle
            stop = down + length / 2 + settle
            sources = {model.clock: constant(vdd)}
            sources[true], sources[complement] = pair_swaps(
                [(up, slew * 1e-9), (down, slew * 1e-9)], output != model.outputs[0], vdd)
            for name in model.held:
                sources[name] = constant(0.0)
            for load in LOADS:
                for side in SIDE_LOADS:
                    loads = {name: side * 1e-12 for name in model.outputs}
                    loads[output] = load * 1e-12
                    runs.append(Run(sources, loads, stop, step_for(slew)))
                    keys.append((output, slew, load, side, LEAD * 1e-9))
    return runs, keys


def measure_data(job, keys, waves):
    """Delays and slews of each output from the true pin of the pair of a latch."""
    vdd = spice.corner(job.corner).vdd
    true, complement = job.model.pairs[0]
    found, failed = {}, set()
    for (output, slew, load, side, start), wave in zip(keys, waves):
        moving = true if output == job.model.outputs[0] else complement
        record(found, failed, (output, slew, load), wave["time"], wave[f"v({moving.lower()})"],
               wave[f"v({output.lower()})"], vdd, start)
    return arc_tables(job, true, found, failed)


def record(found, failed, point, time, reference, out, vdd, start):
    """Delays of one run from the rise and fall of reference, and slews; False if none."""
    try:
        reference_rise = crossing(time, reference, vdd / 2, True, start)
        reference_fall = crossing(time, reference, vdd / 2, False, reference_rise)
        rise, rise_slew, fall, fall_slew = output_edges(time, out, vdd, start)
    except CharacteriseError:
        failed.add(point)
        return False
    entry = found.setdefault(point, {"rise": [], "fall": []})
    entry["rise"].append((rise - reference_rise, rise_slew))
    entry["fall"].append((fall - reference_fall, fall_slew))
    return True


def output_edges(time, out, vdd, start):
    """50% times and 20-80% slews of an output's rise after start and its fall after that."""
    rise = crossing(time, out, vdd / 2, True, start)
    rise_low = crossing(time, out, edge.LOWER * vdd, True, start)
    rise_high = crossing(time, out, edge.UPPER * vdd, True, rise_low)
    fall = crossing(time, out, vdd / 2, False, rise)
    fall_high = crossing(time, out, edge.UPPER * vdd, False, rise_high)
    fall_low = crossing(time, out, edge.LOWER * vdd, False, fall_high)
    return rise, rise_high - rise_low, fall, fall_low - fall_high


def arc_tables(job, related, found, failed):
    """Delay and slew tables of each output by sense, a row for each slew of the related pin.

    found maps (output, slew, load) to the (delay, slew) of each side state
    by sense, and failed holds the points at which an output does not switch
    in some side state. Their entries are extended from the two lighter
    loads. A slew at which too few loads switch is left out of the table
    and listed, because no other slew's row tells what the cell does there.
    """
    arcs, unswitched = {}, set()
    for output in job_outputs(job):
        arcs[output] = {}
        for sense in ("rise", "fall"):
            kept = {"slews": [], "delay": [], "slew": []}
            for slew in CLOCK_SLEWS:
                delays, slews = [], []
                for load in LOADS:
                    if (output, slew, load) in failed:
                        delays.append(None)
                        slews.append(None)
                        continue
                    if (output, slew, load) not in found:
                        raise CharacteriseError(f"{job.cell} {job.corner}: {output} has no run "
                                                f"at {slew} ns and {load} pF")
                    values = found[(output, slew, load)][sense]
                    delays.append(worst(v[0] for v in values) * 1e9)
                    slews.append(worst(v[1] for v in values) * 1e9)
                try:
                    rows = (extend(delays, LOADS, job, output, slew),
                            extend(slews, LOADS, job, output, slew))
                except CharacteriseError:
                    unswitched.add((output, slew))
                    continue
                kept["slews"].append(slew)
                kept["delay"].append(rows[0])
                kept["slew"].append(rows[1])
            if len(kept["slews"]) < 2:
                raise CharacteriseError(f"{job.cell} {job.corner}: {output} {sense} from {related} "
                                        f"switches at fewer than two slews")
            arcs[output][sense] = kept
    if job.model.mirrored:
        first, second = job.model.outputs
        arcs[second] = arcs[first]
        failed = failed | {(second, slew, load) for output, slew, load in failed if output == first}
        unswitched |= {(second, slew) for output, slew in unswitched if output == first}
    listed = sorted([output, slew, load] for output, slew, load in failed
                    if (output, slew) not in unswitched)
    return arcs, listed, sorted([related, output, slew] for output, slew in unswitched)


def extend(row, loads, job, output, slew):
    """Fill the heaviest loads where the output did not switch from the two lighter ones."""
    filled = list(row)
    for index, value in enumerate(filled):
        if value is not None:
            continue
        if index < 2 or filled[index - 1] is None or filled[index - 2] is None:
            raise CharacteriseError(f"{job.cell} {job.corner}: {output} does not switch at slew "
                                    f"{slew} ns and load {loads[index]} pF, and too few lighter "
                                    f"loads work to extend the table")
        rate = (filled[index - 1] - filled[index - 2]) / (loads[index - 1] - loads[index - 2])
        filled[index] = filled[index - 1] + rate * (loads[index] - loads[index - 1])
    return filled


def pin_runs(job):
    """Each pair swaps up and back with the clock low, each held pin pulses, then leakage.

    The other pairs rest with their true pins low.
    """
    vdd = spice.corner(job.corner).vdd
    model = job.model
    rest = {pair[0]: 0 for pair in model.pairs}
    runs, keys = [], []
    length = edge.duration(PIN_SLEW * 1e-9)
    up = LEAD * 1e-9 + length / 2
    down = up + length + TAIL * 1e-9
    stop = down + length / 2 + TAIL * 1e-9
    swings = [(PIN_SLEW * 1e-9, up), (PIN_SLEW * 1e-9, down)]
    for first, second in model.pairs:
        sources = pin_levels(model, rest, vdd)
        sources[first], sources[second] = pair_swaps([(up, PIN_SLEW * 1e-9), (down, PIN_SLEW * 1e-9)],
                                                     False, vdd)
        sources[model.clock] = constant(0.0)
        runs.append(Run(sources, least_loads(model), stop, step_for(PIN_SLEW)))
        keys.append(("capacitance", (first, second), up, down))
    for name in model.held:
        sources = pin_levels(model, rest, vdd)
        sources[name] = pair_swaps([(up, PIN_SLEW * 1e-9), (down, PIN_SLEW * 1e-9)], False, vdd)[0]
        sources[model.clock] = constant(0.0)
        runs.append(Run(sources, least_loads(model), stop, step_for(PIN_SLEW)))
        keys.append(("capacitance", (name,), up, down))

    # the state before a slow clock pulse, which is its operating point, and the end of its
    # high time; after the pulse the floating outputs take microseconds to settle
    length = edge.duration(LEAKAGE_SLEW * 1e-9)
    hold = LEAKAGE_HOLD * 1e-9
    for levels in model.levels():
        sources = pin_levels(model, levels, vdd)
        sources[model.clock] = clock_pulse(LEAD * 1e-9, LEAKAGE_SLEW * 1e-9, hold, vdd)
        stop = LEAD * 1e-9 + length + hold + 1e-9
        runs.append(Run(sources, least_loads(model), stop, step_for(LEAKAGE_SLEW, steps=LEAKAGE_STEPS)))
        keys.append(("leakage", levels, LEAD * 1e-9 + length + hold))
    return runs, keys


def when_text(state):
    return " & ".join(pin if level else f"!{pin}" for pin, level in state.items())


def pin_state(model, levels):
    """Level of every input pin, held pins low, for levels of the true pins."""
    state = {}
    for true, complement in model.pairs:
        state[true] = levels[true]
        state[complement] = 1 - levels[true]
    state.update({name: 0 for name in model.held})
    return state


def measure_pins(job, keys, waves):
    vdd = spice.corner(job.corner).vdd
    model = job.model
    capacitance, leakage = {}, []
    for key, wave in zip(keys, waves):
        time = wave["time"]
        if key[0] == "capacitance":
            _, names, up, down = key
            middle = (up + down) / 2
            for pin in names:
                current = wave[f"i(v{pin.lower()})"]
                swings = (charge(time, current, 0.0, middle), charge(time, current, middle, time[-1]))
                capacitance[pin] = (abs(swings[0]) + abs(swings[1])) / (2 * vdd)
        else:
            _, levels, top = key
            for clock_level, at in ((1, top), (0, 0.0)):
                index = max(int(np.searchsorted(time, at)) - 1, 0)
                state = pin_state(model, levels)
                state[model.clock] = clock_level
                power = -vdd * float(wave["i(vvdd)"][index])
                for pin in driven(model):
                    if state[pin]:
                        power -= vdd * float(wave[f"i(v{pin.lower()})"][index])
                leakage.append({"when": when_text(state), "value": power * 1e12})
    return capacitance, leakage


# ------------------------------------------------------------------------
# setup and hold
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """One search: a pin's swap in one sense at one pair and clock slew."""
    pin: str
    sense: str
    pair_slew: float
    clock_slew: float


@dataclass(frozen=True)
class Condition:
    """What else holds in a search: the other pairs, and the earlier pulse's state."""
    side: tuple
    history: str


def searched_senses(model):
    """A mirrored cell's fall of a pin is the image of its complement's rise."""
    return ("rise",) if model.mirrored else ("rise", "fall")


def conditions(model, pin, kind):
    """Side states in which the pin decides the state, each after either earlier pulse."""
    sides = []
    for levels in model.levels():
        if levels[pin] == 0 and model.state(levels) != model.state({**levels, pin: 1}):
            sides.append(tuple((name, level) for name, level in levels.items() if name != pin))
    if not sides:
        raise CharacteriseError(f"{pin} decides no state of '{model.function}'")

    # The search leads with the condition that most often set the value in
    # the runs of the PAL-2N mux: the pair still between the two pulses and
    # the other pins high. A pair that stands still holds the state that a
    # hold keeps, and the other state for a setup.
    still = "same" if kind == "hold" else "other"
    order = [still] + [history for history in HISTORIES if history != still]
    return [Condition(side, history) for history in order for side in reversed(sides)]


def moves_between(kind, condition):
    """True when the pair swaps between the earlier and the judged pulse.

    The pair enters the judged pulse in the state that a hold stores and
    leaves it in the state that a setup stores, so an earlier pulse of the
    stored state needs a swap between the pulses for a setup, and one of the
    other state needs it for a hold.
    """
    return (condition.history == "same") != (kind == "hold")


def constraint_run(job, kind, point, condition, value):
    """Pair swap at value before (setup) or after (hold) the clock's 50% point.

    An earlier clock pulse stores the state of condition.history. A latch
    keeps the clock high and takes both setup and hold around its fall.
    Returns the run and the time from which it is judged.
    """
    model = job.model
    vdd = spice.corner(job.corner).vdd
    pair = next(p for p in model.pairs if point.pin in p)
    pair_length = edge.duration(point.pair_slew * 1e-9)
    clock_length = edge.duration(point.clock_slew * 1e-9)
    reach = pair_length + clock_length
    settle = max(clock_length, 2e-9)
    levels = dict(condition.side)
    levels[pair[0]] = 0
    sources = pin_levels(model, levels, vdd)

    # earlier pulse, fast, which leaves the largest residue on the outputs
    fast = edge.duration(EARLIER_SLEW * 1e-9)
    plateau = EVENT * 1e-9
    pulses = [(LEAD * 1e-9, EARLIER_SLEW * 1e-9, plateau)]
    judged = LEAD * 1e-9 + 2 * fast + 2 * plateau
    moving = moves_between(kind, condition)
    swaps = [judged - plateau / 2] if moving else []

    if model.latch:
        high = reach + pair_length + settle
        pulses.append((judged, point.clock_slew * 1e-9, high))
        clock_centre = judged + clock_length + high + clock_length / 2
        swap = clock_centre - value if kind == "setup" else clock_centre + value
        stop = clock_centre + clock_length / 2 + reach + pair_length + settle
        clock = clock_pulses(pulses, vdd)
    else:
        clock_centre = judged + reach + pair_length / 2
        swap = clock_centre - value if kind == "setup" else clock_centre + value
        high = reach + pair_length + settle
        stop = clock_centre + clock_length / 2 + high
        clock = clock_pulses(pulses, vdd)[:-1] + clock_pulse(
            clock_centre - clock_length / 2, point.clock_slew * 1e-9, high, vdd, fall=False)

    starts_high = (point.sense == "fall") != moving
    waves = pair_swaps([(t, PAIR_SWAP * 1e-9) for t in swaps] + [(swap, point.pair_slew * 1e-9)],
                       starts_high, vdd)
    if point.pin == pair[0]:
        sources[pair[0]], sources[pair[1]] = waves
    else:
        sources[pair[1]], sources[pair[0]] = waves
    sources[model.clock] = clock
    step = step_for(point.pair_slew, point.clock_slew)
    return Run(sources, least_loads(model), stop, step), judged


def floating_nodes(job, wave):
    """Nodes of a run that no source drives, with their last voltage."""
    fixed = {pin.lower() for pin in driven(job.model)} | {"vdd", "vss", "time"}
    found = []
    for name, values in wave.items():
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node or name.startswith("i(") or node in fixed:
            continue
        found.append((node, float(values[-1])))
    if not found:
        raise CharacteriseError(f"{job.cell} {job.corner}: the earlier pulse left no node "
                                f"to start from")
    return tuple(sorted(found))


def from_states(job, made):
    """Runs that start at their judged time, from the state that the earlier pulse leaves.

    Everything before the judged time is the same for every value, pair
    slew and clock slew of one condition, so that part is simulated once
    for each distinct prefix of the sources, with a time step fine enough
    for the fastest pair edge, and its node voltages start the later runs.
    """
    keys = []
    for run, judged in made:
        prefix = tuple((pin, tuple(truncated(points, judged))) for pin, points in
                       sorted(run.sources.items()))
        keys.append((prefix, tuple(sorted(run.loads.items())), judged))
    missing = list(dict.fromkeys(key for key in keys if key not in job.states))
    if missing:
        runs = [Run({pin: list(points) for pin, points in prefix}, dict(loads), judged,
                    step_for(PAIR_SWAP, steps=STATE_STEPS))
                for prefix, loads, judged in missing]
        job.phases["state"] = job.phases.get("state", 0) + len(runs)
        for key, wave in zip(missing, simulate(job, runs, every=True)):
            job.states[key] = floating_nodes(job, wave)
    return [Run(run.sources, run.loads, run.stop, run.step, judged, job.states[key])
            for (run, judged), key in zip(made, keys)]


def captured(model, kind, point, condition):
    """The state that the run must store: after the swap for setup, before it for hold."""
    pair = next(p for p in model.pairs if point.pin in p)
    pin_ends_high = point.sense == "rise"
    true_ends_high = pin_ends_high if point.pin == pair[0] else not pin_ends_high
    level = true_ends_high if kind == "setup" else not true_ends_high
    return model.state({**dict(condition.side), pair[0]: int(level)})


def works(job, kind, point, condition, wave, judged):
    """True when the run stores the captured state by the arcs check's rule.

    Each output ends within END_LEVEL of its rail, and the one that ends low
    stays below GLITCH from the judged pulse on. A latch is judged where its
    clock falls through CLOCK_TOP, the last moment that it shows its state,
    and its setup has no glitch rule, because the output that ends low was
    high before the swap.
    """
    model = job.model
    vdd = spice.corner(job.corner).vdd
    high = model.outputs[0] if captured(model, kind, point, condition) else model.outputs[1]
    time = wave["time"]
    end = time[-1]

    # A latch is read where its clock passes the top on the way down,
    # between two time points, so that the reading does not move with the
    # simulator's step.
    if model.latch:
        clock = wave[f"v({model.clock.lower()})"]
        tops = np.nonzero(clock >= CLOCK_TOP * vdd)[0]
        if not len(tops):
            raise CharacteriseError(f"{job.cell} {job.corner}: the clock never reaches its top")
        last = int(tops[-1])
        if last < len(time) - 1:
            end = crossing(time, clock, CLOCK_TOP * vdd, False, time[last])
    window = (time >= judged) & (time <= end)
    glitch = not (model.latch and kind == "setup")
    for output in model.outputs:
        values = wave[f"v({output.lower()})"]
        final = float(np.interp(end, time, values))
        if output == high:
            if final < (1 - END_LEVEL) * vdd:
                return False
            continue
        if final > END_LEVEL * vdd:
            return False
        if glitch and values[window].max(initial=final) >= GLITCH * vdd:
            return False
    return True


def search_range(pair_slew, clock_slew, share=1.0):
    reach = (edge.duration(pair_slew * 1e-9) + edge.duration(clock_slew * 1e-9)) * share
    return -reach, reach


# outcomes of a condition with no bracket in the whole reach
STORES_WRONG     = "the wrong state is stored at every swap time of the search"
WORKS_WRONG_SIDE = "the right state is stored only with the swap on the wrong side of the clock"


def constraint_points(job):
    """Grid points of the job's pin and sense, or of every pin and sense of the cell."""
    model = job.model
    points = [Point(pin, sense, pair_slew, clock_slew)
              for pin, _ in model.pairs for sense in searched_senses(model)
              for pair_slew in PAIR_SLEWS for clock_slew in CONSTRAINT_CLOCK_SLEWS]
    if job.part:
        points = [point for point in points if (point.pin, point.sense) == tuple(job.part)]
        if not points:
            raise CharacteriseError(f"{job.cell}: no search of {' '.join(job.part)}")
    return points


def seeded_brackets(point, seed, exact=False):
    """Brackets of the first search at a point: a narrow one round a seed, then the usual ones.

    The narrow bracket is moved onto the same grid of steps as the usual
    ones, so a value whose outcome changes once inside it comes out as they
    would give it. An exact seed, the value found before on the same
    netlist and corner, is first tried as a bracket of one step that ends
    at it.
    """
    usual = [(*search_range(point.pair_slew, point.clock_slew, share), count)
             for share, count in BRACKETS]
    if seed is None:
        return usual
    low, high = search_range(point.pair_slew, point.clock_slew)
    width = (high - low) * SEED_BRACKET
    step = width / 2 ** SEED_ROUNDS
    start = low + round((seed - width / 2 - low) / step) * step
    start = min(max(start, low), high - width)
    rungs = [(start, start + width, SEED_ROUNDS)] + usual
    index = round((seed - low) / step)
    if exact and 1 <= index <= round((high - low) / step):
        rungs.insert(0, (low + (index - 1) * step, low + index * step, 0))
    return rungs


def constraint_search(job, kind, seeds=None, points=None):
    """Bisect every point of one kind, all points in each round.

    Each point is bisected in its first condition, then every other
    condition is tried at the value found, and only a condition that fails
    there is bisected again, above it. The value is the one at which every
    condition works. seeds maps a point to the value and the condition that
    set it at another corner, which then leads within a narrow bracket.
    Returns the values, the listed conditions and the deciding condition of
    each point.
    """
    model = job.model
    seeds = seeds or {}
    spent = job.phases
    points = constraint_points(job) if points is None else points
    lists = {pin: conditions(model, pin, kind) for pin, _ in model.pairs}

    def outcomes(trials, phase):
        """trials: (point, condition, value) each; returns whether each works."""
        if not trials:
            return []
        spent[phase] = spent.get(phase, 0) + len(trials)
        made = [constraint_run(job, kind, point, condition, v) for point, condition, v in trials]
        waves = simulate(job, from_states(job, made))
        return [works(job, kind, point, condition, wave, judged)
                for (point, condition, _), wave, (_, judged) in zip(trials, waves, made)]

    def place(point):
        return (f"{job.cell} {job.corner} {kind} {point.pin} {point.sense} at slews "
                f"{point.pair_slew} and {point.clock_slew} ns")

    def describe(point, condition, reason):
        side = ", ".join(f"{name} = {level}" for name, level in condition.side)
        return (f"{place(point)} after a pulse of the {condition.history} state"
                + (f" with {side}" if side else "") + f": {reason}")

    def bisect(searches, rounds, phase):
        """searches: key to (point, condition, low, high) with low failing and high working."""
        bounds = {key: [low, high] for key, (_, _, low, high) in searches.items()}
        for number in range(max(rounds.values(), default=0)):
            active = [key for key in searches if rounds[key] > number]
            trials = [(searches[key][0], searches[key][1], sum(bounds[key]) / 2) for key in active]
            for key, (_, _, middle), passed in zip(active, trials, outcomes(trials, phase)):
                bounds[key][1 if passed else 0] = middle
        return {key: high for key, (_, high) in bounds.items()}

    def true_pin(point):
        return next(pair[0] for pair in model.pairs if point.pin in pair)

    def ends(point):
        return search_range(point.pair_slew, point.clock_slew)

    # seeded condition first
    order = {}
    for point in points:
        listed = lists[true_pin(point)]
        first = seeds[point][1] if point in seeds else 0
        if not 0 <= first < len(listed):
            raise CharacteriseError(f"{place(point)}: the seed names condition {first} "
                                    f"of {len(listed)}")
        order[point] = [listed[first]] + listed[:first] + listed[first + 1:]

    def leading(point):
        return order[point][lead[point]]

    # The first condition is searched in the brackets in turn. A condition
    # that works at both ends of the whole reach needs no more than its low
    # end, which it keeps as its value. One that fails at the high end, or
    # works only at the low end, is listed and the next one leads.
    broken = []
    lead = {point: 0 for point in points}
    ladders = {point: seeded_brackets(point, seeds[point][0] if point in seeds else None,
                                      job.exact)
               for point in points}
    brackets, rounds, always = {}, {}, {}
    waiting = list(points)
    while waiting:
        advanced = []
        pending = list(waiting)
        step = 0
        while pending:
            for point in pending:
                *brackets[point], rounds[point] = ladders[point][step]
            trials = [(point, leading(point), brackets[point][0]) for point in pending]
            trials += [(point, leading(point), brackets[point][1]) for point in pending]
            results = outcomes(trials, "lead")
            wider = []
            for index, point in enumerate(pending):
                low, high = results[index], results[index + len(pending)]
                if high and not low:
                    continue
                if step + 1 < len(ladders[point]):
                    wider.append(point)
                elif low and high:
                    always[point] = brackets[point][0]
                else:
                    broken.append((point, leading(point), WORKS_WRONG_SIDE if low
                                   else STORES_WRONG))
                    lead[point] += 1
                    advanced.append(point)
            pending = wider
            step += 1
        waiting = [point for point in advanced if lead[point] < len(order[point])]
        for point in waiting:
            ladders[point] = seeded_brackets(point, None)
    working = [point for point in points if lead[point] < len(order[point]) and point not in always]
    found = bisect({point: (point, leading(point), *brackets[point]) for point in working},
                   rounds, "lead")
    found.update(always)
    deciding = {point: leading(point) for point in found}

    # every later condition at the value found
    others = [(point, condition) for point in found
              for condition in order[point][lead[point] + 1:]]
    results = outcomes([(point, condition, found[point]) for point, condition in others], "others")
    failing = [trial for trial, passed in zip(others, results) if not passed]

    # a failing condition is searched just above the value, then up to the whole reach
    near = {(point, condition): found[point] + search_range(point.pair_slew, point.clock_slew,
                                                            NEAR_BRACKET)[1]
            for point, condition in failing}
    tops = outcomes([(point, condition, near[(point, condition)])
                     for point, condition in failing], "near")
    far = [trial for trial, passed in zip(failing, tops) if not passed]
    highs = outcomes([(point, condition, ends(point)[1]) for point, condition in far], "far")
    stuck = [trial for trial, passed in zip(far, highs) if not passed]
    lows = outcomes([(point, condition, ends(point)[0]) for point, condition in stuck], "far")
    broken += [(point, condition, WORKS_WRONG_SIDE if low else STORES_WRONG)
               for (point, condition), low in zip(stuck, lows)]
    searches, rounds = {}, {}
    for trial in failing:
        point, condition = trial
        if trial in stuck:
            continue
        if trial in far:
            searches[trial] = (point, condition, near[trial], ends(point)[1])
            rounds[trial] = BRACKETS[-1][1]
        else:
            searches[trial] = (point, condition, found[point], near[trial])
            rounds[trial] = NEAR_ROUNDS
    for (point, condition), value in bisect(searches, rounds, "again").items():
        if value > found[point]:
            found[point], deciding[point] = value, condition

    # A point with no working condition is listed, and its clock slew is left
    # out of the tables of its pin and sense, never filled from another slew.
    listed = [[kind, point.pin, point.sense, point.pair_slew, point.clock_slew,
               describe(point, condition, reason)] for point, condition, reason in broken]
    for point in points:
        if point not in found:
            listed.append([kind, point.pin, point.sense, point.pair_slew, point.clock_slew,
                           f"{place(point)}: no condition stores the right state, and the clock "
                           f"slew is left out of the table"])
    decided = {point: (found[point], lists[true_pin(point)].index(deciding[point]))
               for point in found}
    return found, listed, decided


def search_in_waves(job, kind, seeds=None):
    """Seeded searches run at once; unseeded ones start with the middle pair slew.

    Without seeds the points of the middle pair slew are searched first, and
    each other point then leads with the condition that set the value at the
    same clock slew, within the usual brackets.
    """
    if seeds is not None:
        return constraint_search(job, kind, seeds)
    points = constraint_points(job)
    middle = PAIR_SLEWS[len(PAIR_SLEWS) // 2]
    first = [point for point in points if point.pair_slew == middle]
    found, listed, decided = constraint_search(job, kind, None, first)
    led = {}
    for point in points:
        neighbour = Point(point.pin, point.sense, middle, point.clock_slew)
        if point not in first and neighbour in decided:
            led[point] = (None, decided[neighbour][1])
    rest = [point for point in points if point not in first]
    more_found, more_listed, more_decided = constraint_search(job, kind, led, rest)
    return {**found, **more_found}, listed + more_listed, {**decided, **more_decided}


def constraint_entries(model, found):
    """Values by pin, sense and slews; the partner of a pair swaps the other way."""
    entries = {}
    for point, value in found.items():
        pair = next(pair for pair in model.pairs if point.pin in pair)
        partner = pair[1] if point.pin == pair[0] else pair[0]
        other = "fall" if point.sense == "rise" else "rise"
        grid = (point.pair_slew, point.clock_slew)
        entries.setdefault(point.pin, {}).setdefault(point.sense, {})[grid] = value * 1e9
        entries.setdefault(partner, {}).setdefault(other, {})[grid] = value * 1e9
        if model.mirrored:
            entries[point.pin].setdefault(other, {})[grid] = value * 1e9
            entries[partner].setdefault(point.sense, {})[grid] = value * 1e9
    return entries


def entry_tables(cell, corner, model, kind, entries):
    """Constraint tables of every input, each on the clock slews at which every pair slew works."""
    tables = {}
    for pin in model.inputs:
        for sense in ("rise", "fall"):
            values = entries.get(pin, {}).get(sense, {})
            kept = [clock_slew for clock_slew in CONSTRAINT_CLOCK_SLEWS
                    if all((pair_slew, clock_slew) in values for pair_slew in PAIR_SLEWS)]
            if not kept:
                raise CharacteriseError(f"{cell} {corner} {kind} {pin} {sense}: no "
                                        f"condition stores the right state at any clock slew")
            tables.setdefault(pin, {})[sense] = {
                "clock_slews": kept,
                "values": [[values[(pair_slew, clock_slew)] for clock_slew in kept]
                           for pair_slew in PAIR_SLEWS]}
    return tables


def constraint_tables(job, kind, seeds=None):
    """Tables of every input of one kind, and the listed conditions."""
    found, listed, _ = search_in_waves(job, kind, seeds)
    entries = constraint_entries(job.model, found)
    return entry_tables(job.cell, job.corner, job.model, kind, entries), listed


# ------------------------------------------------------------------------
# jobs
# ------------------------------------------------------------------------

# a latch also has data runs, from its pair to its outputs
KINDS = ("delay", "pins", "setup", "hold", "data")

# searches whose slow corners start from the typical result
SEARCHES = ("setup", "hold")


def kinds_of(model):
    return KINDS if model.latch else KINDS[:-1]


def parts_of(model, kind, corner):
    """Jobs of one kind: delay by output and state, setup and hold by pin and sense."""
    if kind == "delay":
        return [(output, when_text(levels)) for output in measured_outputs(model)
                for levels, _, _ in delay_states(model, output, corner == COLD_CORNER)]
    if kind in SEARCHES:
        return [(pin, sense) for pin, _ in model.pairs for sense in searched_senses(model)]
    return [()]


def netlist_digest(netlist):
    return hashlib.sha256(Path(netlist).read_bytes()).hexdigest()


def point_text(point):
    return [point.pin, point.sense, point.pair_slew, point.clock_slew]


def run_job(job):
    began = clock.monotonic()
    job.folder.mkdir(parents=True, exist_ok=True)
    if job.kind == "delay":
        runs, keys = delay_runs(job)
        found, missed, charges = measure_delays(job, keys, simulate(job, runs))
        result = {"delays": delay_rows(found), "missed": sorted(list(point) for point in missed),
                  "clock_charges": charges}
    elif job.kind == "data":
        runs, keys = data_runs(job)
        arcs, failed, unswitched = measure_data(job, keys, simulate(job, runs))
        result = {"data": {job.model.pairs[0][0]: arcs}, "failed": failed,
                  "unswitched": unswitched}
    elif job.kind == "pins":
        runs, keys = pin_runs(job)
        capacitance, leakage = measure_pins(job, keys, simulate(job, runs))
        result = {"capacitance": capacitance, "leakage": leakage}
    else:
        job.keep = True
        try:
            found, listed, decided = search_in_waves(job, job.kind, job.seeds)
        finally:
            if job.session is not None:
                job.session.close()
                job.session = None
        result = {"values": {job.kind: [point_text(point) + [value]
                                        for point, value in found.items()]},
                  "unstored": listed,
                  "seeds": [point_text(point) + [value, condition]
                            for point, (value, condition) in decided.items()]}
    result["runs"] = job.runs
    result["phases"] = job.phases
    result["netlist"] = netlist_digest(job.netlist)
    (job.folder / "result.json").write_text(json.dumps(result, indent=1))
    return result, clock.monotonic() - began


LISTS = ("leakage", "failed", "unstored", "unswitched", "clock_charges", "delays", "missed")


def merge(results, cell, model, corner):
    """One result of a cell at a corner from the results of its jobs."""
    merged = {"arcs": {}, "data": {}, "capacitance": {}, "leakage": [], "constraints": {},
              "failed": [], "unstored": [], "unswitched": [], "clock_charges": [], "delays": [],
              "missed": []}
    if len({result.get("netlist") for result in results}) > 1:
        raise CharacteriseError(f"{cell} {corner}: the jobs were run on different netlists; "
                                f"run 'walc characterise {cell}'")
    values = {}
    for result in results:
        for key, value in result.items():
            if key in ("runs", "phases", "netlist", "seeds"):
                continue
            if key == "values":
                for kind, points in value.items():
                    values.setdefault(kind, {}).update(
                        {Point(pin, sense, pair_slew, clock_slew): found
                         for pin, sense, pair_slew, clock_slew, found in points})
            elif key in LISTS:
                merged[key] += value
            else:
                merged[key].update(value)

    # clock arcs and capacitance over every delay job
    rows, missed = merged.pop("delays"), merged.pop("missed")
    if not rows:
        raise CharacteriseError(f"{cell} {corner}: no delay runs")
    arcs, failed, unswitched = delay_tables(cell, model, corner, rows, missed)
    merged["arcs"] = arcs
    merged["failed"] += failed
    merged["unswitched"] += unswitched
    charges = merged.pop("clock_charges")
    if not charges:
        raise CharacteriseError(f"{cell} {corner}: no run for the clock capacitance")
    merged["capacitance"][model.clock] = sum(charges) / len(charges)
    for kind, found in values.items():
        merged["constraints"][kind] = entry_tables(cell, corner, model, kind,
                                                   constraint_entries(model, found))
    return merged


def job_folder(build, cell, corner, kind, part=()):
    folder = Path(build) / "char" / cell / corner / kind
    name = "_".join(part).replace(" & ", "_").replace("!", "n")
    return folder / name if part else folder


def job_result(build, cell, corner, kind, part):
    path = job_folder(build, cell, corner, kind, part) / "result.json"
    if not path.is_file():
        raise CharacteriseError(f"{cell} has no {kind} runs {' '.join(part)} at {corner}; "
                                f"run 'walc characterise {cell}'")
    return json.loads(path.read_text())


def collect(build, cell, model, corner):
    """The merged result of every job of a cell at a corner."""
    parts = [job_result(build, cell, corner, kind, part)
             for kind in kinds_of(model) for part in parts_of(model, kind, corner)]
    return merge(parts, cell, model, corner)


def seeds_from(result, netlist, name):
    """Seeds of a slow-corner search from the typical result of the same job."""
    if result.get("netlist") != netlist_digest(netlist):
        raise CharacteriseError(f"{name}: the typical result was taken on another netlist; "
                                f"run the {SEED_CORNER} corner again")
    return {Point(pin, sense, pair_slew, clock_slew): (value, condition)
            for pin, sense, pair_slew, clock_slew, value, condition in result["seeds"]}


# ------------------------------------------------------------------------
# seeds of the last characterisation
# ------------------------------------------------------------------------

# A setup or hold search starts from the values and conditions that the
# last characterisation found on the same netlist, kept beside its Liberty
# file. A netlist that changed, or a part with missing points, is searched
# from the typical corner as before.
SEED_FIELDS = ("cell", "netlist", "kind", "pin", "sense", "pair_slew", "clock_slew", "value",
               "condition")
DIGEST_LENGTH = 16


def seed_file(folder, corner):
    return Path(folder) / f"walc_{corner}_seeds.tsv"


def write_seeds(build, targets, corner, path):
    """The setup and hold values of every cell at a corner, with the conditions that set them."""
    lines = ["# " + "-" * 72,
             f"# {Path(path).name}  Setup and hold seeds of the last characterisation",
             "# " + "-" * 72,
             "# Written by walc characterise (walc/characterise.py), values in seconds.",
             "# " + "\t".join(SEED_FIELDS)]
    for cell, model in targets:
        for kind in SEARCHES:
            for part in parts_of(model, kind, corner):
                result = job_result(build, cell, corner, kind, part)
                digest = result["netlist"][:DIGEST_LENGTH]
                for pin, sense, pair_slew, clock_slew, value, condition in result["seeds"]:
                    lines.append("\t".join([cell, digest, kind, pin, sense, repr(pair_slew),
                                            repr(clock_slew), repr(value), str(condition)]))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def read_seeds(path):
    """Rows of a seed file by cell, kind, pin and sense; a garbled line fails."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split("\t")
        try:
            cell, digest, kind, pin, sense, pair_slew, clock_slew, value, condition = fields
            point = Point(pin, sense, float(pair_slew), float(clock_slew))
            seed = (float(value), int(condition))
        except ValueError:
            raise CharacteriseError(f"{Path(path).name} line {number}: not a seed: {line!r}")
        found.setdefault((cell, kind, pin, sense), (digest, {}))[1][point] = seed
    return found


def committed_seeds(found, job):
    """Seeds of a search job from a seed file's rows, or None where they do not fit it."""
    if found is None or job.kind not in SEARCHES:
        return None
    entry = found.get((job.cell, job.kind, *job.part))
    if entry is None or entry[0] != netlist_digest(job.netlist)[:DIGEST_LENGTH]:
        return None
    seeds = entry[1]
    if set(seeds) != set(constraint_points(job)):
        return None
    return seeds


def weight(job):
    """Rough run count times cell size, so that the longest jobs start first."""
    scale = len(job.model.inputs) + len(job.model.held)
    if job.kind in SEARCHES:
        runs = 100 if job.seeds else 170
    elif job.kind == "delay":
        runs = 70 * len(DELAY_HISTORIES[job.corner])
    else:
        runs = 70 if job.kind == "data" else 10
    return runs * scale


def characterise(targets, corners, netlists, build, jobs, kinds=KINDS, report=print,
                 committed=None):
    """Run the jobs of (cell name, model) pairs at each corner; each leaves its result.json.

    A setup or hold job starts from the seeds in the folder committed when
    they were taken on its netlist. Otherwise a job at a slow corner waits
    for the typical job of the same part, whose values seed it, and run
    without the typical corner it reads the typical result already in the
    build folder.
    """
    work, waiting = [], {}
    files = {corner: seed_file(committed, corner) for corner in corners} if committed else {}
    rows = {corner: read_seeds(path) if path.is_file() else None for corner, path in files.items()}
    for cell, model in targets:
        netlist = Path(netlists) / f"{cell}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"{cell}: no extracted netlist {netlist}; run 'make extract'")
        ports = tuple(spice.subckt_ports(netlist, cell))
        needed = set(driven(model)) | set(model.outputs) | {"VDD", "VSS"}
        if set(ports) != needed:
            raise CharacteriseError(f"{cell}: netlist ports {' '.join(ports)} are not the model's")
        for corner in corners:
            spice.corner(corner)
            for kind in kinds:
                if kind not in kinds_of(model):
                    continue
                for part in parts_of(model, kind, corner):
                    folder = job_folder(build, cell, corner, kind, part)
                    result = folder / "result.json"
                    if result.exists():
                        result.unlink()
                    job = Job(cell, model, corner, netlist, ports, kind, folder, part=part)
                    job.seeds = committed_seeds(rows.get(corner), job)
                    job.exact = job.seeds is not None
                    if kind in SEARCHES and corner != SEED_CORNER and job.seeds is None:
                        waiting[(cell, kind, part, corner)] = job
                    else:
                        work.append(job)

    # slow searches whose typical result is already built
    for (cell, kind, part, corner), job in list(waiting.items()):
        if SEED_CORNER in corners:
            continue
        name = f"{cell} {kind} {' '.join(part)}"
        seed_result = job_result(build, cell, SEED_CORNER, kind, part)
        job.seeds = seeds_from(seed_result, job.netlist, name)
        work.append(waiting.pop((cell, kind, part, corner)))

    total = len(work) + len(waiting)
    work.sort(key=weight, reverse=True)
    done = 0
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, total))) as pool:
        running = {}
        while work or running:
            while work and len(running) < max(1, jobs):
                job = work.pop(0)
                running[pool.submit(run_job, job)] = job
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                job = running.pop(future)
                result, seconds = future.result()
                done += 1
                report(f"[{done}/{total}] {job.cell} {job.corner} {job.kind}"
                       f"{''.join(' ' + name for name in job.part)}: "
                       f"{result['runs']} runs{phase_text(result)}, {seconds:.1f} s"
                       f"{listing(result)}")
                if job.kind in SEARCHES and job.corner == SEED_CORNER:
                    for corner in corners:
                        slow = waiting.pop((job.cell, job.kind, job.part, corner), None)
                        if slow is None:
                            continue
                        slow.seeds = seeds_from(result, slow.netlist, job.cell)
                        work.append(slow)
                    work.sort(key=weight, reverse=True)
    if waiting:
        raise CharacteriseError(f"{len(waiting)} slow searches had no typical result")


def phase_text(result):
    phases = result.get("phases") or {}
    return f" ({', '.join(f'{name} {count}' for name, count in phases.items())})" if phases else ""


def listing(result):
    """Points listed by a job, for its line of the report."""
    text = "".join(f", {output} does not switch at {slew} ns and {load} pF"
                   for output, slew, load in result.get("failed", []) + result.get("missed", []))
    text += "".join(f", {output} does not switch at a {slew} ns edge of {related} "
                    f"with any load, and the row is left out"
                    for related, output, slew in result.get("unswitched", []))
    return text + "".join(f", {reason}" for *_, reason in result.get("unstored", []))
