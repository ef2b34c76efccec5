# ------------------------------------------------------------------------
# test_screen.py  Pipeline screen deck and its judge
# ------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from planted import in_copy, patched_copy
from test_characterise import netlists
from walc import post, screen, spice
from walc.cells import CELLS
from walc.levels import LevelError
from walc.raw import RawError, read_raw

ROOT   = Path(__file__).parent.parent
FREQ   = 10e6
PERIOD = 1 / FREQ
SLOW   = 1.08
TIME   = np.linspace(0, screen.PERIODS * PERIOD, screen.PERIODS * 480 + 1)


# ------------------------------------------------------------------------
# ideal waveforms of a whole run
# ------------------------------------------------------------------------

def clock(phase, vdd):
    return vdd / 2 * (1 - np.cos(2 * np.pi * (TIME - screen.offset(phase, PERIOD)) / PERIOD))


def stage(phase, bits, vdd, one=None, zero=None):
    """Y and YB of a stage on a phase: the 1 follows the clock, the 0 is ground."""
    pulse = clock(phase, vdd)
    cycle = np.floor((TIME - screen.offset(phase, PERIOD)) / PERIOD).astype(int)
    bit = np.array([bits[c] if 0 <= c < len(bits) else 0 for c in cycle])
    high = pulse if one is None else one(pulse)
    low = np.zeros_like(TIME) if zero is None else zero(pulse)
    return np.where(bit == 1, high, low), np.where(bit == 1, low, high)


def ideal(vdd):
    waves = {"time": TIME}
    for phase in range(screen.PHASES):
        waves[f"v({screen.clock_node(phase)})"] = clock(phase, vdd)
    for cell in screen.SCREENED:
        for true, _ in screen.model(cell).pairs:
            y, yb = screen.driver_nets(cell, true)
            waves[f"v({y})"], waves[f"v({yb})"] = stage(screen.DRIVER_PHASE, screen.data(true), vdd)
        bits = screen.expected(cell)
        for load in screen.LOADS:
            for nets, phase in ((screen.cell_nets(cell, load), screen.CELL_PHASE),
                                (screen.receiver_nets(cell, load), screen.RECEIVER_PHASE)):
                waves[f"v({nets[0]})"], waves[f"v({nets[1]})"] = stage(phase, bits, vdd)
    return waves


def lane(waves, cell, load, vdd, **shape):
    y, yb = screen.cell_nets(cell, load)
    waves[f"v({y})"], waves[f"v({yb})"] = stage(screen.CELL_PHASE, screen.expected(cell), vdd, **shape)


def figures(waves, vdd):
    return dict(screen.figures(waves, "", vdd, FREQ))


LIGHT, HEAVY = screen.LOADS


# ------------------------------------------------------------------------
# judge
# ------------------------------------------------------------------------

def test_ideal_pipeline_works_everywhere():
    """Every lane of an ideal run works with a logic-0 level of 0 V."""
    found = figures(ideal(SLOW), SLOW)
    for cell in screen.SCREENED:
        name = screen.key(cell)
        assert found[f"{name}_works"] == 1
        assert found[f"{name}_drivers_works"] == 1
        assert found[f"{name}_receivers_works"] == 1
        assert found[f"{name}_logic0_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("level", [0.15, 0.3])
def test_held_zero_between_works_and_the_end_level_rule_fails(level):
    """At 1.08 V a held 0 at 0.15 V or 0.3 V is above 0.108 V and below 0.324 V: Works is 0."""
    waves = ideal(SLOW)
    lane(waves, "wa_pal2nf_buf_1", HEAVY, SLOW, zero=lambda pulse: np.full_like(pulse, level))
    found = figures(waves, SLOW)
    assert found["pal2nf_buf_1_heavy_works"] == 0
    assert found["pal2nf_buf_1_works"] == 0
    assert found["pal2nf_buf_1_heavy_hold0_v"] == pytest.approx(level, abs=1e-3)
    assert found["pal2nf_buf_1_light_works"] == 1


def drooping(share):
    """Droop and Works of a multiplexer lane whose held 1 is (1 - share) of PCy."""
    waves = ideal(SLOW)
    lane(waves, "wa_pal2n_mux2", LIGHT, SLOW, one=lambda pulse: (1 - share) * pulse)
    found = figures(waves, SLOW)
    return found["pal2n_mux2_light_droop_v"], found["pal2n_mux2_works"]


@pytest.mark.parametrize("share, works", [(0.0, 1), (0.099, 1), (0.101, 0), (0.15, 0)])
def test_lossless_one_against_a_drooping_one(share, works):
    """A held 1 at (1 - share) of PCy lags it by share of vdd at the peak."""
    droop, found = drooping(share)
    assert droop == pytest.approx(share * SLOW, abs=1e-4)
    assert found == works


def test_planted_droop_limit_is_caught(tmp_path):
    """A droop limit of 0.14 vdd lets a lag of 0.101 vdd work."""
    top = patched_copy(tmp_path, "levels_droop_limit_raised.patch")
    assert in_copy(top, drooping, 0.101)[1] == 1


@pytest.mark.parametrize("worse", [LIGHT, HEAVY])
def test_worse_lane_is_taken_in_both_orders(worse):
    """Lanes with held 0s of 0.05 V and 0.2 V give logic0 0.2 V and Works 0, whichever is worse."""
    waves = ideal(SLOW)
    for load in screen.LOADS:
        level = 0.2 if load == worse else 0.05
        lane(waves, "wa_pal2n_buf", load, SLOW, zero=lambda pulse, level=level: np.full_like(pulse, level))
    found = figures(waves, SLOW)
    assert found["pal2n_buf_logic0_v"] == pytest.approx(0.2, abs=1e-3)
    assert found["pal2n_buf_works"] == 0
    assert found[f"pal2n_buf_{worse.key}_works"] == 0
    other = HEAVY if worse == LIGHT else LIGHT
    assert found[f"pal2n_buf_{other.key}_works"] == 1


def test_wrong_bit_fails():
    """A lane that keeps the old state in one cycle fails Works."""
    waves = ideal(SLOW)
    bits = list(screen.expected("wa_pal2nb_buf"))
    bits[6] = 1 - bits[6]
    y, yb = screen.cell_nets("wa_pal2nb_buf", LIGHT)
    waves[f"v({y})"], waves[f"v({yb})"] = stage(screen.CELL_PHASE, bits, SLOW)
    assert figures(waves, SLOW)["pal2nb_buf_works"] == 0


def test_failing_driver_is_reported():
    """A driver that droops by 0.15 vdd shows in drivers_works, not in the cell's own Works."""
    waves = ideal(SLOW)
    y, yb = screen.driver_nets("wa_pal2nf_mux2", "S")
    waves[f"v({y})"], waves[f"v({yb})"] = stage(screen.DRIVER_PHASE, screen.data("S"), SLOW,
                                                one=lambda pulse: 0.85 * pulse)
    found = figures(waves, SLOW)
    assert found["pal2nf_mux2_drivers_works"] == 0
    assert found["pal2nf_mux2_works"] == 1


@pytest.mark.parametrize("case", ["missing", "nan", "short"])
def test_broken_waves_fail(case):
    """A missing vector, a nan or a short wave raises."""
    waves = ideal(SLOW)
    y, _ = screen.cell_nets("wa_pal2n_buf", HEAVY)
    if case == "missing":
        del waves[f"v({y})"]
    elif case == "nan":
        waves[f"v({y})"][200] = np.nan
    else:
        waves[f"v({y})"] = waves[f"v({y})"][:-1]
    with pytest.raises((RawError, LevelError)):
        figures(waves, SLOW)


# ------------------------------------------------------------------------
# raw file of a run
# ------------------------------------------------------------------------

def write_raw(path, waves, drop=0):
    names = list(waves)
    header = ["Title: screen", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {TIME.size}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    values = np.column_stack([waves[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + values[:len(values) - drop])


def run_folder(monkeypatch, tmp_path):
    (tmp_path / "run.log").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SLOW))
    monkeypatch.setenv("SIGNOFF_FREQ", str(FREQ))


def test_whole_raw_file_is_judged(monkeypatch, tmp_path, capsys):
    """An ideal run written as a binary raw file prints Works 1 for every cell."""
    run_folder(monkeypatch, tmp_path)
    write_raw(tmp_path / screen.RAW, ideal(SLOW))
    assert post.main(["screen"]) == 0
    printed = capsys.readouterr().out
    for cell in screen.SCREENED:
        assert f"{screen.key(cell)}_works = 1\n" in printed


@pytest.mark.parametrize("drop", [None, 8])
def test_missing_or_truncated_raw_fails(monkeypatch, tmp_path, drop):
    """No screen.raw, or one a value short, raises RawError and exits 1."""
    run_folder(monkeypatch, tmp_path)
    if drop is not None:
        write_raw(tmp_path / screen.RAW, ideal(SLOW), drop)
    with pytest.raises(RawError):
        post.run_figures("screen", tmp_path, SLOW, FREQ)
    assert post.main(["screen"]) == 1


# ------------------------------------------------------------------------
# data and deck
# ------------------------------------------------------------------------

def test_data_covers_every_history_and_state():
    """A and the multiplexer's Y take all eight three-bit histories, and the mux all eight states."""
    assert len(screen.coverage(screen.data("A"))) == 8
    for cell in ("wa_pal2n_mux2", "wa_pal2nf_mux2"):
        assert len(screen.states(cell)) == 8
        assert len(screen.coverage(screen.expected(cell))) == 8


def test_data_that_misses_a_state_is_seen(monkeypatch):
    """S held high over the judged cycles leaves four of eight states."""
    held = screen.DATA["S"][:screen.SETTLE] + (1,) * screen.CYCLES
    monkeypatch.setitem(screen.DATA, "S", held)
    assert len(screen.states("wa_pal2n_mux2")) == 4


@pytest.mark.parametrize("bits", [(0, 1), (0, 1) * 8])
def test_data_of_the_wrong_length_fails(monkeypatch, bits):
    monkeypatch.setitem(screen.DATA, "A", bits)
    with pytest.raises(screen.ScreenError):
        screen.expected("wa_pal2n_buf")


@pytest.fixture(scope="module")
def deck():
    return screen.deck()


def cards(deck, pattern):
    return [line for line in deck.splitlines() if re.match(pattern, line)]


def instances(deck):
    found = {}
    for line in cards(deck, r"X"):
        fields = line.split()
        found[fields[0][1:]] = (fields[-1], dict(zip([pin for pin, _ in CELLS[fields[-1]].pins],
                                                     fields[1:-1])))
    return found


def test_every_cell_sits_between_a_driver_and_a_receiver(deck):
    """Each lane's inputs come from drivers on PC0, its clock is PC1 and its receiver's PC2."""
    found = instances(deck)
    for cell in screen.SCREENED:
        name = screen.key(cell)
        for load in screen.LOADS:
            kind, nets = found[f"{name}_{load.key}"]
            assert kind == cell and nets["PCy"] == "pc1"
            for true, complement in screen.model(cell).pairs:
                driver, driven = found[f"{name}_{true.lower()}_driver"]
                assert driver == screen.DRIVER and driven["PCy"] == "pc0"
                assert (nets[true], nets[complement]) == (driven["Y"], driven["YB"])
            receiver, received = found[f"{name}_{load.key}_receiver"]
            assert receiver == screen.RECEIVER and received["PCy"] == "pc2"
            assert (received["A"], received["AB"]) == (nets["Y"], nets["YB"])


def test_feedback_comes_from_the_next_phase(deck):
    """Drivers take Z from their PAL-2NB stage on PC1, the feedback buffer from its receiver."""
    found = instances(deck)
    for name, (kind, nets) in found.items():
        if kind != "wa_pal2nf_buf_1":
            continue
        followers = [other for other, (_, pins) in found.items()
                     if pins.get("A") == nets["Y"] and pins["Y"] == nets["Z"]]
        assert followers, name
        assert found[followers[0]][0] == "wa_pal2nb_buf"
    _, mux = found["pal2nf_mux2_heavy"]
    assert mux["PCz"] == "pc2"


def test_loads_sit_on_both_outputs(deck):
    for cell in screen.SCREENED:
        for load in screen.LOADS:
            for net in screen.cell_nets(cell, load):
                line, = cards(deck, rf"C\S+ {net} 0 ")
                assert line.split()[-1] == load.capacitance


def test_committed_deck_is_generated(deck):
    """benches/screen.sp is screen.deck() to the byte."""
    assert (ROOT / "benches" / "screen.sp").read_text() == deck


# ------------------------------------------------------------------------
# highest clock in static timing
# ------------------------------------------------------------------------

PERIOD_GROUP = """      timing () {
        related_pin : "PCy";
        timing_type : minimum_period;
        rise_constraint (scalar) {
          values ("20");
        }
        fall_constraint (scalar) {
          values ("20");
        }
      }
"""

NETLIST = """module top (a, ab, pc, y, yb);
  input a, ab, pc;
  output y, yb;
  wa_pal2n_buf stage (.A(a), .AB(ab), .PCy(pc), .Y(y), .YB(yb));
endmodule
"""

SCRIPT = """read_liberty walc.lib
read_verilog top.v
link_design top
create_clock -name pc -period 10 [get_ports pc]
report_check_types -min_period -verbose
"""


@pytest.mark.xfail(strict=True, reason="listed miss: OpenSTA skips the minimum_period check "
                                       "of PCy, which also drives Y and YB by combinational_fall")
def test_highest_clock_is_checked_by_static_timing(tmp_path):
    """A 20 ns minimum_period on PCy of wa_pal2n_buf, clocked at 10 ns, is reported as violated."""
    if not shutil.which("sta"):
        pytest.fail("sta is not installed")
    text = (ROOT / "lib" / "walc_slow_1p08V_m40C.lib").read_text()
    cell = text.index("cell (wa_pal2n_buf)")
    pin = text.index("pin (PCy)", cell)
    close = text.index("    }\n", pin)
    (tmp_path / "walc.lib").write_text(text[:close] + PERIOD_GROUP + text[close:])
    (tmp_path / "top.v").write_text(NETLIST)
    (tmp_path / "check.tcl").write_text(SCRIPT)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "check.tcl"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Error" not in result.stdout + result.stderr
    assert "VIOLATED" in result.stdout


# ------------------------------------------------------------------------
# time step of the screen
# ------------------------------------------------------------------------

STEP_CELL    = "wa_pal2nf_buf_1"
STEP_CORNER  = "typ_1p20V_25C"
STEP_FREQ    = 100e6
FINE_DIVISOR = 1000
FINE_OPTIONS = ".options method=gear reltol=1e-4"
STEP_BOUND   = 2e-3
LEVELS       = ("logic0", "hold0", "idle", "droop")


def lane_figures(folder, fine=False):
    """Figures of the lane of wa_pal2nf_buf_1 at the deck's settings or the fine ones."""
    folder = Path(folder)
    netlist = netlists(folder, (STEP_CELL, screen.DRIVER, screen.FEEDBACK, screen.RECEIVER))

    # the header's options give way to the deck's, and the deck's title line goes
    if fine:
        bench = screen.deck(cells=(STEP_CELL,), divisor=FINE_DIVISOR, options=FINE_OPTIONS)
    else:
        bench = screen.deck(cells=(STEP_CELL,))
    header = spice.header("one lane of the screen", STEP_CORNER, netlist).replace(spice.OPTIONS, "")
    spice.run("\n".join([header, f".param freq={STEP_FREQ}"] + bench.splitlines()[1:]) + "\n",
              folder)

    vdd = spice.corner(STEP_CORNER).vdd
    waves = read_raw(folder / screen.RAW)
    return dict(screen.cell_figures(waves, STEP_CELL, vdd, 1 / STEP_FREQ))


def step_changes(coarse, fine):
    """Works figures that differ, and the largest level difference in V."""
    name = screen.key(STEP_CELL)
    works = [figure for figure in coarse
             if figure.endswith("works") and coarse[figure] != fine[figure]]
    largest = max(abs(coarse[f"{name}_{load.key}_{level}_v"] - fine[f"{name}_{load.key}_{level}_v"])
                  for load in screen.LOADS for level in LEVELS)
    return works, largest


@pytest.fixture(scope="module")
def fine_lane(tmp_path_factory):
    return lane_figures(tmp_path_factory.mktemp("fine"), fine=True)


def test_time_step_holds_the_lane(tmp_path, fine_lane):
    """The deck's settings against reltol 1e-4 at T/1000: Works equal, every level within 2 mV."""
    coarse = lane_figures(tmp_path)
    works, largest = step_changes(coarse, fine_lane)
    assert not works, f"Works differs in {', '.join(works)}"
    assert largest < STEP_BOUND, f"a level moved by {largest * 1e3:.2f} mV"


def test_planted_coarse_step_is_caught(tmp_path, fine_lane):
    """A largest step of T/50 moves a level of the lane by 2 mV or more."""
    top = patched_copy(tmp_path, "screen_coarse_step.patch")
    works, largest = step_changes(in_copy(top, lane_figures, tmp_path / "run"), fine_lane)
    assert works or largest >= STEP_BOUND, f"the largest level moved by {largest * 1e3:.2f} mV"
