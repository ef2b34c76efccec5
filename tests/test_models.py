# ------------------------------------------------------------------------
# test_models.py  Edge, raw reader, worst values and Liberty
# ------------------------------------------------------------------------

import math
import struct
import tomllib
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


def test_missing_rows_take_the_next_slower_slew():
    rows = [None, None, [3.0, 4.0], [5.0, 6.0]]
    assert characterise.slower_rows(rows, "Y") == [[3.0, 4.0], [3.0, 4.0], [3.0, 4.0], [5.0, 6.0]]
    with pytest.raises(CharacteriseError, match="slowest clock slew"):
        characterise.slower_rows([[1.0], None], "Y")


# ------------------------------------------------------------------------
# setup and hold search
# ------------------------------------------------------------------------

MUX_MODEL = cells.MUX_MODEL


def reach(point):
    return -characterise.search_range(point.pair_slew, point.clock_slew)[0]


def search(monkeypatch, tmp_path, model, share, listed=None):
    """Tables from a stand-in cell that works once the value passes share(condition) of the reach.

    share may also take the point, as share(condition, point).
    """
    def threshold(point, condition):
        try:
            return share(condition, point)
        except TypeError:
            return share(condition)

    monkeypatch.setattr(characterise, "constraint_run",
                        lambda job, kind, point, condition, value: ((point, condition, value), 0.0))
    monkeypatch.setattr(characterise, "simulate", lambda job, runs: list(runs))
    monkeypatch.setattr(characterise, "works",
                        lambda job, kind, point, condition, trial, judged:
                        trial[2] >= threshold(point, condition) * reach(point))
    job = characterise.Job("cell", model, "typ_1p20V_25C", None, (), "setup", tmp_path)
    tables, unstored = characterise.constraint_tables(job, "setup")
    if listed is not None:
        listed.extend(unstored)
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
            value = tables["A"]["rise"][a_index][c_index]
            assert true <= value <= true + step(point, max(shares)) * 1e9
            for pin in ("A", "AB"):
                for sense in ("rise", "fall"):
                    assert tables[pin][sense][a_index][c_index] == value


def test_search_past_the_whole_reach_fails(monkeypatch, tmp_path):
    model = CELLS["wa_pal2n_buf"].model
    with pytest.raises(CharacteriseError, match="at any clock slew of its row"):
        search(monkeypatch, tmp_path, model, lambda condition: 1.01)


def test_other_condition_past_the_whole_reach_is_listed(monkeypatch, tmp_path):
    model = CELLS["wa_pal2n_buf"].model
    share = lambda condition: 1.01 if condition.history == "other" else 0.1
    listed = []
    search(monkeypatch, tmp_path, model, share, listed)
    assert len(listed) == len(characterise.PAIR_SLEWS) * len(characterise.CONSTRAINT_CLOCK_SLEWS)
    assert all("other state" in entry[6] for entry in listed)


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
    assert {(entry[4], entry[5]) for entry in listed} == {(fastest, None)}
    for a_index, a in enumerate(characterise.PAIR_SLEWS):
        point = characterise.Point("A", "rise", a, fastest)
        value = tables["A"]["rise"][a_index][0]
        assert 0.1 * reach(point) * 1e9 <= value <= (0.1 * reach(point) + step(point, 0.1)) * 1e9


def test_point_with_no_working_condition_takes_the_slower_clock(monkeypatch, tmp_path):
    model = CELLS["wa_pal2n_buf"].model
    fastest = characterise.CONSTRAINT_CLOCK_SLEWS[0]
    share = lambda condition, point: 1.01 if point.clock_slew == fastest else 0.1
    listed = []
    tables = search(monkeypatch, tmp_path, model, share, listed)
    filled = [entry for entry in listed if entry[5] is not None]
    assert len(filled) == len(characterise.PAIR_SLEWS)
    assert {entry[5] for entry in filled} == {characterise.CONSTRAINT_CLOCK_SLEWS[1]}
    for row in tables["A"]["rise"]:
        assert row[0] == row[1]


@pytest.mark.parametrize("later", [0, 1])
def test_mux_select_takes_the_later_side_in_both_orders(monkeypatch, tmp_path, later):
    def share(condition):
        side = dict(condition.side)
        if "IN1" in side and "IN2" in side:
            return 0.2 if side["IN1"] == later else 0.1
        return 0.05

    tables = search(monkeypatch, tmp_path, MUX_MODEL, share)
    point = characterise.Point("S", "fall", 0.51, 0.51)
    value = tables["S"]["fall"][0][0]
    assert 0.2 * reach(point) * 1e9 <= value <= (0.2 * reach(point) + step(point, 0.2)) * 1e9
    assert tables["SB"]["rise"][0][0] == value
    assert tables["IN1"]["rise"][0][0] < value


def test_mux_conditions_are_the_deciding_sides():
    sides = {pin: sorted(condition.side for condition in characterise.conditions(MUX_MODEL, pin)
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
                    assert len(rows) == len(characterise.CLOCK_SLEWS)
                    assert all(len(row) == len(characterise.LOADS) for row in rows)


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
