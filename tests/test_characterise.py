# ------------------------------------------------------------------------
# test_characterise.py  Characterised figures against separate ngspice runs
# ------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from planted import in_copy, patched_copy
from walc import characterise, edge, liberty, spice
from walc.cells import CELLS
from walc.raw import read_raw

ROOT      = Path(__file__).parent.parent
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL   = "typ_1p20V_25C"


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path.name} is not extracted; run 'make' first")
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the PATH")
    return path


def netlists(folder, cells):
    """One netlist in folder of the extracted cells, for a deck that instantiates several."""
    path = Path(folder) / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(netlist(cell).read_text() for cell in sorted(set(cells))))
    return path


def table_value(cell, pin, timing_type, table, row, column, corner=TYPICAL):
    library = liberty.read_library(ROOT / "lib" / f"walc_{corner}.lib")
    found = library.one("cell", cell).one("pin", pin)
    arcs = [arc for arc in found.find("timing") if arc.attributes["timing_type"] == timing_type]
    return arcs[0].one(table).values()[row][column]


# ------------------------------------------------------------------------
# clock to output, by .meas
# ------------------------------------------------------------------------

def test_clock_to_output_agrees_with_meas(tmp_path):
    """PCy to Y at 0.51 ns and 10 fF after a pulse of the other state, YB unloaded."""
    cell = "wa_pal2n_buf"
    path = netlist(cell)
    vdd, slew, load = 1.2, 0.51e-9, 10e-15
    length = edge.duration(slew)
    high = 14e-9

    # earlier pulse with AB high, A rises between the pulses
    first = 1e-9
    second = first + 2 * length + 2 * high
    clock = ([(0.0, 0.0)] + edge.pwl(first, slew, 0, vdd) + edge.pwl(first + length + high, slew, vdd, 0)
             + edge.pwl(second, slew, 0, vdd) + edge.pwl(second + length + high, slew, vdd, 0)
             + [(second + 2 * length + high + 5e-9, 0.0)])
    swap = first + 2 * length + 1.5 * high
    a = [(0.0, 0.0)] + edge.pwl(swap - 0.6e-9, 0.51e-9, 0, vdd) + [(1.0, vdd)]
    ab = [(t, vdd - v) for t, v in a]

    deck = "\n".join([
        spice.header("clock to output by meas", TYPICAL, path),
        f"xdut a ab y yb pcy vdd vss {cell}",
        f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
        f"va a 0 {spice.pwl(a)}", f"vab ab 0 {spice.pwl(ab)}", f"vpcy pcy 0 {spice.pwl(clock)}",
        f"cy y 0 {load}", "cyb yb 0 0",
        ".control",
        f"tran 1e-12 {clock[-1][0]:.6e} 0 5e-12",
        "meas tran rise trig v(pcy) val=0.6 rise=2 targ v(y) val=0.6 rise=1",
        "meas tran fall trig v(pcy) val=0.6 fall=2 targ v(y) val=0.6 fall=1",
        "quit", ".endc", ".end", ""])
    log = spice.run(deck, tmp_path)
    measured = {name: float(value) * 1e9 for name, value in
                re.findall(r"^(rise|fall)\s*=\s*(\S+)", log, re.M)}
    assert set(measured) == {"rise", "fall"}, log[-2000:]

    rise = table_value(cell, "Y", "rising_edge", "cell_rise", 0, 3)
    fall = table_value(cell, "Y", "combinational_fall", "cell_fall", 0, 3)

    # the two edges differ, so a swapped edge would not pass
    assert abs(rise - fall) > 0.2 * rise
    assert measured["rise"] == pytest.approx(rise, rel=0.02)
    assert measured["fall"] == pytest.approx(fall, rel=0.02)


# ------------------------------------------------------------------------
# setup and hold points that sign-off does not judge
# ------------------------------------------------------------------------

# a table value must work, and one tenth of the clock slew short of it must not
SHORT = 0.1

# The arcs check does not simulate the constraints of the latch
# wa_pal2nb_buf, because its state is not seen once PCy has fallen, and
# these points stand in for it.
STAND_INS = [
    ("wa_pal2n_buf", "setup", "setup_rising", "fall", 0.51, 8.2),
    ("wa_pal2nb_buf", "setup", "setup_falling", "rise", 0.51, 0.51),
    ("wa_pal2nb_buf", "setup", "setup_falling", "fall", 8.2, 205.0),
    ("wa_pal2nb_buf", "hold", "hold_falling", "rise", 0.51, 0.51),
    ("wa_pal2nb_buf", "hold", "hold_falling", "fall", 8.2, 8.2),
]


@pytest.mark.parametrize("cell, kind, timing_type, sense, pair_slew, clock_slew", STAND_INS)
def test_constraint_point(tmp_path, cell, kind, timing_type, sense, pair_slew, clock_slew):
    """Works at the table value by the arcs check's stored-state rule, fails just short of it."""
    path = netlist(cell)
    model = CELLS[cell].model
    value = table_value(cell, "A", timing_type, f"{sense}_constraint",
                        characterise.PAIR_SLEWS.index(pair_slew),
                        characterise.CONSTRAINT_CLOCK_SLEWS.index(clock_slew))
    job = characterise.Job(cell, model, TYPICAL, path, tuple(spice.subckt_ports(path, cell)),
                           kind, tmp_path)
    point = characterise.Point("A", sense, pair_slew, clock_slew)
    outcomes = {}
    for condition in characterise.conditions(model, "A", kind):
        for shift in (0.0, -SHORT * clock_slew):
            run, judged = characterise.constraint_run(job, kind, point, condition,
                                                      (value + shift) * 1e-9)
            wave = characterise.simulate(job, [run])[0]
            outcomes[(condition.history, shift)] = characterise.works(job, kind, point, condition,
                                                                      wave, judged)
    assert all(works for (_, shift), works in outcomes.items() if shift == 0.0), outcomes
    assert not all(works for (_, shift), works in outcomes.items() if shift != 0.0), outcomes


# ------------------------------------------------------------------------
# latch setup and hold by a deck of the test's own
# ------------------------------------------------------------------------

# The searches place the swap of A at the table value before (setup) or
# after (hold) the 50 % point of PCy's fall, and judge the outputs where
# PCy starts to fall. These decks build the same runs from their own
# half-cosine edges, with no source or rule of the characteriser. Both
# points are rise constraints of A, which leaves Y high for a setup and
# YB high for a hold.
LATCH = "wa_pal2nb_buf"

# The fall of PCy starts half an edge before its 50 % point, and PCy leaves
# 95 % of vdd at 0.1436 of the fall (arccos(0.9) / pi). The 8.2 ns edge
# lasts 20.016 ns, so its fall runs from 49.992 ns to 70.008 ns and is
# judged at 52.866 ns. The 0.51 ns edge lasts 1.245 ns, so its fall runs
# from 29.378 ns to 30.622 ns and is judged at 29.556 ns.
LATCH_POINTS = {
    #         timing type      pair slew  clock slew  fall centre, ns
    "setup": ("setup_falling", 0.51,      8.2,        60.0),
    "hold":  ("hold_falling",  0.51,      0.51,       30.0),
}

# state that the cell must store, 1 with Y high
LATCH_STORES = {"setup": 1, "hold": 0}

# earlier pulse, swap between the pulses and rise of the judged pulse, ns
EARLIER_START = 1.0
EARLIER_SLEW  = 0.07
EARLIER_HIGH  = 14.0
BETWEEN       = 20.0
JUDGED_START  = 25.0

# PWL segments of an edge, and the largest time step (s), a tenth of the
# 51 ps by which the hold point's short run moves its swap
SEGMENTS    = 64
LATCH_STEP  = 5e-12
LATCH_LOAD  = "1f"

# stored-state rule, shares of vdd
HIGH_SHARE = 0.7
LOW_SHARE  = 0.3


def edge_fraction(share):
    """Fraction of a half-cosine edge at which it has covered a share of its swing."""
    return float(np.arccos(1 - 2 * share) / np.pi)


def edge_length(slew):
    """Whole length of a half-cosine edge of a 20 % to 80 % slew, same unit."""
    return slew / (edge_fraction(0.8) - edge_fraction(0.2))


def cosine_edge(start, slew, low, high, marks=()):
    """(ns, volts) of a half-cosine edge, with a corner at every fraction in marks."""
    fractions = np.union1d(np.linspace(0.0, 1.0, SEGMENTS + 1), marks)
    volts = low + (high - low) * (1 - np.cos(np.pi * fractions)) / 2
    return list(zip(start + fractions * edge_length(slew), volts))


def latch_clock(centre, slew, vdd):
    """Earlier fast pulse, then a pulse whose fall has its 50 % point at centre.

    The fall has a corner where it passes 95 % of vdd, so that ngspice
    takes a time point exactly there. Returns the source and that time.
    """
    fast = edge_length(EARLIER_SLEW)
    length = edge_length(slew)
    fall = centre - length / 2
    judged = edge_fraction(0.05)
    points = [(0.0, 0.0)]
    points += cosine_edge(EARLIER_START, EARLIER_SLEW, 0.0, vdd)
    points += cosine_edge(EARLIER_START + fast + EARLIER_HIGH, EARLIER_SLEW, vdd, 0.0)
    points += cosine_edge(JUDGED_START, slew, 0.0, vdd)
    points += cosine_edge(fall, slew, vdd, 0.0, marks=[judged])
    points.append((centre + length, 0.0))
    return points, fall + judged * length


def latch_pair(earlier, swap, slew, vdd, stop):
    """A at the earlier pulse's state, low by the judged pulse, then rising.

    The rise has its 50 % point at swap, and a fall between the pulses
    takes the same slew.
    """
    length = edge_length(slew)
    points = [(0.0, vdd * earlier)]
    if earlier:
        points += cosine_edge(BETWEEN - length / 2, slew, vdd, 0.0)
    points += cosine_edge(swap - length / 2, slew, 0.0, vdd)
    return points + [(max(stop, swap + length) + 1.0, vdd)]


def source(name, node, points):
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {time * 1e-9:.9e} {volts:.6g}" for time, volts in points]
    return lines + ["+ )"]


def latch_levels(folder, kind, value, history):
    """Y and YB in volts where PCy starts to fall, for a swap at value ns from its 50 % point.

    The earlier pulse stores the state that the judged pulse must store
    (history "same") or the other one.
    """
    _, pair_slew, clock_slew, centre = LATCH_POINTS[kind]
    vdd = spice.corner(TYPICAL).vdd
    clock, judged = latch_clock(centre, clock_slew, vdd)
    stop = centre + edge_length(clock_slew) / 2
    swap = centre - value if kind == "setup" else centre + value
    stores = LATCH_STORES[kind]
    earlier = stores if history == "same" else 1 - stores
    pin = latch_pair(earlier, swap, pair_slew, vdd, stop)
    complement = [(time, vdd - volts) for time, volts in pin]

    lines = [spice.header(f"{LATCH} {kind} at {value:.4f} ns after a pulse of the {history} "
                          f"state", TYPICAL, netlist(LATCH)),
             f"xdut a ab y yb pcy vdd vss {LATCH}",
             f"vvdd vdd 0 {vdd}",
             "vvss vss 0 0"]
    lines += source("va", "a", pin) + source("vab", "ab", complement)
    lines += source("vpcy", "pcy", clock)
    lines += [f"cy y 0 {LATCH_LOAD}", f"cyb yb 0 {LATCH_LOAD}",
              ".control", "set filetype=binary",
              f"tran {LATCH_STEP:.1e} {stop * 1e-9:.6e} 0 {LATCH_STEP:.1e}",
              "write latch.raw v(y) v(yb) v(pcy)",
              "quit", ".endc", ".end", ""]
    spice.run("\n".join(lines), folder)

    waves = read_raw(Path(folder) / "latch.raw")
    return [float(np.interp(judged * 1e-9, waves["time"], waves[name]))
            for name in ("v(y)", "v(yb)")]


def stores(levels, state):
    """True when the output that the state sets is above 0.7 vdd and the other below 0.3 vdd."""
    vdd = spice.corner(TYPICAL).vdd
    high, low = levels if state else levels[::-1]
    return high > HIGH_SHARE * vdd and low < LOW_SHARE * vdd


def latch_table_value(kind):
    timing_type, pair_slew, clock_slew, _ = LATCH_POINTS[kind]
    return table_value(LATCH, "A", timing_type, "rise_constraint",
                       characterise.PAIR_SLEWS.index(pair_slew),
                       characterise.CONSTRAINT_CLOCK_SLEWS.index(clock_slew))


def latch_runs(folder, kind, value):
    """Levels after a pulse of either state, by history."""
    return {history: latch_levels(Path(folder) / history, kind, value, history)
            for history in characterise.HISTORIES}


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_latch_stores_the_right_state_at_the_table_value(tmp_path, kind):
    levels = latch_runs(tmp_path, kind, latch_table_value(kind))
    assert all(stores(found, LATCH_STORES[kind]) for found in levels.values()), levels


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_latch_misses_the_right_state_short_of_the_table_value(tmp_path, kind):
    """A tenth of the clock slew less moves a setup's swap later and a hold's earlier.

    Short of the setup value Y and YB still hold the state before the
    swap. Short of the hold value both are between the two levels (Y at
    0.29 vdd and YB at 0.43 vdd), so only the right state is ruled out.
    """
    _, _, clock_slew, _ = LATCH_POINTS[kind]
    levels = latch_runs(tmp_path, kind, latch_table_value(kind) - SHORT * clock_slew)
    state = LATCH_STORES[kind]
    if kind == "setup":
        assert any(stores(found, 1 - state) for found in levels.values()), levels
    else:
        assert not all(stores(found, state) for found in levels.values()), levels


# ------------------------------------------------------------------------
# the characteriser's own latch search, with and without a planted fault
# ------------------------------------------------------------------------

def searched_value(folder, kind):
    """The characteriser's own search of one latch point in ns, or None when it finds none."""
    _, pair_slew, clock_slew, _ = LATCH_POINTS[kind]
    path = netlist(LATCH)
    job = characterise.Job(LATCH, CELLS[LATCH].model, TYPICAL, path,
                           tuple(spice.subckt_ports(path, LATCH)), kind, Path(folder))
    point = characterise.Point("A", "rise", pair_slew, clock_slew)
    job.keep = True
    try:
        found, _, _ = characterise.constraint_search(job, kind, points=[point])
    finally:
        if job.session is not None:
            job.session.close()
    return found[point] * 1e9 if point in found else None


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_latch_search_gives_the_table_value(tmp_path, kind):
    _, pair_slew, clock_slew, _ = LATCH_POINTS[kind]
    low, high = characterise.search_range(pair_slew, clock_slew)
    step = (high - low) / 2 ** characterise.BRACKETS[-1][1] * 1e9
    value = searched_value(tmp_path, kind)
    assert value == pytest.approx(latch_table_value(kind), abs=step)


def planted_latch_value(tmp_path, name, kind):
    """Value that the search of a planted copy finds, and the own deck's levels there."""
    top = patched_copy(tmp_path, name)
    value = in_copy(top, searched_value, tmp_path / "search", kind)
    assert value is not None, f"the search of {name} found no {kind} value"
    return value, latch_runs(tmp_path / "own", kind, value)


def test_planted_latch_centre_is_caught(tmp_path):
    """A centre half an edge early moves the setup swap after the time at which Y is read."""
    value, levels = planted_latch_value(tmp_path, "characterise_latch_centre_shifted.patch",
                                        "setup")
    assert any(stores(found, 1 - LATCH_STORES["setup"]) for found in levels.values()), \
        (value, levels)


def test_planted_latch_rising_edge_is_caught(tmp_path):
    """Read on the rise of PCy, every hold works, and the search keeps the earliest swap."""
    value, levels = planted_latch_value(tmp_path, "characterise_latch_rising_edge.patch", "hold")
    assert any(stores(found, 1 - LATCH_STORES["hold"]) for found in levels.values()), \
        (value, levels)


# ------------------------------------------------------------------------
# ngspice sessions
# ------------------------------------------------------------------------

DIVIDER = ["* divider", "va a 0 1.2", "r1 a b 1k", "r2 b 0 1k"]


def session(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the PATH")
    return spice.Session(list(DIVIDER), tmp_path)


def test_session_keeps_its_circuit_between_batches(tmp_path):
    held = session(tmp_path)
    try:
        first = held.run(["op", "print v(b)"])
        second = held.run(["alter va = 0.6", "op", "print v(b)"])
    finally:
        held.close()
    assert re.search(r"v\(b\) = 6\.0+e-01", first), first
    assert re.search(r"v\(b\) = 3\.0+e-01", second), second
    assert "v(b) = 3" in (tmp_path / "session.log").read_text()


@pytest.mark.parametrize("command, reason", [("alter nosuch = 1", "rror"), ("quit", "ended")])
def test_session_batch_with_an_error_or_an_end_fails(tmp_path, command, reason):
    held = session(tmp_path)
    try:
        with pytest.raises(spice.SpiceError, match=reason):
            held.run([command])
    finally:
        held.close()
