# ------------------------------------------------------------------------
# test_models.py  Edge, raw reader, characteriser rules and Liberty
# ------------------------------------------------------------------------

import json
import math
import struct
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from walc import cells, characterise, edge, liberty, spice, verilog
from walc.cells import CELLS
from walc.characterise import CharacteriseError, crossing, extend, worst
from walc.liberty import LibertyError
from walc.raw import RawError, read_raw

ROOT = Path(__file__).parent.parent

# an ASCII raw file of three points, as ngspice writes it
RAMP = """Title: * ramp
Plotname: Transient Analysis
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(y)\tvoltage
Values:
 0\t0.000000000000000e+00
\t0.000000000000000e+00
 1\t1.000000000000000e-09
\t6.000000000000000e-01
 2\t2.000000000000000e-09
\t1.200000000000000e+00
"""


# ------------------------------------------------------------------------
# half-cosine edge
# ------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [1e6, 25e6, 400e6])
def test_clock_slew_is_0205_over_f(frequency):
    assert edge.clock_slew(frequency) == pytest.approx(0.205 / frequency, rel=0.01)


def test_true_cosine_slew_agrees():
    # 20% and 80% of (1 - cos(pi x)) / 2
    share = (math.acos(-0.6) - math.acos(0.6)) / math.pi
    assert edge.slew_share() == pytest.approx(share, rel=0.01)


def test_signoff_waveform_is_the_edge():
    config = tomllib.loads((ROOT / "signoff" / "walc.toml").read_text())
    written = [tuple(point) for point in config["models"]["waveform"]]
    assert written == [(pytest.approx(x), pytest.approx(y)) for x, y in edge.points()]


def test_pwl_edge_has_its_slew():
    points = edge.pwl(1e-9, 8.2e-9, 0.0, 1.2)
    times = np.array([t for t, _ in points])
    values = np.array([v for _, v in points])
    low = crossing(times, values, 0.24, True)
    high = crossing(times, values, 0.96, True)
    assert high - low == pytest.approx(8.2e-9, rel=1e-6)


# ------------------------------------------------------------------------
# raw files
# ------------------------------------------------------------------------

def binary_raw(path, points, drop=0):
    header = ("Title: * binary case\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: 2\nNo. Points: {points}\nVariables:\n"
              "\t0\ttime\ttime\n\t1\tv(y)\tvoltage\nBinary:\n")
    values = b"".join(struct.pack("<dd", k * 1e-9, 0.6 * k) for k in range(points))
    path.write_bytes(header.encode() + values[:len(values) - drop])
    return path


def ascii_raw(path, text=RAMP):
    path.write_text(text)
    return path


def test_ascii_raw_is_read(tmp_path):
    waves = read_raw(ascii_raw(tmp_path / "ramp.raw"))
    assert list(waves) == ["time", "v(y)"]
    assert waves["v(y)"].tolist() == [0.0, 0.6, 1.2]


def test_binary_raw_is_read(tmp_path):
    waves = read_raw(binary_raw(tmp_path / "run.raw", 4))
    assert waves["time"][-1] == pytest.approx(3e-9)
    assert waves["v(y)"][2] == pytest.approx(1.2)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawError, match="not found"):
        read_raw(tmp_path / "none.raw")


def test_truncated_binary_raw_fails(tmp_path):
    with pytest.raises(RawError, match="truncated"):
        read_raw(binary_raw(tmp_path / "run.raw", 4, drop=8))


def test_truncated_ascii_raw_fails(tmp_path):
    path = ascii_raw(tmp_path / "cut.raw", RAMP[:RAMP.rindex(" 2\t")])
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


def test_raw_without_header_end_fails(tmp_path):
    path = tmp_path / "head.raw"
    path.write_text("Title: * nothing\nNo. Variables: 2\n")
    with pytest.raises(RawError):
        read_raw(path)


def test_garbled_ascii_values_fail(tmp_path):
    path = ascii_raw(tmp_path / "garbled.raw", RAMP.replace("6.000000000000000e-01", "six"))
    with pytest.raises(RawError, match="garbled"):
        read_raw(path)


# ------------------------------------------------------------------------
# worst values, crossings and extended tables
# ------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(0.12, 0.19), (0.19, 0.12)])
def test_worst_takes_the_larger_in_both_orders(values):
    assert worst(values) == 0.19


@pytest.mark.parametrize("values", [(0.12, 0.19), (0.19, 0.12)])
def test_worst_margin_takes_the_smaller_in_both_orders(values):
    assert worst(values, larger=False) == 0.12


@pytest.mark.parametrize("values", [(), (0.1, None), (0.1, float("nan"))])
def test_worst_of_missing_values_fails(values):
    with pytest.raises(CharacteriseError):
        worst(values)


def test_crossing_interpolates_both_senses():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossing(time, values, 0.25, True) == pytest.approx(0.25)
    assert crossing(time, values, 0.25, False) == pytest.approx(2.75)
    with pytest.raises(CharacteriseError, match="no rise"):
        crossing(time, values, 1.5, True)


def test_failed_loads_are_extended_from_lighter_ones():
    job = characterise.Job("cell", None, "typ_1p20V_25C", None, (), "delay", None)
    loads = (1.0, 2.0, 3.0, 4.0)
    assert extend([1.0, 2.0, 3.0, None], loads, job, "Y", 0.51) == [1.0, 2.0, 3.0, 4.0]
    with pytest.raises(CharacteriseError, match="too few"):
        extend([1.0, None, None, None], loads, job, "Y", 0.51)


def arc_points(failing_loads):
    """Points of a buffer's PCy arcs, each load failing at the slews that failing_loads gives."""
    found, failed = {}, set()
    for slew_index, slew in enumerate(characterise.CLOCK_SLEWS):
        for load_index, load in enumerate(characterise.LOADS):
            if load in failing_loads.get(slew, ()):
                failed.add(("Y", slew, load))
                continue
            value = (slew_index + 1) + 0.1 * load_index
            found[("Y", slew, load)] = {"rise": [(value * 1e-9, 2 * value * 1e-9)],
                                        "fall": [(value * 1e-9, 3 * value * 1e-9)]}
    return found, failed


def test_row_that_does_not_switch_is_refused():
    """A 0.51 ns row with one working load is left out and listed, never copied."""
    job = characterise.Job("cell", CELLS["wa_pal2n_buf"].model, "typ_1p20V_25C", None, (),
                           "delay", None)
    fastest, heavy = characterise.CLOCK_SLEWS[0], characterise.LOADS[-1]
    found, failed = arc_points({fastest: characterise.LOADS[1:],
                                characterise.CLOCK_SLEWS[1]: (heavy,)})
    arcs, listed, unswitched = characterise.arc_tables(job, "PCy", found, failed)
    for output in ("Y", "YB"):
        tables = arcs[output]["rise"]
        assert tables["slews"] == list(characterise.CLOCK_SLEWS[1:])
        assert tables["delay"][1][0] == pytest.approx(3.0)
        assert tables["delay"][0][0] == pytest.approx(2.0)
    assert unswitched == [["PCy", "Y", fastest], ["PCy", "YB", fastest]]
    assert listed == [["Y", characterise.CLOCK_SLEWS[1], heavy],
                      ["YB", characterise.CLOCK_SLEWS[1], heavy]]


def test_arc_with_fewer_than_two_rows_fails():
    job = characterise.Job("cell", CELLS["wa_pal2n_buf"].model, "typ_1p20V_25C", None, (),
                           "delay", None)
    found, failed = arc_points({slew: characterise.LOADS[1:] for slew in characterise.CLOCK_SLEWS[:-1]})
    with pytest.raises(CharacteriseError, match="fewer than two slews"):
        characterise.arc_tables(job, "PCy", found, failed)


# ------------------------------------------------------------------------
# stored-state rule
# ------------------------------------------------------------------------

BUFFER = CELLS["wa_pal2n_buf"].model
LATCH = CELLS["wa_pal2nb_buf"].model
VDD = 1.2


def stored_run(model, kind, high_end, low_end, low_peak=0.1, clock=None):
    """Judged outputs of a buffer whose captured output ends at high_end and the other at low_end.

    A rise of A stores 1 for a setup and 0 for a hold, so setup and hold
    put the high output on Y and on YB in turn.
    """
    return judge(model, kind, stored_waves(model, kind, high_end, low_end, low_peak, clock))


STORED_POINT     = characterise.Point("A", "rise", 0.51, 0.51)
STORED_CONDITION = characterise.Condition((), "same")


def stored_output(model, kind):
    """The output that the run must leave high."""
    return "Y" if characterise.captured(model, kind, STORED_POINT, STORED_CONDITION) else "YB"


def stored_waves(model, kind, high_end, low_end, low_peak=0.1, clock=None):
    high = stored_output(model, kind)
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    return {"time": time,
            f"v({high.lower()})": np.array([0.0, 0.5, 0.9, 0.9, high_end]) * VDD,
            f"v({'yb' if high == 'Y' else 'y'})": np.array([0.0, low_peak, 0.1, 0.1, low_end]) * VDD,
            "v(pcy)": np.array(clock if clock else [0.0, 1.0, 1.0, 1.0, 1.0]) * VDD}


def judge(model, kind, waves):
    job = characterise.Job("cell", model, "typ_1p20V_25C", None, (), kind, None)
    return characterise.works(job, kind, STORED_POINT, STORED_CONDITION, waves, 0.5)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_end_level_just_inside_30_percent_works(kind):
    assert stored_run(BUFFER, kind, 0.71, 0.29)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("high_end, low_end", [(0.69, 0.1), (0.9, 0.31)])
def test_end_level_just_outside_30_percent_fails(kind, high_end, low_end):
    assert not stored_run(BUFFER, kind, high_end, low_end)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("peak, works", [(0.49, True), (0.51, False)])
def test_glitch_of_the_low_output_against_50_percent(kind, peak, works):
    assert stored_run(BUFFER, kind, 0.9, 0.1, low_peak=peak) == works


def test_latch_is_judged_as_its_clock_starts_to_fall():
    falling = [0.0, 1.0, 1.0, 0.5, 0.0]
    assert stored_run(LATCH, "hold", 0.1, 0.0, clock=falling)
    assert not stored_run(LATCH, "hold", 0.9, 0.0, low_peak=0.1, clock=[0.0, 1.0, 0.5, 0.2, 0.0])


@pytest.mark.parametrize("after, works", [(0.6, True), (0.4, False)])
def test_latch_is_read_where_its_clock_passes_the_top(after, works):
    """PCy falls through 95 % halfway from t = 2 to t = 3, where the high output reads 0.75 or 0.65."""
    falling = [0.0, 1.0, 1.0, 0.9, 0.0]
    waves = stored_waves(LATCH, "hold", 0.1, 0.0, clock=falling)
    waves[f"v({stored_output(LATCH, 'hold').lower()})"] = np.array([0.0, 0.5, 0.9, after, 0.1]) * VDD
    assert judge(LATCH, "hold", waves) == works


def test_latch_setup_has_no_glitch_rule():
    falling = [0.0, 1.0, 1.0, 0.5, 0.0]
    assert stored_run(LATCH, "setup", 0.1, 0.0, low_peak=0.9, clock=falling)
    assert not stored_run(LATCH, "hold", 0.1, 0.0, low_peak=0.9, clock=falling)


def test_clock_that_never_reaches_its_top_fails():
    with pytest.raises(CharacteriseError, match="never reaches its top"):
        stored_run(LATCH, "hold", 0.9, 0.1, clock=[0.0, 0.5, 0.5, 0.5, 0.0])


# ------------------------------------------------------------------------
# runs from a stored state
# ------------------------------------------------------------------------

SOURCE = [(0.0, 0.0), (1.0, 0.0), (2.0, 1.2), (3.0, 1.2)]


def test_source_up_to_a_time_ends_at_its_level_there():
    assert characterise.truncated(SOURCE, 1.5) == [(0.0, 0.0), (1.0, 0.0), (1.5, 0.6)]
    assert characterise.truncated(SOURCE, 1.0) == [(0.0, 0.0), (1.0, 0.0)]


def test_source_from_a_time_starts_at_its_level_there():
    assert characterise.shifted(SOURCE, 1.5) == [(0.0, 0.6), (0.5, 1.2), (1.5, 1.2)]
    assert characterise.shifted(SOURCE, 0.0) == SOURCE


def floating_wave():
    last = np.array([0.0, 1.0])
    return {"time": last, "y": last * 0.9, "v(yb)": last * 0.1, "xdut.a": last * 0.5,
            "a": last, "ab": last, "pcy": last, "vdd": last, "vss": last,
            "vpcy#branch": last, "i(va)": last, "n.xdut.x0.nsg13_lv_nmos#gp": last}


def test_state_holds_the_nodes_that_no_source_drives():
    job = characterise.Job("cell", BUFFER, "typ_1p20V_25C", None, (), "setup", None)
    assert characterise.floating_nodes(job, floating_wave()) == (
        ("xdut.a", 0.5), ("y", 0.9), ("yb", 0.1))


def test_run_without_a_floating_node_fails():
    job = characterise.Job("cell", BUFFER, "typ_1p20V_25C", None, (), "setup", None)
    wave = {name: values for name, values in floating_wave().items()
            if name not in ("y", "v(yb)", "xdut.a")}
    with pytest.raises(CharacteriseError, match="no node to start from"):
        characterise.floating_nodes(job, wave)


def state_deck(tmp_path, states):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A AB Y YB PCy VDD VSS\n.ends\n")
    sources = {pin: [(0.0, 0.0), (1e-9, 0.0)] for pin in ("A", "AB", "PCy")}
    runs = [characterise.Run(sources, {"Y": 1e-15, "YB": 1e-15}, 2e-9, 1e-11, 0.5e-9, state)
            for state in states]
    return characterise.deck("cell", BUFFER, "typ_1p20V_25C", netlist, runs,
                             ("A", "AB", "Y", "YB", "PCy", "VDD", "VSS"))


def test_deck_holds_each_node_at_its_state_until_released(tmp_path):
    text = state_deck(tmp_path, [(("y", 0.9), ("yb", 0.1)), (("y", 0.8), ("yb", 0.2))])
    assert "bhold1 yb 0 i = 1000 * v(hold) * (v(yb) - v(level1))" in text
    assert text.count("alter @vhold[pwl] = [ 0 1 1.000e-12 0 ]") == 2
    assert "alter @vlevel0[dc] = 0.8" in text
    assert "tran 1.0000e-11 1.500000e-09 0 1.0000e-11" in text


def test_deck_of_states_on_different_nodes_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="different nodes"):
        state_deck(tmp_path, [(("y", 0.9), ("yb", 0.1)), (("y", 0.9), ("xdut.a", 0.1))])


# ------------------------------------------------------------------------
# history of the constraint runs
# ------------------------------------------------------------------------

def earlier_state(model, kind, point, condition):
    """State of the pairs at the top of the earlier pulse of a constraint run."""
    job = characterise.Job("cell", model, "typ_1p20V_25C", None, (), kind, None)
    run, _ = characterise.constraint_run(job, kind, point, condition, 0.0)
    top = (characterise.LEAD + characterise.EVENT / 2) * 1e-9
    levels = {}
    for true, _ in model.pairs:
        times, values = zip(*run.sources[true])
        levels[true] = int(np.interp(top, times, values) > VDD / 2)
    return model.state(levels)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("model, pin", [(BUFFER, "A"), (BUFFER, "AB"), (LATCH, "A"),
                                        (cells.MUX_MODEL, "S"), (cells.MUX_MODEL, "IN2B")])
@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_history_names_the_state_of_the_earlier_pulse(kind, model, pin, sense):
    point = characterise.Point(pin, sense, 0.51, 8.2)
    true = next(pair[0] for pair in model.pairs if pin in pair)
    for condition in characterise.conditions(model, true, kind):
        stored = characterise.captured(model, kind, point, condition)
        earlier = earlier_state(model, kind, point, condition)
        assert (earlier == stored) == (condition.history == "same"), condition


@pytest.mark.parametrize("kind, leading", [("setup", "other"), ("hold", "same")])
def test_search_leads_with_the_pair_still_between_the_pulses(kind, leading):
    first = characterise.conditions(BUFFER, "A", kind)[0]
    assert first.history == leading
    assert not characterise.moves_between(kind, first)


# ------------------------------------------------------------------------
# setup and hold search
# ------------------------------------------------------------------------

MUX_MODEL = cells.MUX_MODEL


def reach(point):
    return -characterise.search_range(point.pair_slew, point.clock_slew)[0]


def search(monkeypatch, tmp_path, model, share, listed=None, passes=None, seeds=None,
           spent=None, exact=False):
    """Tables from a stand-in cell that works once the value passes share(condition) of the reach.

    share may also take the point, as share(condition, point), and passes,
    given as passes(point, condition, value), replaces the rule.
    """
    def threshold(point, condition):
        try:
            return share(condition, point)
        except TypeError:
            return share(condition)

    if passes is None:
        passes = lambda point, condition, value: value >= threshold(point, condition) * reach(point)
    monkeypatch.setattr(characterise, "constraint_run",
                        lambda job, kind, point, condition, value: ((point, condition, value), 0.0))
    monkeypatch.setattr(characterise, "from_states", lambda job, made: [run for run, _ in made])
    monkeypatch.setattr(characterise, "simulate", lambda job, runs: list(runs))
    monkeypatch.setattr(characterise, "works",
                        lambda job, kind, point, condition, trial, judged: passes(*trial))
    job = characterise.Job("cell", model, "typ_1p20V_25C", None, (), "setup", tmp_path,
                           exact=exact)
    tables, unstored = characterise.constraint_tables(job, "setup", seeds)
    if listed is not None:
        listed.extend(unstored)
    if spent is not None:
        spent.update(job.phases)
    return tables


def step(point, share):
    """Last step of the search of a value at share of the reach."""
    width, count = next((width, count) for width, count in characterise.BRACKETS
                        if abs(share) < width)
    return 2 * reach(point) * width / 2 ** count


def test_every_bracket_ends_at_the_same_step():
    steps = {width / 2 ** count for width, count in characterise.BRACKETS}
    assert steps == {1 / 4096}
    assert characterise.NEAR_BRACKET / 2 ** characterise.NEAR_ROUNDS == 1 / 2048


@pytest.mark.parametrize("shares", [(0.1, 0.2), (0.2, 0.1), (0.1, 0.13), (0.13, 0.1),
                                    (-0.05, 0.3), (0.3, -0.05), (0.05, 0.07), (0.07, 0.05),
                                    (0.062, 0.063), (0.063, 0.062)])
def test_search_takes_the_later_history_in_both_orders(monkeypatch, tmp_path, shares):
    model = CELLS["wa_pal2n_buf"].model
    share = lambda condition: shares[characterise.HISTORIES.index(condition.history)]
    tables = search(monkeypatch, tmp_path, model, share)
    for a_index, a in enumerate(characterise.PAIR_SLEWS):
        for c_index, c in enumerate(characterise.CONSTRAINT_CLOCK_SLEWS):
            point = characterise.Point("A", "rise", a, c)
            true = max(shares) * reach(point) * 1e9
            value = tables["A"]["rise"]["values"][a_index][c_index]
            assert true <= value <= true + step(point, max(shares)) * 1e9
            for pin in ("A", "AB"):
                for sense in ("rise", "fall"):
                    assert tables[pin][sense]["values"][a_index][c_index] == value


def test_search_past_the_whole_reach_fails(monkeypatch, tmp_path):
    model = CELLS["wa_pal2n_buf"].model
    with pytest.raises(CharacteriseError, match="at any clock slew"):
        search(monkeypatch, tmp_path, model, lambda condition: 1.01)


def test_other_condition_past_the_whole_reach_is_listed(monkeypatch, tmp_path):
    model = CELLS["wa_pal2n_buf"].model
    share = lambda condition: 1.01 if condition.history == "other" else 0.1
    listed = []
    search(monkeypatch, tmp_path, model, share, listed)
    assert len(listed) == len(characterise.PAIR_SLEWS) * len(characterise.CONSTRAINT_CLOCK_SLEWS)
    assert all("other state" in entry[5] for entry in listed)


@pytest.mark.parametrize("history", characterise.HISTORIES)
def test_broken_condition_is_listed_and_the_other_one_sets_the_value(monkeypatch, tmp_path,
                                                                     history):
    """Just past the whole reach in one condition at the fastest clock."""
    model = CELLS["wa_pal2n_buf"].model
    fastest = characterise.CONSTRAINT_CLOCK_SLEWS[0]

    def share(condition, point):
        if condition.history == history and point.clock_slew == fastest:
            return 1.01
        return 0.1

    listed = []
    tables = search(monkeypatch, tmp_path, model, share, listed)
    assert len(listed) == len(characterise.PAIR_SLEWS)
    assert {entry[4] for entry in listed} == {fastest}
    for a_index, a in enumerate(characterise.PAIR_SLEWS):
        point = characterise.Point("A", "rise", a, fastest)
        value = tables["A"]["rise"]["values"][a_index][0]
        assert 0.1 * reach(point) * 1e9 <= value <= (0.1 * reach(point) + step(point, 0.1)) * 1e9


@pytest.mark.parametrize("history", characterise.HISTORIES)
def test_condition_that_works_at_every_swap_time_is_not_listed(monkeypatch, tmp_path, history):
    """One condition works past the low end of the reach, in either order of the search."""
    model = CELLS["wa_pal2n_buf"].model
    share = lambda condition: -1.5 if condition.history == history else 0.1
    listed = []
    tables = search(monkeypatch, tmp_path, model, share, listed)
    assert listed == []
    point = characterise.Point("A", "rise", 0.51, 0.51)
    value = tables["A"]["rise"]["values"][0][0]
    assert 0.1 * reach(point) * 1e9 <= value <= (0.1 * reach(point) + step(point, 0.1)) * 1e9


def test_point_that_works_at_every_swap_time_takes_the_low_end(monkeypatch, tmp_path):
    model = CELLS["wa_pal2n_buf"].model
    listed = []
    tables = search(monkeypatch, tmp_path, model, lambda condition: -1.5, listed)
    assert listed == []
    point = characterise.Point("A", "rise", 0.51, 0.51)
    assert tables["A"]["rise"]["values"][0][0] == pytest.approx(-reach(point) * 1e9)


def test_condition_that_works_only_on_the_wrong_side_is_listed(monkeypatch, tmp_path):
    def passes(point, condition, value):
        if condition.history == "other":
            return value < 0
        return value >= 0.1 * reach(point)

    listed = []
    search(monkeypatch, tmp_path, CELLS["wa_pal2n_buf"].model, None, listed, passes)
    assert listed and all(characterise.WORKS_WRONG_SIDE in entry[5] for entry in listed)


def test_point_with_no_working_condition_leaves_its_clock_slew_out(monkeypatch, tmp_path):
    model = CELLS["wa_pal2n_buf"].model
    fastest = characterise.CONSTRAINT_CLOCK_SLEWS[0]
    share = lambda condition, point: 1.01 if point.clock_slew == fastest else 0.1
    listed = []
    tables = search(monkeypatch, tmp_path, model, share, listed)
    left_out = [entry for entry in listed if "left out" in entry[5]]
    assert len(left_out) == len(characterise.PAIR_SLEWS)
    for pin in ("A", "AB"):
        for sense in ("rise", "fall"):
            assert tables[pin][sense]["clock_slews"] == list(characterise.CONSTRAINT_CLOCK_SLEWS[1:])
            assert all(len(row) == 2 for row in tables[pin][sense]["values"])


@pytest.mark.parametrize("later", [0, 1])
def test_mux_select_takes_the_later_side_in_both_orders(monkeypatch, tmp_path, later):
    def share(condition):
        side = dict(condition.side)
        if "IN1" in side and "IN2" in side:
            return 0.2 if side["IN1"] == later else 0.1
        return 0.05

    tables = search(monkeypatch, tmp_path, MUX_MODEL, share)
    point = characterise.Point("S", "fall", 0.51, 0.51)
    value = tables["S"]["fall"]["values"][0][0]
    assert 0.2 * reach(point) * 1e9 <= value <= (0.2 * reach(point) + step(point, 0.2)) * 1e9
    assert tables["SB"]["rise"]["values"][0][0] == value
    assert tables["IN1"]["rise"]["values"][0][0] < value


# ------------------------------------------------------------------------
# searches seeded from the typical corner
# ------------------------------------------------------------------------

def grid_points(model):
    return [characterise.Point(pin, sense, a, c) for pin, _ in model.pairs
            for sense in characterise.searched_senses(model)
            for a in characterise.PAIR_SLEWS for c in characterise.CONSTRAINT_CLOCK_SLEWS]


def grid_step(point):
    return 2 * reach(point) / 4096


@pytest.mark.parametrize("share", [0.0, 0.3, -0.999, 0.999])
def test_seeded_bracket_lies_on_the_search_grid(share):
    point = characterise.Point("A", "rise", 8.2, 0.51)
    low, high, rounds = characterise.seeded_brackets(point, share * reach(point))[0]
    assert high - low == pytest.approx(2 ** rounds * grid_step(point))
    assert -reach(point) <= low and high <= reach(point) * (1 + 1e-12)
    assert (low + reach(point)) / grid_step(point) == pytest.approx(
        round((low + reach(point)) / grid_step(point)), abs=1e-6)


def test_unseeded_brackets_are_the_usual_ones():
    point = characterise.Point("A", "rise", 8.2, 0.51)
    assert len(characterise.seeded_brackets(point, None)) == len(characterise.BRACKETS)


def seeds_at(model, share, condition=0):
    return {p: (share * reach(p), condition) for p in grid_points(model)}


@pytest.mark.parametrize("offset", [0.0, 0.005, -0.005, 0.2, -0.2])
def test_seeded_search_finds_the_unseeded_value(monkeypatch, tmp_path, offset):
    """A seed near the value, or outside its narrow bracket on either side, gives the same value."""
    model = CELLS["wa_pal2n_buf"].model
    shares = {"same": 0.1, "other": 0.13}
    share = lambda condition: shares[condition.history]
    plain = search(monkeypatch, tmp_path, model, share)
    seeded = search(monkeypatch, tmp_path, model, share, seeds=seeds_at(model, 0.13 + offset))
    for pin in plain:
        for sense in plain[pin]:
            assert seeded[pin][sense]["clock_slews"] == plain[pin][sense]["clock_slews"]
            for row, seeded_row in zip(plain[pin][sense]["values"], seeded[pin][sense]["values"]):
                assert seeded_row == pytest.approx(row, rel=1e-9, abs=1e-9)


@pytest.mark.parametrize("deciding", characterise.HISTORIES)
def test_seed_leads_with_the_condition_that_set_the_value(monkeypatch, tmp_path, deciding):
    """Led by the deciding condition, no other condition is searched again."""
    model = CELLS["wa_pal2n_buf"].model
    share = lambda condition: 0.13 if condition.history == deciding else 0.1
    index = [c.history for c in characterise.conditions(model, "A", "setup")].index(deciding)
    spent = {}
    search(monkeypatch, tmp_path, model, share, seeds=seeds_at(model, 0.13, index), spent=spent)
    assert "again" not in spent
    assert spent["lead"] == 9 * (2 + characterise.SEED_ROUNDS)


def table_seeds(model, tables, index, steps=0):
    """Seeds at the values of tables of the search stand-in, moved by a number of grid steps."""
    seeds = {}
    for point in grid_points(model):
        row = characterise.PAIR_SLEWS.index(point.pair_slew)
        column = characterise.CONSTRAINT_CLOCK_SLEWS.index(point.clock_slew)
        value = tables[point.pin][point.sense]["values"][row][column] * 1e-9
        seeds[point] = (value + steps * grid_step(point), index)
    return seeds


@pytest.mark.parametrize("steps, lead", [(0, 2), (1, 2 + 2 + characterise.SEED_ROUNDS),
                                         (-1, 2 + 2 + characterise.SEED_ROUNDS)])
def test_exact_seed_is_tried_as_one_step_first(monkeypatch, tmp_path, steps, lead):
    """The value found before costs two runs; a seed a step off falls back to the narrow bracket."""
    model = CELLS["wa_pal2n_buf"].model
    share = lambda condition: 0.13 if condition.history == "other" else 0.1
    index = [c.history for c in characterise.conditions(model, "A", "setup")].index("other")
    plain = search(monkeypatch, tmp_path, model, share)
    spent = {}
    seeded = search(monkeypatch, tmp_path, model, share, spent=spent, exact=True,
                    seeds=table_seeds(model, plain, index, steps))
    assert spent["lead"] == 9 * lead
    for pin in plain:
        for sense in plain[pin]:
            for row, seeded_row in zip(plain[pin][sense]["values"], seeded[pin][sense]["values"]):
                assert seeded_row == pytest.approx(row, rel=1e-9, abs=1e-9)


def test_seed_at_the_low_end_has_no_one_step_bracket():
    point = characterise.Point("A", "rise", 8.2, 0.51)
    rungs = characterise.seeded_brackets(point, -reach(point), exact=True)
    assert len(rungs) == 1 + len(characterise.BRACKETS)
    low, high, rounds = characterise.seeded_brackets(point, 0.0, exact=True)[0]
    assert (rounds, high) == (0, pytest.approx(0.0, abs=1e-15))
    assert high - low == pytest.approx(grid_step(point))


def test_seed_of_an_unknown_condition_fails(monkeypatch, tmp_path):
    model = CELLS["wa_pal2n_buf"].model
    with pytest.raises(CharacteriseError, match="names condition"):
        search(monkeypatch, tmp_path, model, lambda condition: 0.1, seeds=seeds_at(model, 0.1, 4))


def test_typical_corner_leads_with_the_middle_pair_slew(monkeypatch, tmp_path):
    """Only the middle pair slew searches the later condition again; the others lead with it."""
    model = CELLS["wa_pal2n_buf"].model
    share = lambda condition: 0.13 if condition.history == "same" else 0.1
    assert characterise.conditions(model, "A", "setup")[0].history == "other"
    spent = {}
    search(monkeypatch, tmp_path, model, share, spent=spent)
    assert spent["near"] == len(characterise.CONSTRAINT_CLOCK_SLEWS)


def test_typical_result_of_another_netlist_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a\n.ends\n")
    result = {"netlist": characterise.netlist_digest(netlist), "seeds": [["A", "rise", 0.51, 0.51,
                                                                         1e-10, 0]]}
    seeds = characterise.seeds_from(result, netlist, "cell")
    assert seeds == {characterise.Point("A", "rise", 0.51, 0.51): (1e-10, 0)}
    netlist.write_text(".subckt cell a b\n.ends\n")
    with pytest.raises(CharacteriseError, match="another netlist"):
        characterise.seeds_from(result, netlist, "cell")


def test_slow_corner_without_a_typical_result_fails(tmp_path):
    cell = CELLS["wa_pal2n_buf"]
    netlist = tmp_path / f"{cell.name}.spice"
    netlist.write_text(f".subckt {cell.name} A AB Y YB PCy VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="no setup runs"):
        characterise.characterise([(cell.name, cell.model)], ["slow_1p08V_m40C"], tmp_path,
                                  tmp_path / "build", 1, kinds=("setup",))


def seeded_build(tmp_path, corner="slow_1p08V_m40C"):
    """A build folder holding the setup and hold results of wa_pal2n_buf, and its netlist."""
    cell = CELLS["wa_pal2n_buf"]
    netlist = tmp_path / f"{cell.name}.spice"
    netlist.write_text(f".subckt {cell.name} A AB Y YB PCy VDD VSS\n.ends\n")
    grid = [(pair_slew, clock_slew) for pair_slew in characterise.PAIR_SLEWS
            for clock_slew in characterise.CONSTRAINT_CLOCK_SLEWS]
    rows = [["A", "rise", pair_slew, clock_slew, 1e-10 * (index + 1), index % 2]
            for index, (pair_slew, clock_slew) in enumerate(grid)]
    for kind in characterise.SEARCHES:
        folder = characterise.job_folder(tmp_path / "build", cell.name, corner, kind, ("A", "rise"))
        folder.mkdir(parents=True)
        (folder / "result.json").write_text(json.dumps(
            {"netlist": characterise.netlist_digest(netlist), "seeds": rows}))
    return cell, netlist, rows


def seed_job(cell, netlist, corner="slow_1p08V_m40C"):
    return characterise.Job(cell.name, cell.model, corner, netlist, (), "setup", None,
                            part=("A", "rise"))


def test_seeds_are_read_as_they_were_written(tmp_path):
    corner = "slow_1p08V_m40C"
    cell, netlist, rows = seeded_build(tmp_path, corner)
    path = characterise.write_seeds(tmp_path / "build", [(cell.name, cell.model)], corner,
                                    characterise.seed_file(tmp_path / "lib", corner))
    assert path.read_text().startswith("# ---")
    seeds = characterise.committed_seeds(characterise.read_seeds(path), seed_job(cell, netlist))
    assert seeds == {characterise.Point(*row[:4]): (row[4], row[5]) for row in rows}


def test_seeds_of_another_netlist_are_not_taken(tmp_path):
    corner = "slow_1p08V_m40C"
    cell, netlist, _ = seeded_build(tmp_path, corner)
    path = characterise.write_seeds(tmp_path / "build", [(cell.name, cell.model)], corner,
                                    characterise.seed_file(tmp_path / "lib", corner))
    netlist.write_text(f".subckt {cell.name} A AB Y YB PCy VDD VSS\nX0 a b\n.ends\n")
    assert characterise.committed_seeds(characterise.read_seeds(path),
                                        seed_job(cell, netlist)) is None


def test_seeds_with_a_missing_point_are_not_taken(tmp_path):
    corner = "slow_1p08V_m40C"
    cell, netlist, _ = seeded_build(tmp_path, corner)
    path = characterise.write_seeds(tmp_path / "build", [(cell.name, cell.model)], corner,
                                    characterise.seed_file(tmp_path / "lib", corner))
    lines = path.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if "\tsetup\t" in line)
    path.write_text("\n".join(lines[:first] + lines[first + 1:]) + "\n")
    assert characterise.committed_seeds(characterise.read_seeds(path),
                                        seed_job(cell, netlist)) is None


@pytest.mark.parametrize("line", ["wa_pal2n_buf\tabc\tsetup\tA\trise\t0.51\t0.51\t1e-10",
                                  "wa_pal2n_buf\tabc\tsetup\tA\trise\t0.51\tfast\t1e-10\t0"])
def test_garbled_seed_line_fails(tmp_path, line):
    path = tmp_path / "walc_typ_1p20V_25C_seeds.tsv"
    path.write_text("# header\n" + line + "\n")
    with pytest.raises(CharacteriseError, match="line 2: not a seed"):
        characterise.read_seeds(path)


def test_slow_corner_with_seeds_of_its_own_runs_alone(tmp_path, monkeypatch):
    corner = "slow_1p08V_m40C"
    cell, netlist, rows = seeded_build(tmp_path, corner)
    characterise.write_seeds(tmp_path / "build", [(cell.name, cell.model)], corner,
                             characterise.seed_file(tmp_path / "lib", corner))
    (tmp_path / "build" / "char").rename(tmp_path / "old")
    taken = tmp_path / "taken.json"

    def stand_in(job):
        taken.write_text(json.dumps([point_text + [seed] for point_text, seed in
                                     ((characterise.point_text(point), list(seed))
                                      for point, seed in job.seeds.items())]))
        return {"runs": 0}, 0.0

    ports = ["A", "AB", "Y", "YB", "PCy", "VDD", "VSS"]
    monkeypatch.setattr(characterise, "spice", type("stand_in", (), {
        "subckt_ports": staticmethod(lambda path, name: ports),
        "corner": staticmethod(spice.corner)}))
    monkeypatch.setattr(characterise, "run_job", stand_in)
    monkeypatch.setattr(characterise, "ProcessPoolExecutor", ThreadPoolExecutor)
    characterise.characterise([(cell.name, cell.model)], [corner], tmp_path, tmp_path / "build",
                              1, kinds=("setup",), report=lambda line: None,
                              committed=tmp_path / "lib")
    assert sorted(json.loads(taken.read_text())) == sorted(
        row[:4] + [[row[4], row[5]]] for row in rows)


def test_jobs_are_split_by_output_state_and_pin():
    typical, cold = "typ_1p20V_25C", "slow_1p08V_m40C"
    assert characterise.parts_of(MUX_MODEL, "delay", typical) == [
        ("Y", "IN1 & IN2 & S"), ("Y", "IN1 & IN2 & !S"), ("YB", "!IN1 & IN2 & S"),
        ("YB", "IN1 & !IN2 & !S")]
    assert characterise.parts_of(MUX_MODEL, "delay", cold)[:4] == [
        ("Y", "IN1 & IN2 & S"), ("Y", "IN1 & IN2 & !S"), ("Y", "!IN1 & IN2 & !S"),
        ("Y", "IN1 & !IN2 & S")]
    assert len(characterise.parts_of(MUX_MODEL, "delay", cold)) == 6
    assert len(characterise.parts_of(MUX_MODEL, "hold", cold)) == 6
    buffer = CELLS["wa_pal2n_buf"].model
    assert characterise.parts_of(buffer, "delay", cold) == [("Y", "A")]
    assert characterise.parts_of(buffer, "setup", typical) == [("A", "rise")]
    assert characterise.parts_of(buffer, "pins", typical) == [()]


def test_cold_corner_keeps_both_histories():
    assert characterise.DELAY_HISTORIES["slow_1p08V_m40C"] == characterise.HISTORIES
    assert set(characterise.DELAY_HISTORIES) == set(spice.CORNERS)
    assert all("other" in histories for histories in characterise.DELAY_HISTORIES.values())


# one run of Y at every slew and load
DELAY_ROWS = [["Y", slew, load, sense, 1.0, 0.1] for slew in characterise.CLOCK_SLEWS
              for load in characterise.LOADS for sense in ("rise", "fall")]


@pytest.mark.parametrize("charges", [([5e-15], [7e-15]), ([7e-15], [5e-15])])
def test_clock_capacitance_is_the_mean_over_the_delay_jobs(charges):
    model = CELLS["wa_pal2n_buf"].model
    results = [{"clock_charges": found, "delays": DELAY_ROWS} for found in charges]
    merged = characterise.merge(results, "cell", model, "typ_1p20V_25C")
    assert merged["capacitance"]["PCy"] == pytest.approx(6e-15)


def test_merge_without_a_clock_charge_fails():
    with pytest.raises(CharacteriseError, match="clock capacitance"):
        characterise.merge([{"clock_charges": [], "delays": DELAY_ROWS}], "cell",
                           CELLS["wa_pal2n_buf"].model, "typ_1p20V_25C")


def test_jobs_of_different_netlists_fail():
    results = [{"clock_charges": [5e-15], "delays": DELAY_ROWS, "netlist": name}
               for name in ("one", "two")]
    with pytest.raises(CharacteriseError, match="different netlists"):
        characterise.merge(results, "cell", CELLS["wa_pal2n_buf"].model, "typ_1p20V_25C")


def test_output_without_delay_runs_fails():
    with pytest.raises(CharacteriseError, match="YB has no run"):
        characterise.merge([{"clock_charges": [5e-15], "delays": DELAY_ROWS}], "cell", MUX_MODEL,
                           "typ_1p20V_25C")


def test_mux_conditions_are_the_deciding_sides():
    sides = {pin: sorted(condition.side for condition in characterise.conditions(MUX_MODEL, pin, "setup")
                         if condition.history == "same")
             for pin in ("IN1", "IN2", "S")}
    assert sides["IN1"] == [(("IN2", 0), ("S", 1)), (("IN2", 1), ("S", 1))]
    assert sides["IN2"] == [(("IN1", 0), ("S", 0)), (("IN1", 1), ("S", 0))]
    assert sides["S"] == [(("IN1", 0), ("IN2", 1)), (("IN1", 1), ("IN2", 0))]


def test_captured_state_follows_setup_and_hold():
    point = characterise.Point("S", "rise", 0.51, 0.51)
    condition = characterise.Condition((("IN1", 1), ("IN2", 0)), "same")
    assert characterise.captured(MUX_MODEL, "setup", point, condition) == 1
    assert characterise.captured(MUX_MODEL, "hold", point, condition) == 0


def test_delay_states_set_the_output_high():
    for output, wanted in zip(MUX_MODEL.outputs, (1, 0)):
        for levels, other, moved in characterise.delay_states(MUX_MODEL, output):
            assert MUX_MODEL.state(levels) == wanted
            assert MUX_MODEL.state(other) != wanted
            assert {name for name in levels if levels[name] != other[name]} == {moved}


def test_mux_delay_states_are_one_for_each_path():
    chosen = {output: [tuple(levels.values()) for levels, _, _ in
                       characterise.delay_states(MUX_MODEL, output)]
              for output in MUX_MODEL.outputs}
    assert chosen == {"Y": [(1, 1, 1), (1, 1, 0)], "YB": [(0, 1, 1), (1, 0, 0)]}


def test_every_state_is_a_delay_state_by_default():
    model = cells.Model(clock="PCy", pairs=cells.MUX_PAIRS, outputs=("Y", "YB"),
                        function=cells.MUX_FUNCTION)
    assert len(characterise.delay_states(model, "Y")) == 4


@pytest.mark.parametrize("states", [("IN1 & IN2",), ("IN1 & IN1 & S",), ("IN1 & IN2 & nokit",)])
def test_garbled_delay_state_fails(states):
    model = cells.Model(clock="PCy", pairs=cells.MUX_PAIRS, outputs=("Y", "YB"),
                        function=cells.MUX_FUNCTION, timing_states=states)
    with pytest.raises(cells.CellError):
        model.delay_levels()


def test_buffer_delay_state_is_its_pin():
    model = CELLS["wa_pal2n_buf"].model
    assert characterise.delay_states(model, "Y") == [({"A": 1}, {"A": 0}, "A")]


# ------------------------------------------------------------------------
# Liberty and Verilog
# ------------------------------------------------------------------------

LIBRARIES = sorted((ROOT / "lib").glob("walc_*.lib"))


def test_every_corner_has_a_library():
    assert [path.stem for path in LIBRARIES] == sorted(f"walc_{c}" for c in spice.CORNERS)


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_library_tables_have_their_index_size(path):
    library = liberty.read_library(path)
    for cell in (c for c in CELLS.values() if c.model):
        found = library.one("cell", cell.name)
        assert float(found.attributes["area"]) == pytest.approx(cell.area)
        for output in cell.model.outputs:
            for arc in found.one("pin", output).find("timing"):
                for table in arc.groups:
                    rows = table.values()
                    slews = liberty.table_points(table, "index_1")
                    assert set(slews) <= set(characterise.CLOCK_SLEWS)
                    assert len(rows) == len(slews) >= 2
                    assert liberty.table_points(table, "index_2") == list(characterise.LOADS)
                    assert all(len(row) == len(characterise.LOADS) for row in rows)


TABLE = """library (nokit) {
  cell (wa_unknown_buf) {
    pin (Y) {
      timing () {
        cell_rise (clock_to_output) {
          index_1 ("1.28, 8.2");
          index_2 ("0.001, 0.005");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
"""


def table_group(text=TABLE):
    library = liberty.parse(text)
    return library.one("cell").one("pin").one("timing").one("cell_rise")


def test_table_entry_is_found_by_its_index_values():
    table = table_group()
    assert liberty.table_entry(table, 8.2, 0.001) == 3.0
    assert liberty.table_entry(table, 1.28, 0.005) == 2.0
    with pytest.raises(LibertyError, match="no index_1 point 0.51"):
        liberty.table_entry(table, 0.51, 0.001)


def test_garbled_table_index_fails():
    table = table_group(TABLE.replace('"1.28, 8.2"', '"1.28, fast"'))
    with pytest.raises(LibertyError, match="garbled index_1"):
        liberty.table_entry(table, 8.2, 0.001)


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(LIBRARIES[0].read_text().replace("cell (wa_pal2n_buf) {", "cell (wa_pal2n_buf) ", 1))
    with pytest.raises(LibertyError):
        liberty.read_library(path)


def test_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        liberty.read_library(tmp_path / "none.lib")


def test_every_specify_value_is_a_table_value():
    library = liberty.read_library(ROOT / "lib" / "walc_typ_1p20V_25C.lib")
    for cell in (c for c in CELLS.values() if c.model):
        found = library.one("cell", cell.name)
        values = set()
        for pin in found.find("pin"):
            for arc in pin.find("timing"):
                for table in arc.groups:
                    values |= {f"{v:.4f}" for row in table.values() for v in row}
        text = verilog.module_text(cell, cell.model, found, "walc_typ_1p20V_25C.lib")
        specify = text[text.index("specify"):text.index("endspecify")]
        numbers = [word.strip("();,") for word in specify.split()]
        numbers = [n for n in numbers if n.replace(".", "").replace("-", "").isdigit()]
        assert numbers, cell.name
        assert set(numbers) <= values, cell.name


# ------------------------------------------------------------------------
# datasheet tables
# ------------------------------------------------------------------------

def test_datasheet_tables_read_every_corner():
    from walc import tables
    text = tables.text(CELLS["wa_pal2n_buf"], ROOT / "lib")
    assert text.count("* - Setup of A (ns)") == 1
    assert all(corner in text for corner in spice.CORNERS)


def test_datasheet_tables_without_a_library_fail(tmp_path):
    from walc import tables
    with pytest.raises(LibertyError, match="not found"):
        tables.text(CELLS["wa_pal2n_buf"], tmp_path)
