# ------------------------------------------------------------------------
# test_characterise.py  Characterised figures against separate ngspice runs
# ------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from walc import characterise, edge, liberty, spice
from walc.cells import CELLS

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
