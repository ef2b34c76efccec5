# ------------------------------------------------------------------------
# characterise.py  ngspice characterisation of adiabatic stages
# ------------------------------------------------------------------------

import json
import time as clock
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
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

# power clock slews in ns, 400 MHz down to 1 MHz
CLOCK_SLEWS = (0.51, 1.28, 3.2, 8.2, 20.5, 51.2, 205.0)

# output loads in pF, a stage input up to 20 fF
LOADS = (0.001, 0.002, 0.005, 0.01, 0.02)

# constraint tables: input pair slew by power clock slew, in ns
PAIR_SLEWS = (0.51, 8.2, 205.0)
CONSTRAINT_CLOCK_SLEWS = (0.51, 8.2, 205.0)

# Setup and hold searches start within a sixteenth of the reach of the two
# edges, where most values of the multiplexers lay, and widen to a quarter,
# then to the whole reach, only where a bracket holds no change of outcome.
# Each bracket has its own count of rounds, so the last step is always
# reach/2048, as 12 rounds over the whole reach gave.
BRACKETS = ((1 / 16, 8), (1 / 4, 10), (1.0, 12))

# A condition that fails at the value of the first is searched within a
# sixteenth of the reach above it, in rounds that end at the same step.
NEAR_BRACKET = 1 / 16
NEAR_ROUNDS = 7

# stored-state rule of the arcs check, shares of vdd: each output ends
# within END_LEVEL of its rail, and the one that ends low stays below GLITCH
END_LEVEL = 0.3
GLITCH    = 0.5

# share of vdd above which the clock counts as high
CLOCK_TOP = 0.95

# Clock edge and high time of the leakage runs, ns. The inner nodes of a
# mux settle for microseconds after the edge, and only the end is read, so
# the time step is a fifth of the edge.
LEAKAGE_SLEW = 8.2
LEAKAGE_HOLD = 10000.0
LEAKAGE_STEPS = 5

# edge of the input pins while the pin capacitance is measured, ns
PIN_SLEW = 0.51

# least high and low time of the clock in a delay run, and the edge of a pair swap, ns
EVENT = 14.0
PAIR_SWAP = 0.51

# clock edge of the earlier pulse of a setup or hold run, ns
EARLIER_SLEW = 0.07

# state stored by the earlier pulse: the one the judged pulse must store, or the other
HISTORIES = ("same", "other")

# load on the other output of a pair while one is measured, pF
SIDE_LOADS = (0.0, 0.001)

# settling before the first edge and after the last, ns
LEAD = 1.0
TAIL = 2.0

# steps per edge, at least
STEPS_PER_EDGE = 50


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
    """One transient run: pin waveforms, output load and length, all in seconds."""
    sources: dict
    loads: dict
    stop: float
    step: float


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


def driven(model):
    return model.inputs + model.held + (model.clock,)


def deck(cell, model, corner, netlist, runs, ports):
    lines = [spice.header(f"{cell} characterisation at {corner}", corner, netlist)]
    lines.append(f"xdut {' '.join(port.lower() for port in ports)} {cell}")
    lines.append("vvdd vdd 0 {vdd}")
    lines.append("vvss vss 0 0")
    for pin in driven(model):
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for output in model.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 1f")

    vectors = " ".join([f"v({port.lower()})" for port in ports if port not in ("VDD", "VSS")]
                       + [f"i(v{pin.lower()})" for pin in driven(model)]
                       + ["i(vvdd)", "i(vvss)"])
    lines += [".control", "set filetype=binary"]
    for number, run in enumerate(runs):
        for pin, points in run.sources.items():
            values = " ".join(f"{t:.9e} {v:.6g}" for t, v in points)
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {values} ]")
        for output in model.outputs:
            lines.append(f"alter cload_{output.lower()} = {run.loads[output]:.6e}")
        lines.append(f"tran {run.step:.4e} {run.stop:.6e} 0 {run.step:.4e}")
        lines.append(f"write run{number}.raw {vectors}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(job, runs):
    """Run a batch of runs in the job's folder and read every raw file."""
    folder = job.folder
    for old in folder.glob("run*.raw"):
        old.unlink()
    job.runs += len(runs)
    text = deck(job.cell, job.model, job.corner, job.netlist, runs, job.ports)
    spice.run(text, folder)
    waves = []
    for number in range(len(runs)):
        try:
            waves.append(read_raw(folder / f"run{number}.raw"))
        except RawError as error:
            raise CharacteriseError(f"{job.cell} {job.corner}: {error}")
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


def deciding(model, levels):
    """True pins whose swap alone changes the state."""
    return [name for name in levels
            if model.state({**levels, name: 1 - levels[name]}) != model.state(levels)]


def delay_states(model, output):
    """States in which an output is high, each with a neighbour, one pair away, where it is low.

    A model may name its delay states, one for each path of its networks;
    otherwise every state is taken.
    """
    wanted = 1 if output == model.outputs[0] else 0
    found = []
    for levels in model.delay_levels():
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


def delay_runs(job):
    """An earlier pulse of the same or the other state, then the measured rise and fall."""
    vdd = spice.corner(job.corner).vdd
    model = job.model
    runs, keys = [], []
    for output in measured_outputs(model):
        for levels, other, moved in delay_states(model, output):
            pair = next(pair for pair in model.pairs if pair[0] == moved)
            for slew in CLOCK_SLEWS:
                length = edge.duration(slew * 1e-9)
                plateau = max(length, EVENT * 1e-9)
                first = LEAD * 1e-9
                swap = first + 2 * length + plateau + plateau / 2
                start = first + 2 * length + 2 * plateau
                pulses = [(first, slew * 1e-9, plateau), (start, slew * 1e-9, plateau)]
                for history in HISTORIES:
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
    """Delays and slews of each output from the clock, the worst over the side states."""
    vdd = spice.corner(job.corner).vdd
    clock_name = f"v({job.model.clock.lower()})"
    found = {}
    failed = set()
    clock_charge = []
    for (output, slew, load, side, start), wave in zip(keys, waves):
        time = wave["time"]
        if not record(found, failed, (output, slew, load), time, wave[clock_name],
                      wave[f"v({output.lower()})"], vdd, start):
            continue

        # clock charge on the measured rise at the least loads
        if slew == CLOCK_SLEWS[0] and load == LOADS[0] and side[1:] == ("same", SIDE_LOADS[-1]):
            length = edge.duration(slew * 1e-9)
            current = wave[f"i(v{job.model.clock.lower()})"]
            clock_charge.append(charge(time, current, start - 1e-9, start + length + 1e-9) / vdd)
    if not clock_charge:
        raise CharacteriseError(f"{job.cell} {job.corner}: no run for the clock capacitance")
    arcs, listed, unswitched = arc_tables(job, job.model.clock, found, failed)
    return arcs, sum(clock_charge) / len(clock_charge), listed, unswitched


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
    for output in measured_outputs(job.model):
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
    stays below GLITCH from the judged pulse on. A latch is judged as its
    clock starts to fall, the last moment that it shows its state, and its
    setup has no glitch rule, because the output that ends low was high
    before the swap.
    """
    model = job.model
    vdd = spice.corner(job.corner).vdd
    high = model.outputs[0] if captured(model, kind, point, condition) else model.outputs[1]
    time = wave["time"]
    end = len(time) - 1
    if model.latch:
        clock = wave[f"v({model.clock.lower()})"]
        tops = np.nonzero(clock >= CLOCK_TOP * vdd)[0]
        if not len(tops):
            raise CharacteriseError(f"{job.cell} {job.corner}: the clock never reaches its top")
        end = int(tops[-1])
    window = (time >= judged) & (np.arange(len(time)) <= end)
    glitch = not (model.latch and kind == "setup")
    for output in model.outputs:
        values = wave[f"v({output.lower()})"]
        if output == high:
            if values[end] < (1 - END_LEVEL) * vdd:
                return False
            continue
        if values[end] > END_LEVEL * vdd:
            return False
        if glitch and values[window].max() >= GLITCH * vdd:
            return False
    return True


def search_range(pair_slew, clock_slew, share=1.0):
    reach = (edge.duration(pair_slew * 1e-9) + edge.duration(clock_slew * 1e-9)) * share
    return -reach, reach


# outcomes of a condition with no bracket in the whole reach
STORES_WRONG     = "the wrong state is stored at every swap time of the search"
WORKS_WRONG_SIDE = "the right state is stored only with the swap on the wrong side of the clock"


def constraint_tables(job, kind):
    """Bisect every point of the constraint grids of one kind, all points in each round.

    Each point is bisected in its first condition, then every other
    condition is tried at the value found, and only a condition that fails
    there is bisected again, above it. The table takes the value at which
    every condition works.
    """
    model = job.model
    points = [Point(pin, sense, a, c) for pin, _ in model.pairs for sense in searched_senses(model)
              for a in PAIR_SLEWS for c in CONSTRAINT_CLOCK_SLEWS]
    lists = {pin: conditions(model, pin, kind) for pin, _ in model.pairs}

    def outcomes(trials):
        """trials: (point, condition, value) each; returns whether each works."""
        if not trials:
            return []
        made = [constraint_run(job, kind, p, c, v) for p, c, v in trials]
        waves = simulate(job, [run for run, _ in made])
        return [works(job, kind, p, c, wave, judged)
                for (p, c, _), wave, (_, judged) in zip(trials, waves, made)]

    def place(point):
        return (f"{job.cell} {job.corner} {kind} {point.pin} {point.sense} at slews "
                f"{point.pair_slew} and {point.clock_slew} ns")

    def describe(point, condition, reason):
        side = ", ".join(f"{name} = {level}" for name, level in condition.side)
        return (f"{place(point)} after a pulse of the {condition.history} state"
                + (f" with {side}" if side else "") + f": {reason}")

    def bisect(searches, rounds):
        """searches: key to (point, condition, low, high) with low failing and high working."""
        bounds = {key: [low, high] for key, (_, _, low, high) in searches.items()}
        for number in range(max(rounds.values(), default=0)):
            active = [key for key in searches if rounds[key] > number]
            trials = [(searches[key][0], searches[key][1], sum(bounds[key]) / 2) for key in active]
            for key, (_, _, middle), passed in zip(active, trials, outcomes(trials)):
                bounds[key][1 if passed else 0] = middle
        return {key: high for key, (_, high) in bounds.items()}

    def conditions_of(point):
        return lists[next(pair[0] for pair in model.pairs if point.pin in pair)]

    # The first condition is searched in the brackets in turn. A condition
    # that works at both ends of the whole reach needs no more than its low
    # end, which it keeps as its value. One that fails at the high end, or
    # works only at the low end, is listed and the next one leads.
    broken = []
    lead = {p: 0 for p in points}
    brackets, rounds, always = {}, {}, {}
    waiting = list(points)
    while waiting:
        advanced = []
        pending = list(waiting)
        for number, (share, count) in enumerate(BRACKETS):
            for p in pending:
                brackets[p] = search_range(p.pair_slew, p.clock_slew, share)
                rounds[p] = count
            trials = [(p, conditions_of(p)[lead[p]], brackets[p][0]) for p in pending]
            trials += [(p, conditions_of(p)[lead[p]], brackets[p][1]) for p in pending]
            results = outcomes(trials)
            wider = []
            for index, p in enumerate(pending):
                low, high = results[index], results[index + len(pending)]
                if high and not low:
                    continue
                if number + 1 < len(BRACKETS):
                    wider.append(p)
                elif low and high:
                    always[p] = brackets[p][0]
                else:
                    broken.append((p, conditions_of(p)[lead[p]], WORKS_WRONG_SIDE if low
                                   else STORES_WRONG))
                    lead[p] += 1
                    advanced.append(p)
            pending = wider
        waiting = [p for p in advanced if lead[p] < len(conditions_of(p))]
    working = [p for p in points if lead[p] < len(conditions_of(p)) and p not in always]
    found = bisect({p: (p, conditions_of(p)[lead[p]], *brackets[p]) for p in working}, rounds)
    found.update(always)

    # every later condition at the value found
    others = [(p, c) for p in found for c in conditions_of(p)[lead[p] + 1:]]
    results = outcomes([(p, c, found[p]) for p, c in others])
    failing = [(p, c) for (p, c), passed in zip(others, results) if not passed]

    # a failing condition is searched just above the value, then up to the whole reach
    near = {(p, c): found[p] + search_range(p.pair_slew, p.clock_slew, NEAR_BRACKET)[1]
            for p, c in failing}
    tops = outcomes([(p, c, near[(p, c)]) for p, c in failing])
    far = [(p, c) for (p, c), passed in zip(failing, tops) if not passed]
    ends = outcomes([(p, c, search_range(p.pair_slew, p.clock_slew)[1]) for p, c in far])
    broken += [(p, c, STORES_WRONG) for (p, c), passed in zip(far, ends) if not passed]
    dropped = {(p, c) for p, c, _ in broken}
    searches, rounds = {}, {}
    for p, c in failing:
        if (p, c) in dropped:
            continue
        if (p, c) in far:
            searches[(p, c)] = (p, c, near[(p, c)], search_range(p.pair_slew, p.clock_slew)[1])
            rounds[(p, c)] = BRACKETS[-1][1]
        else:
            searches[(p, c)] = (p, c, found[p], near[(p, c)])
            rounds[(p, c)] = NEAR_ROUNDS
    for (p, c), value in bisect(searches, rounds).items():
        found[p] = max(found[p], value)

    # A point with no working condition is listed, and its clock slew is left
    # out of the tables of its pin and sense, never filled from another slew.
    listed = [[kind, p.pin, p.sense, p.pair_slew, p.clock_slew, describe(p, c, reason)]
              for p, c, reason in broken]
    for p in points:
        if p not in found:
            listed.append([kind, p.pin, p.sense, p.pair_slew, p.clock_slew,
                           f"{place(p)}: no condition stores the right state, and the clock "
                           f"slew is left out of the table"])

    # the partner of a pair swaps the other way in the same run
    entries = {}
    for p, value in found.items():
        pair = next(pair for pair in model.pairs if p.pin in pair)
        partner = pair[1] if p.pin == pair[0] else pair[0]
        other = "fall" if p.sense == "rise" else "rise"
        grid = (p.pair_slew, p.clock_slew)
        entries.setdefault(p.pin, {}).setdefault(p.sense, {})[grid] = value * 1e9
        entries.setdefault(partner, {}).setdefault(other, {})[grid] = value * 1e9
        if model.mirrored:
            entries[p.pin].setdefault(other, {})[grid] = value * 1e9
            entries[partner].setdefault(p.sense, {})[grid] = value * 1e9
    tables = {}
    for pin in model.inputs:
        for sense in ("rise", "fall"):
            values = entries.get(pin, {}).get(sense, {})
            kept = [c for c in CONSTRAINT_CLOCK_SLEWS if all((a, c) in values for a in PAIR_SLEWS)]
            if not kept:
                raise CharacteriseError(f"{job.cell} {job.corner} {kind} {pin} {sense}: no "
                                        f"condition stores the right state at any clock slew")
            tables.setdefault(pin, {})[sense] = {
                "clock_slews": kept,
                "values": [[values[(a, c)] for c in kept] for a in PAIR_SLEWS]}
    return tables, listed


# ------------------------------------------------------------------------
# jobs
# ------------------------------------------------------------------------

# a latch also has data runs, from its pair to its outputs
KINDS = ("delay", "pins", "setup", "hold", "data")


def kinds_of(model):
    return KINDS if model.latch else KINDS[:-1]


def run_job(job):
    began = clock.monotonic()
    job.folder.mkdir(parents=True, exist_ok=True)
    if job.kind == "delay":
        runs, keys = delay_runs(job)
        arcs, clock_capacitance, failed, unswitched = measure_delays(job, keys,
                                                                     simulate(job, runs))
        result = {"arcs": arcs, "capacitance": {job.model.clock: clock_capacitance},
                  "failed": failed, "unswitched": unswitched}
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
        tables, failed = constraint_tables(job, job.kind)
        result = {"constraints": {job.kind: tables}, "unstored": failed}
    result["runs"] = job.runs
    (job.folder / "result.json").write_text(json.dumps(result, indent=1))
    return result, clock.monotonic() - began


LISTS = ("leakage", "failed", "unstored", "unswitched")


def merge(results):
    merged = {"arcs": {}, "data": {}, "capacitance": {}, "leakage": [], "constraints": {},
              "failed": [], "unstored": [], "unswitched": []}
    for result in results:
        for key, value in result.items():
            if key == "runs":
                continue
            if key in LISTS:
                merged[key] += value
            else:
                merged[key].update(value)
    return merged


def job_folder(build, cell, corner, kind):
    return Path(build) / "char" / cell / corner / kind


def collect(build, cell, model, corner):
    """The merged result of every kind of run of a cell at a corner."""
    parts = []
    for kind in kinds_of(model):
        path = job_folder(build, cell, corner, kind) / "result.json"
        if not path.is_file():
            raise CharacteriseError(f"{cell} has no {kind} runs at {corner}; "
                                    f"run 'walc characterise {cell}'")
        parts.append(json.loads(path.read_text()))
    return merge(parts)


def characterise(targets, corners, netlists, build, jobs, kinds=KINDS, report=print):
    """Run the jobs of (cell name, model) pairs at each corner; each leaves its result.json."""
    work = []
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
                folder = job_folder(build, cell, corner, kind)
                result = folder / "result.json"
                if result.exists():
                    result.unlink()
                work.append(Job(cell, model, corner, netlist, ports, kind, folder))

    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(work)))) as pool:
        futures = [(job, pool.submit(run_job, job)) for job in work]
        for number, (job, future) in enumerate(futures, 1):
            result, seconds = future.result()
            failed = "".join(f", {output} does not switch at {slew} ns and {load} pF"
                             for output, slew, load in result.get("failed", []))
            failed += "".join(f", {output} does not switch at a {slew} ns edge of {related} "
                              f"with any load, and the row is left out"
                              for related, output, slew in result.get("unswitched", []))
            failed += "".join(f", {text}" for *_, text in result.get("unstored", []))
            report(f"[{number}/{len(work)}] {job.cell} {job.corner} {job.kind}: "
                   f"{result['runs']} runs, {seconds:.1f} s{failed}")
