# ------------------------------------------------------------------------
# test_bench.py  Bench energy, levels, chain deck and figures
# ------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from test_characterise import netlists
from walc import chain, kit, post, spice
from walc.cells import CELLS
from walc.energy import (AGREEMENT_FLOOR, EnergyError, agreement, composite, equal_widths,
                         measures, source_energy, trapezoid)
from walc.levels import LevelError, stage_levels
from walc.post import PostError
from walc.raw import RawError, read_raw

ROOT    = Path(__file__).parent.parent
TYPICAL = "typ_1p20V_25C"
VDD     = 1.2


# ------------------------------------------------------------------------
# integration rules
# ------------------------------------------------------------------------

def rc_current(time, amplitude, frequency, resistance, capacitance):
    """Steady-state current of a series R-C on a sine source, and its lead angle."""
    omega = 2 * np.pi * frequency
    impedance = math.hypot(resistance, 1 / (omega * capacitance))
    lead = math.atan(1 / (omega * resistance * capacitance))
    return amplitude / impedance * np.sin(omega * time + lead), amplitude / impedance, lead


def dyadic_grid(period, periods, seed=7):
    """Runs of equal steps of period/256 to period/1024, and an odd point every 37 steps."""
    random = np.random.default_rng(seed)
    end = periods * 1024
    ticks = [0]
    while ticks[-1] < end:
        step = int(random.choice([1, 2, 4]))
        ticks += [ticks[-1] + step * k for k in range(1, int(random.integers(2, 12)))]
    ticks = np.array([tick for tick in ticks if tick < end] + [end], dtype=float)
    odd = ticks[5:-5:37] + 0.37
    return np.unique(np.concatenate((ticks, odd))) * period / 1024


def test_sine_rc_energy_matches_closed_form():
    """Drawn, returned and dissipated energy of a sine on a series R-C over three periods, to 0.1%."""
    amplitude, resistance, capacitance = 1.2, 1e3, 0.5e-12
    periods = 3

    # A period of 2^-27 s keeps every grid time exact, so that equal steps
    # are equal to the bit and the Simpson rules are taken.
    frequency = 2.0 ** 27
    period = 1 / frequency
    time = dyadic_grid(period, 5)
    load, peak, lead = rc_current(time, amplitude, frequency, resistance, capacitance)
    voltage = amplitude * np.sin(2 * np.pi * frequency * time)
    start, stop = period, (1 + periods) * period

    # p = V I0 sin(wt) sin(wt + lead) is negative for a span of lead twice a period
    omega = 2 * np.pi * frequency
    returned = periods * amplitude * peak / omega * (math.sin(lead) - lead * math.cos(lead))
    dissipated = periods * peak ** 2 / 2 * resistance * period
    drawn = dissipated + returned

    found = source_energy(time, voltage, -load, start, stop)
    assert found[0] == pytest.approx(drawn, rel=1e-3)
    assert found[1] == pytest.approx(returned, rel=1e-3)
    assert found[0] - found[1] == pytest.approx(dissipated, rel=1e-3)
    assert returned > 0.2 * drawn

    swapped = source_energy(time, voltage, load, start, stop)
    assert swapped == pytest.approx((returned, drawn), rel=1e-3)


def test_composite_against_trapezoid_and_exact():
    """Simpson and trapezoid both near e - 1 on exp with equal steps; 4/3 and 1 on a spike."""
    time = np.arange(33) / 32
    exact = math.e - 1
    assert composite(np.exp(time), time) == pytest.approx(exact, rel=1e-7)
    assert trapezoid(np.exp(time), time) == pytest.approx(exact, rel=1e-3)
    assert trapezoid(np.exp(time), time) != pytest.approx(exact, rel=1e-6)

    spike = np.array([0.0, 1.0, 0.0])
    assert composite(spike, np.array([0.0, 1.0, 2.0])) == pytest.approx(4 / 3)
    assert trapezoid(spike, np.array([0.0, 1.0, 2.0])) == pytest.approx(1.0)

    # unequal steps fall back on the trapezoid rule
    assert composite(spike, np.array([0.0, 1.0, 2.5])) == pytest.approx(1.25)


def test_equal_widths_within_100_ulps():
    """Widths 1 ulp apart are equal, 1000 ulps apart are not."""
    width = 1e-11
    bits = np.array([width], dtype=np.float64).view(np.int64)
    far = float((bits + 1000).view(np.float64)[0])
    assert equal_widths(width, float(np.nextafter(width, 1.0)))
    assert not equal_widths(width, far)
    assert not equal_widths(far, width)


# ------------------------------------------------------------------------
# agreement of two integrations
# ------------------------------------------------------------------------

EQUAL = {"pc1": (2.0, 1.0), "vdd1": (1.0, 0.0)}


def test_equal_integrations_agree():
    """Two equal integrations differ by 0%."""
    assert agreement(EQUAL, dict(EQUAL))[0] == 0.0


@pytest.mark.parametrize("order", [0, 1])
def test_agreement_takes_the_larger_difference(order):
    """A 3% drawn difference on one source beats 1% on the other, either source, either side."""
    sources = ("pc1", "vdd1") if order else ("vdd1", "pc1")
    first = {"pc1": (2.0, 1.0), "vdd1": (2.0, 1.0)}
    second = dict(first)
    second[sources[0]] = (2.0 * 1.03, 1.0)
    second[sources[1]] = (2.0 * 1.01, 1.0)
    for one, other in ((first, second), (second, first)):
        percent, what = agreement(one, other)
        assert percent == pytest.approx(100 * 0.03 / 1.03)
        assert what == f"{sources[0]} drawn"


def test_agreement_reports_a_total():
    """Dissipation 0.02 against 0.04 is worse than each figure's 1% or 3%."""
    first = {"pc1": (1.00, 0.98)}
    second = {"pc1": (1.01, 0.97)}
    percent, what = agreement(first, second, [("n", ["pc1"])])
    assert what == "n total"
    assert percent == pytest.approx(50.0)


def test_small_figure_is_compared_against_the_floor():
    """A returned 1e-9 against 3e-9 is 2e-9 over the floor, not 67%."""
    first = {"pc1": (2.0, 1.0), "vdd1": (1.0, 1e-9)}
    second = {"pc1": (2.0, 1.0), "vdd1": (1.0, 3e-9)}
    floor = AGREEMENT_FLOOR * 4.0
    for one, other in ((first, second), (second, first)):
        percent, what = agreement(one, other)
        assert what == "vdd1 returned"
        assert percent == pytest.approx(100 * 2e-9 / floor)


@pytest.mark.parametrize("first, second", [(EQUAL, {"pc1": (2.0, 1.0)}),
                                           ({"pc1": (2.0, 1.0)}, EQUAL), ({}, {})])
def test_missing_sources_fail(first, second):
    """A source on one side only, or none on either, is an error."""
    with pytest.raises(EnergyError):
        agreement(first, second)


# ------------------------------------------------------------------------
# .meas lines
# ------------------------------------------------------------------------

LOG = """
m_n_pc1_drawn       =   3.16960e-14 from=  4.50000e-08 to=  1.25000e-07
m_n_pc1_returned    =   2.71000e-15 from=  4.50000e-08 to=  1.25000e-07
other_drawn         =   1.00000e-14 from=  4.50000e-08 to=  1.25000e-07
"""


def test_measures_are_read():
    """Values of the m_ lines only, by lower-case name."""
    assert measures(LOG.replace("m_n_pc1_returned", "M_N_PC1_RETURNED"), "m_") == {
        "m_n_pc1_drawn": 3.16960e-14, "m_n_pc1_returned": 2.71000e-15}


@pytest.mark.parametrize("value", ["3.16.960e-14", "1e999"])
def test_garbled_measure_fails(value):
    """A value that is no float, or is infinite, is an error."""
    with pytest.raises(EnergyError):
        measures(LOG.replace("3.16960e-14", value), "m_")


def test_failed_measure_fails():
    """A .meas that ngspice reports as failed is an error naming it."""
    with pytest.raises(EnergyError, match="m_x_drawn"):
        measures(LOG + "m_x_drawn = failed\n", "m_")


# as ngspice-45 prints a window outside the run and a failed integ
UNREAD = [
    "m_x_drawn           =   nan from=  4.50000e-08 to=  1.25000e-07",
    "m_x_drawn           =   3.16x60e-14 from=  4.50000e-08 to=  1.25000e-07",
    "m_x_drawn           =   0.00000e+00 from=  nan to=  1.00000e-06",
    " .meas tran m_x_drawn integ v(nonode) from=1e-7 to=9e-7 failed!",
]


@pytest.mark.parametrize("line", UNREAD)
def test_unreadable_measure_fails(line):
    """A nan or garbled value, a nan window or a failed integ is an error, not a value or no line."""
    with pytest.raises(EnergyError):
        measures(LOG + line + "\n", "m_")


# ------------------------------------------------------------------------
# stage levels
# ------------------------------------------------------------------------

PERIOD = 100e-9
TIME   = np.linspace(0, 6 * PERIOD, 6 * 960 + 1)


def clock_wave(offset=0.0):
    return VDD / 2 * (1 - np.cos(2 * np.pi * (TIME - offset) / PERIOD))


def held(bits, offset, one, zero):
    """Y and YB of a stage: the held 1 is one(phase, clock), the held 0 zero(phase)."""
    clock = clock_wave(offset)
    cycle = np.floor((TIME - offset) / PERIOD).astype(int)
    phase = (TIME - offset) / PERIOD - cycle
    bit = np.array([bits[c] if 0 <= c < len(bits) and bits[c] is not None else 0 for c in cycle])
    high, low = one(phase, clock), zero(phase)
    return np.where(bit == 1, high, low), np.where(bit == 1, low, high)


def follows(phase, clock):
    return clock


def grounded(phase):
    return np.zeros_like(phase)


BITS = [None, 1, 0, 1, 0]


def levels(y, yb, offset=0.0, bits=BITS):
    return stage_levels(TIME, clock_wave(offset), y, yb, bits, VDD, PERIOD, offset)


def test_lossless_stage_works():
    """A stage whose 1 follows its clock and whose 0 stays at ground, one quarter late."""
    offset = PERIOD / 4
    found = levels(*held(BITS, offset, follows, grounded), offset)
    assert found.works == 1
    assert found.logic0 == pytest.approx(0.0, abs=1e-9)
    assert found.droop == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("share, works", [(0.15, 0), (0.05, 1)])
def test_drooping_one(share, works):
    """A held 1 at (1 - share) of its clock lags it by share of vdd at the peak."""
    found = levels(*held(BITS, 0.0, lambda phase, clock: (1 - share) * clock, grounded))
    assert found.droop == pytest.approx(share * VDD, rel=1e-3)
    assert found.works == works


def test_third_state_decays_before_the_hold():
    """A 0.3 V plateau at the clock minimum sets logic0 and idle, not hold0."""
    plateau = lambda phase: np.interp(phase, [0, 0.1, 0.3, 0.7, 0.9, 1], [0.3, 0.3, 0, 0, 0.3, 0.3])
    found = levels(*held(BITS, 0.0, lambda phase, clock: np.maximum(clock, plateau(phase)), plateau))
    assert found.logic0 == pytest.approx(0.3, abs=1e-3)
    assert found.idle == pytest.approx(0.3, abs=1e-3)
    assert found.hold0 == pytest.approx(0.0, abs=1e-3)
    assert found.works == 1


@pytest.mark.parametrize("phase, hold0, logic0", [(0.36, 0.0, 0.2), (0.39, 0.2, 0.2),
                                                  (0.61, 0.2, 0.2), (0.64, 0.0, 0.0)])
def test_hold_window_is_three_to_five_eighths(phase, hold0, logic0):
    """A 0.2 V blip on a held 0 counts in hold0 inside 3/8 to 5/8 only, in logic0 up to 5/8."""
    blip = lambda at: np.interp(at, phase + np.array([-0.01, -0.005, 0.005, 0.01]), [0, 0.2, 0.2, 0])
    found = levels(*held(BITS, 0.0, follows, blip))
    assert found.hold0 == pytest.approx(hold0, abs=1e-3)
    assert found.logic0 == pytest.approx(logic0, abs=1e-3)


@pytest.mark.parametrize("level, works", [(0.121, 0), (0.119, 1)])
def test_held_zero_either_side_of_a_tenth_of_vdd(level, works):
    """A held 0 sitting at level reads back within 1 mV."""
    found = levels(*held(BITS, 0.0, follows, lambda phase: np.full_like(phase, level)))
    assert found.logic0 == pytest.approx(level, abs=1e-3)
    assert found.hold0 == pytest.approx(level, abs=1e-3)
    assert found.works == works


@pytest.mark.parametrize("higher", ["y", "yb"])
def test_worst_output_is_taken_in_both_orders(higher):
    """The held 0 and the droop of Y and YB differ, and the larger of each is taken."""
    y_zero, yb_zero = (0.05, 0.02) if higher == "y" else (0.02, 0.05)
    y_lag, yb_lag = (0.02, 0.06) if higher == "y" else (0.06, 0.02)
    y, _ = held(BITS, 0.0, lambda phase, clock: (1 - y_lag) * clock,
                lambda phase: np.full_like(phase, y_zero))
    _, yb = held(BITS, 0.0, lambda phase, clock: (1 - yb_lag) * clock,
                 lambda phase: np.full_like(phase, yb_zero))
    found = levels(y, yb)
    assert found.hold0 == pytest.approx(0.05, abs=1e-3)
    assert found.droop == pytest.approx(0.06 * VDD, rel=1e-3)


def broken(case):
    y, yb = held(BITS, 0.0, follows, grounded)
    bits = {"none judged": [None, None], "bit 2": [None, 2], "bit 0.5": [None, 0.5],
            "past the end": BITS + [1, 0]}.get(case, BITS)
    if case == "nan":
        y[100] = np.nan
    if case == "short":
        yb = yb[:-1]
    return y, yb, bits


@pytest.mark.parametrize("case", ["none judged", "bit 2", "bit 0.5", "past the end", "nan", "short"])
def test_broken_levels_fail(case):
    """No judged cycle, a bit not 0 or 1, a cycle past the run, a nan or a short wave."""
    y, yb, bits = broken(case)
    with pytest.raises(LevelError):
        levels(y, yb, bits=bits)


# ------------------------------------------------------------------------
# figures of a run
# ------------------------------------------------------------------------

TINY = """Title: * tiny bench
Date: today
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
\t1.200000000000000e+00
 2\t2.000000000000000e-09
\t6.000000000000000e-01
"""


def tiny_bench(monkeypatch, tmp_path, figure):
    (tmp_path / "tiny.raw").write_text(TINY)
    (tmp_path / "run.log").write_text("")
    monkeypatch.setitem(post.BENCHES, "tiny", ("tiny.raw", figure))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_FREQ", "1e7")


def peak(waves, log, vdd, freq):
    return [("peak_v", float(waves["v(y)"].max()))]


def test_tiny_bench_prints_its_figure(monkeypatch, tmp_path, capsys):
    """The peak of a three-point ASCII raw file, 1.2 V."""
    tiny_bench(monkeypatch, tmp_path, peak)
    assert post.main(["tiny"]) == 0
    assert capsys.readouterr().out == "peak_v = 1.2\n"


@pytest.mark.parametrize("figure", [lambda *run: [], lambda *run: [("peak_v", math.nan)]])
def test_bench_without_a_figure_fails(monkeypatch, tmp_path, figure):
    """No figure, or a nan figure, raises and exits 1."""
    tiny_bench(monkeypatch, tmp_path, figure)
    with pytest.raises(PostError):
        post.run_figures("tiny", tmp_path, 1.2, 1e7)
    assert post.main(["tiny"]) == 1


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_FREQ", "SIGNOFF_VDD"])
def test_unset_setting_fails(monkeypatch, tmp_path, name):
    """Each sign-off setting left unset exits 1."""
    tiny_bench(monkeypatch, tmp_path, peak)
    monkeypatch.delenv(name)
    assert post.main(["tiny"]) == 1


def test_unknown_bench_fails(monkeypatch, tmp_path):
    """A bench name not in BENCHES raises and exits 1."""
    tiny_bench(monkeypatch, tmp_path, peak)
    with pytest.raises(PostError, match="nobench"):
        post.run_figures("nobench", tmp_path, 1.2, 1e7)
    assert post.main(["nobench"]) == 1


@pytest.mark.parametrize("drop", [None, 8])
def test_missing_or_truncated_raw_fails(monkeypatch, tmp_path, drop):
    """No chain.raw, or a binary one a value short, raises RawError and exits 1."""
    tiny_bench(monkeypatch, tmp_path, peak)
    if drop is not None:
        header = TINY[:TINY.index("Values:")] + "Binary:\n"
        values = np.arange(6, dtype="<f8").tobytes()
        (tmp_path / chain.RAW).write_bytes(header.encode() + values[:-drop])
    with pytest.raises(RawError):
        post.run_figures("chain", tmp_path, 1.2, 1e7)
    assert post.main(["chain"]) == 1


# ------------------------------------------------------------------------
# chain deck
# ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def deck():
    return chain.deck()


def cards(deck, pattern):
    return [line for line in deck.splitlines() if re.match(pattern, line)]


def test_deck_has_a_title_options_and_run(deck):
    """Title first, the bench's options and a .tran of 13 periods at period/1000."""
    first = deck.splitlines()[0]
    assert first.strip() and first[0] not in "*.+"
    options, = cards(deck, r"\.options ")
    assert {"reltol=1e-4", "method=gear"} <= set(options.split()[1:])
    assert cards(deck, r"\.tran ") == [".tran {period/1000} {13*period} 0 {period/1000}"]


def test_deck_has_a_clock_and_supply_per_stage(deck):
    """One SIN clock of phase -90 - 90 ((k-1) % 4) and one VDD source per stage."""
    for form in chain.FORMS:
        clocks = cards(deck, rf"V{form.key}_pc\d+ ")
        assert len(clocks) == len(form.stages)
        assert len(cards(deck, rf"V{form.key}_vdd\d+ ")) == len(form.stages)
        for stage in range(1, len(form.stages) + 1):
            line, = cards(deck, rf"V{form.key}_pc{stage} ")
            assert re.search(rf"SIN\(.* {-90 - 90 * ((stage - 1) % 4)}\)$", line), line
    assert len(cards(deck, r"Vcmos_vdd\d+ ")) == chain.STAGES


def test_deck_measures_every_source(deck):
    """A drawn and a returned .meas for each source, and no other."""
    names = {f"m_{source.name}_{kind}" for group in chain.all_sources().values()
             for source in group for kind in ("drawn", "returned")}
    assert sorted(line.split()[2] for line in cards(deck, r"\.meas ")) == sorted(names)


def test_feedback_stage_drives_the_sixth(deck):
    """PAL-2NF2 stage 5's Z and ZB are stage 6's Y and YB."""
    def nets(stage):
        fields = cards(deck, rf"Xnf2_{stage} ")[0].split()
        return dict(zip([pin for pin, _ in CELLS[fields[-1]].pins], fields[1:-1]))

    assert (nets(5)["Z"], nets(5)["ZB"]) == (nets(6)["Y"], nets(6)["YB"])


def test_committed_deck_is_generated(deck):
    """benches/chain.sp is chain.deck() to the byte."""
    assert (ROOT / "benches" / "chain.sp").read_text() == deck


# ------------------------------------------------------------------------
# CMOS chain against a hand calculation
# ------------------------------------------------------------------------

FREQ      = 10e6
LOAD      = 20e-15
LOW, HIGH = 0.67, 1.5


def kit_file(*parts):
    path = kit.kit_root().joinpath("libs.ref", "sg13g2_stdcell", *parts)
    if not path.is_file():
        pytest.fail(f"{path.name} is not in the kit under PDK_ROOT")
    return path


def buffer_netlist():
    path = ROOT / "build" / "extracted" / f"{chain.CMOS_CELL}.spice"
    if not path.is_file():
        if not shutil.which("signoff"):
            pytest.fail("signoff is not on the PATH to extract the kit buffer")
        result = subprocess.run(["signoff", "extract", "signoff/walc.toml", chain.CMOS_CELL],
                                cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0 or not path.is_file():
            pytest.fail(f"signoff extract of {chain.CMOS_CELL} failed: {result.stderr[-1000:]}")
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the PATH")
    return path


def pin_capacitance(cell, pin):
    text = kit_file("lib", "sg13g2_stdcell_typ_1p20V_25C.lib").read_text()
    found = re.search(rf"cell \({cell}\)\s*{{(?:(?!\bcell \().)*?pin \({pin}\)\s*{{[^}}]*?"
                      r"\bcapacitance : ([\d.]+);", text, re.S)
    if not found:
        pytest.fail(f"no capacitance of {cell} pin {pin} in the kit Liberty")
    return float(found.group(1)) * 1e-12


def devices(cell):
    """(drain, gate, source, width in m) of each transistor of a kit cell's CDL."""
    text = kit_file("cdl", "sg13g2_stdcell.cdl").read_text()
    body = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", text, re.S | re.M | re.I)
    if not body:
        pytest.fail(f"no {cell} in the kit CDL")
    found = []
    for line in re.findall(r"^M\S* .*$", body.group(0), re.M):
        fields = line.split()
        width = re.search(r"\bw=([\d.]+)(u|n)", line)
        if not width:
            pytest.fail(f"no width on {fields[0]} of {cell} in the kit CDL")
        found.append((*fields[1:4], float(width.group(1)) * {"u": 1e-6, "n": 1e-9}[width.group(2)]))
    return found


def wiring(netlist):
    """Extracted wiring capacitance of the buffer, but the one between its rails."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Cw") and {fields[1], fields[2]} != {"VDD", "VSS"}:
            total += float(fields[3])
    return total


def hand_energy(netlist, load):
    """Half C V^2 of every node of five buffers, each node toggling once a cycle."""
    pin = pin_capacitance(chain.CMOS_CELL, "A")
    found = devices(chain.CMOS_CELL)

    # The kit's pin A capacitance over the widths of the two gates on A gives
    # one capacitance per micron of width; it stands in for the gate and the
    # junction capacitance alike.
    per_width = pin / sum(width for _, gate, _, width in found if gate == "A")
    internal = sum(width for drain, gate, _, width in found if "net1" in (drain, gate))
    output = sum(width for drain, _, _, width in found if drain == "X")
    own = per_width * (internal + output) + wiring(netlist)

    switched = chain.STAGES * own + (chain.STAGES - 1) * pin + load
    return 0.5 * switched * VDD ** 2


def dissipation_per_cycle(raw, sources, freq):
    """Drawn less returned energy of the sources, per cycle of the judged window."""
    waves = read_raw(raw)
    start = chain.ENERGY_START / freq
    stop = (chain.ENERGY_START + chain.CYCLES) / freq
    total = 0.0
    for source in sources:
        drawn, returned = source_energy(waves["time"], waves[f"v({source.node})"],
                                        waves[f"i({source.element.lower()})"], start, stop)
        total += drawn - returned
    return total / chain.CYCLES


def simulated_energy(netlist, folder):
    bench = chain.deck().splitlines()
    parameters, = [line for line in bench if line.startswith(".param period")]
    options, = [line for line in bench if line.startswith(".options")]
    header = spice.header("five sg13g2_buf_1 at 10 MHz", TYPICAL, netlist)
    assert spice.OPTIONS in header
    sources = chain.cmos_sources()
    vectors = " ".join(f"v({source.node}) i({source.element})" for source in sources)
    deck = "\n".join([header.replace(spice.OPTIONS, options), f".param freq={FREQ}", parameters,
                      *chain.cmos_lines(),
                      f".tran {{period/1000}} {{{chain.PERIODS}*period}} 0 {{period/1000}}",
                      ".control", "run", f"write cmos.raw {vectors}", "quit", ".endc", ".end", ""])
    spice.run(deck, folder)

    return dissipation_per_cycle(folder / "cmos.raw", sources, FREQ)


def test_cmos_chain_energy_against_hand_calculation(tmp_path):
    """Simulated energy per cycle of five buffers and 20 fF within 0.67 to 1.5 of half C V^2."""
    netlist = buffer_netlist()
    hand = hand_energy(netlist, LOAD)
    simulated = simulated_energy(netlist, tmp_path)
    within = lambda estimate: LOW <= simulated / estimate <= HIGH
    message = f"simulated {simulated * 1e15:.2f} fJ, hand {hand * 1e15:.2f} fJ per cycle"
    assert within(hand), message
    assert not within(2 * hand) and not within(hand / 2), message


# ------------------------------------------------------------------------
# time step of the chain bench
# ------------------------------------------------------------------------

STEP_FREQ  = 100e6
STEP_FORM  = chain.Form("t", "three stages", ("wa_pal2n_buf", "wa_pal2nf_buf_1", "wa_pal2nb_buf"))
STEP_BOUND = 0.5


def step_dissipation(folder, divisor):
    """Dissipation per cycle of three extracted stages with a largest step of T/divisor."""
    netlist = netlists(folder, STEP_FORM.stages)

    bench = chain.deck().splitlines()
    parameters, = [line for line in bench if line.startswith(".param period")]
    options, = [line for line in bench if line.startswith(".options")]
    stages = range(1, len(STEP_FORM.stages) + 1)
    sources = [chain.Source(f"t_{kind}{stage}", f"t_{kind}{stage}", kind)
               for stage in stages for kind in ("pc", "vdd")]
    sources += [chain.Source(f"t_{pin}", f"t_{pin}", "input") for pin in ("a", "ab")]
    lines = [spice.header("three stages", TYPICAL, netlist).replace(spice.OPTIONS, options),
             f".param freq={STEP_FREQ}", parameters]
    lines += [chain.clock_line(source, stage) for source, stage in zip(sources[0::2], stages)]
    lines += [f"{source.element} {source.node} 0 {{vdd}}" for source in sources[1:6:2]]
    lines += chain.input_lines("t", "edge")
    lines += [chain.instance(STEP_FORM, stage) for stage in stages]
    vectors = " ".join(f"v({source.node}) i({source.element})" for source in sources)
    lines += [f".tran {{period/{divisor}}} {{{chain.PERIODS}*period}} 0 {{period/{divisor}}}",
              ".control", "run", f"write step.raw {vectors}", "quit", ".endc", ".end", ""]
    spice.run("\n".join(lines), folder)

    return dissipation_per_cycle(folder / "step.raw", sources, STEP_FREQ)


def test_time_step_holds_the_dissipation(tmp_path):
    """Dissipation of three extracted stages at T/1000 within 0.5% of T/2000, 100 MHz."""
    coarse = step_dissipation(tmp_path / "coarse", 1000)
    fine = step_dissipation(tmp_path / "fine", 2000)
    change = 100 * abs(coarse / fine - 1)
    assert change < STEP_BOUND, f"{coarse * 1e15:.4f} fJ at T/1000, {fine * 1e15:.4f} fJ at T/2000"

