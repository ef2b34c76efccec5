# ------------------------------------------------------------------------
# test_figures.py  Figures that sign-off does not simulate again
# ------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from planted import in_copy, patched_copy
from test_characterise import netlist
from walc import characterise, edge, liberty, spice, tables, verilog
from walc.cells import CELLS
from walc.characterise import CLOCK_SLEWS, CONSTRAINT_CLOCK_SLEWS, LOADS, PAIR_SLEWS

ROOT      = Path(__file__).parent.parent
TYPICAL   = "typ_1p20V_25C"
SLOW_COLD = "slow_1p08V_m40C"
MODELLED  = [cell.name for cell in CELLS.values() if cell.model]


def library_file(corner):
    path = ROOT / "lib" / f"walc_{corner}.lib"
    if not path.is_file():
        pytest.fail(f"lib/{path.name} is missing")
    return path


def verilog_file(cell):
    path = ROOT / "verilog" / f"{cell}.v"
    if not path.is_file():
        pytest.fail(f"verilog/{path.name} is missing")
    return path


def job_of(cell, corner, kind, folder):
    path = netlist(cell)
    return characterise.Job(cell, CELLS[cell].model, corner, path,
                            tuple(spice.subckt_ports(path, cell)), kind, Path(folder))


# ------------------------------------------------------------------------
# specify entries read by name
# ------------------------------------------------------------------------

# specify point: 25 MHz edges on PCy and on the pairs, 5 fF
CLOCK_SLEW      = 8.2
LOAD            = 0.005
PAIR_SLEW       = 8.2
CONSTRAINT_SLEW = 8.2

CLOCK_ARC  = re.compile(r"\((posedge|negedge) (\w+) => \((\w+) \+: (.+)\)\) = (\S+);")
DATA_ARC   = re.compile(r"\((\w+) => (\w+)\) = \((\S+), (\S+)\);")
SETUP_HOLD = re.compile(r"\$setuphold \((posedge|negedge) (\w+), (posedge|negedge) (\w+), "
                        r"(\S+), (\S+)\);")

# tables that a specify entry can take
SPECIFIED = ("cell_rise", "cell_fall", "rise_constraint", "fall_constraint")

# arc and table of the other sense, and the arc of the other constraint
SENSES = {("rising_edge", "cell_rise"):        ("combinational_fall", "cell_fall"),
          ("combinational_fall", "cell_fall"): ("rising_edge", "cell_rise"),
          ("combinational", "cell_rise"):      ("combinational", "cell_fall"),
          ("combinational", "cell_fall"):      ("combinational", "cell_rise")}
CONSTRAINTS = {"setup_rising":  "hold_rising",  "hold_rising":  "setup_rising",
               "setup_falling": "hold_falling", "hold_falling": "setup_falling"}

# kind of arc by timing type, and what its two indices hold
FAMILIES = {"rising_edge":   "PCy arc", "combinational_fall": "PCy arc",
            "combinational": "pair arc",
            "setup_rising":  "constraint", "hold_rising":  "constraint",
            "setup_falling": "constraint", "hold_falling": "constraint"}
AXES     = {"PCy arc":    ("PCy slew", "load"),
            "pair arc":   ("pair slew", "load"),
            "constraint": ("pair slew", "PCy slew")}


@dataclass(frozen=True)
class Entry:
    """One value of a specify line and the Liberty entry that its words name."""
    line: str
    pin: str
    related: str
    timing_type: str
    table: str
    first: float
    second: float
    printed: str


def specify_lines(path):
    block = re.compile(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", re.S | re.M)
    found = block.search(Path(path).read_text())
    if not found:
        return []
    return [line.strip() for line in found.group(1).splitlines() if line.strip()]


def named_entries(line):
    """Entries of one specify line by its words; none for a line that is not read."""
    if match := CLOCK_ARC.fullmatch(line):
        clock_edge, clock, output, follows, value = match.groups()
        if clock_edge == "posedge":
            return [Entry(line, output, clock, "rising_edge", "cell_rise", CLOCK_SLEW, LOAD,
                          value)]
        if follows == "1'b0":
            return [Entry(line, output, clock, "combinational_fall", "cell_fall", CLOCK_SLEW,
                          LOAD, value)]
        return []
    if match := DATA_ARC.fullmatch(line):
        pin, output, rise, fall = match.groups()
        return [Entry(line, output, pin, "combinational", "cell_rise", PAIR_SLEW, LOAD, rise),
                Entry(line, output, pin, "combinational", "cell_fall", PAIR_SLEW, LOAD, fall)]
    if match := SETUP_HOLD.fullmatch(line):
        clock_edge, clock, pin_edge, pin, setup, hold = match.groups()
        word = "rising" if clock_edge == "posedge" else "falling"
        table = "rise_constraint" if pin_edge == "posedge" else "fall_constraint"
        return [Entry(line, pin, clock, f"setup_{word}", table, PAIR_SLEW, CONSTRAINT_SLEW, setup),
                Entry(line, pin, clock, f"hold_{word}", table, PAIR_SLEW, CONSTRAINT_SLEW, hold)]
    return []


def timing_table(library_cell, pin, related, timing_type, table):
    """The one table of that name in the one arc of a pin, or None."""
    pins = library_cell.find("pin", pin)
    if len(pins) != 1:
        return None
    arcs = [arc for arc in pins[0].find("timing") if arc.attributes.get("related_pin") == related
            and arc.attributes.get("timing_type") == timing_type]
    found = arcs[0].find(table) if len(arcs) == 1 else []
    return found[0] if len(found) == 1 else None


def index_values(table, name):
    return [float(value) for value in table.attributes[name].strip('"').split(",")]


def entry_at(table, first, second):
    """Entry of a table at two index values, placed by value in the table's own index."""
    rows = table.values()
    places = []
    for name, wanted in (("index_1", first), ("index_2", second)):
        found = [place for place, value in enumerate(index_values(table, name))
                 if math.isclose(value, wanted, rel_tol=1e-9)]
        if len(found) != 1:
            return None
        places.append(found[0])
    return rows[places[0]][places[1]]


def printed(value):
    return f"{value:.4f}"


def specify_faults(folder, library_path, cells):
    """Each specify value against the Liberty entry that its words name, and entries left out."""
    library = liberty.read_library(library_path)
    faults = []
    for name in cells:
        path = Path(folder) / f"{name}.v"
        if not path.is_file():
            faults.append(f"{name}: no {path.name}")
            continue
        library_cell = library.one("cell", name)
        lines = specify_lines(path)
        if not lines:
            faults.append(f"{name}: no specify block")
        read = set()
        for line in lines:
            entries = named_entries(line)
            if not entries:
                faults.append(f"{name}: unread specify line '{line}'")
            for entry in entries:
                place = (entry.pin, entry.related, entry.timing_type, entry.table)
                read.add(place)
                table = timing_table(library_cell, *place)
                value = entry_at(table, entry.first, entry.second) if table else None
                if value is None:
                    faults.append(f"{name}: '{line}' names {entry.table} of {entry.pin} "
                                  f"({entry.timing_type}), which has no entry at "
                                  f"{entry.first:g}, {entry.second:g}")
                elif printed(value) != entry.printed:
                    faults.append(f"{name}: '{line}' gives {entry.printed}, {entry.table} of "
                                  f"{entry.pin} ({entry.timing_type}) is {printed(value)}")

        # every delay and constraint table of the cell has its specify entry
        for pin in library_cell.find("pin"):
            for arc in pin.find("timing"):
                for table in arc.groups:
                    place = (pin.name, arc.attributes.get("related_pin"),
                             arc.attributes.get("timing_type"), table.kind)
                    if table.kind in SPECIFIED and place not in read:
                        faults.append(f"{name}: no specify entry for {table.kind} of {pin.name} "
                                      f"({place[2]} from {place[1]})")
    return faults


def written_verilog(library_path, folder):
    """The models that this package's Verilog writer makes from a library."""
    cells = [CELLS[name] for name in MODELLED]
    return [str(path) for path in verilog.write_models(cells, library_path, folder)]


@pytest.mark.parametrize("cell", MODELLED)
def test_specify_entries_are_the_tables_they_name(cell):
    path = verilog_file(cell)
    assert specify_faults(path.parent, library_file(TYPICAL), [cell]) == []


def test_specify_point_tells_swaps_and_shifts_apart():
    """At the specify point a swapped or shifted entry prints otherwise in at least one cell."""
    library = liberty.read_library(library_file(TYPICAL))
    apart = {}
    for name in MODELLED:
        library_cell = library.one("cell", name)
        for line in specify_lines(verilog_file(name)):
            for entry in named_entries(line):
                place = (entry.pin, entry.related, entry.timing_type, entry.table)
                table = timing_table(library_cell, *place)
                right = printed(entry_at(table, entry.first, entry.second))
                family = FAMILIES[entry.timing_type]

                # the other sense, and for a constraint the other of setup and hold
                if family == "constraint":
                    sense = "fall" if entry.table.startswith("rise") else "rise"
                    others = {"senses swapped": (entry.timing_type, f"{sense}_constraint"),
                              "setup and hold swapped": (CONSTRAINTS[entry.timing_type],
                                                         entry.table)}
                else:
                    others = {"senses swapped": SENSES[(entry.timing_type, entry.table)]}
                for label, arc in others.items():
                    other = timing_table(library_cell, entry.pin, entry.related, *arc)
                    value = printed(entry_at(other, entry.first, entry.second))
                    apart.setdefault(f"{family}, {label}", set()).add(value != right)

                # every other index value of the same table
                for axis, wanted, meaning in zip(("index_1", "index_2"),
                                                 (entry.first, entry.second), AXES[family]):
                    for point in index_values(table, axis):
                        if math.isclose(point, wanted, rel_tol=1e-9):
                            continue
                        at = (point, entry.second) if axis == "index_1" else (entry.first, point)
                        value = printed(entry_at(table, *at))
                        apart.setdefault(f"{family}, {meaning} {point:g}", set()).add(
                            value != right)
    alike = sorted(label for label, differs in apart.items() if True not in differs)
    assert alike == []
    assert {"PCy arc, senses swapped", "pair arc, senses swapped", "constraint, senses swapped",
            "constraint, setup and hold swapped", "PCy arc, PCy slew 205", "PCy arc, load 0.01",
            "pair arc, pair slew 205", "constraint, PCy slew 205"} <= set(apart), sorted(apart)


@pytest.mark.parametrize("case", ["verilog_swapped_edges.patch", "verilog_slow_clock_point.patch"])
def test_planted_specify_fault_is_caught(tmp_path, case):
    library_path = library_file(TYPICAL)

    # the unpatched writer passes
    written_verilog(library_path, tmp_path / "written")
    assert specify_faults(tmp_path / "written", library_path, MODELLED) == []

    top = patched_copy(tmp_path, case)
    folder = tmp_path / "planted_verilog"
    in_copy(top, written_verilog, library_path, folder)
    faults = specify_faults(folder, library_path, MODELLED)
    assert faults
    assert all(" gives " in fault for fault in faults), faults


# ------------------------------------------------------------------------
# max_capacitance
# ------------------------------------------------------------------------

# failing points (output, clock slew, load) given to the Liberty writer
FAILING = [
    (("Y", 0.51, 0.02), ("YB", 0.51, 0.02)),
    (("Y", 0.51, 0.02), ("Y", 8.2, 0.01), ("YB", 205.0, 0.02)),
    (("YB", 205.0, 0.01), ("YB", 0.51, 0.002), ("Y", 1.28, 0.02)),
    (),
]

# share of vdd that a switching output passes on its rise, then on its fall
RISEN  = 0.8
FALLEN = 0.2


def stand_in_result(model, failed):
    """A characterisation result of made-up figures with the given failing points."""
    rows = [[1.0] * len(LOADS) for _ in CLOCK_SLEWS]
    arc = {"slews": list(CLOCK_SLEWS), "delay": rows, "slew": rows}
    constraint = {"clock_slews": list(CONSTRAINT_CLOCK_SLEWS),
                  "values": [[0.1] * len(CONSTRAINT_CLOCK_SLEWS) for _ in PAIR_SLEWS]}
    return {"leakage": [{"when": model.pairs[0][0], "value": 1.0}],
            "capacitance": {pin: 1e-15 for pin in characterise.driven(model)},
            "constraints": {kind: {pin: {"rise": constraint, "fall": constraint}
                                   for pin in model.inputs} for kind in ("setup", "hold")},
            "arcs": {output: {"rise": arc, "fall": arc} for output in model.outputs},
            "failed": [list(point) for point in failed]}


def written_max_capacitance(cell, failed):
    """max_capacitance of each output as cell_lines writes it for the failing points."""
    found = CELLS[cell]
    lines = liberty.cell_lines(found.name, found.area, found.model,
                               stand_in_result(found.model, failed))
    library = liberty.parse("library (stand_in) {\n" + "\n".join(lines) + "\n}\n")
    pins = library.one("cell", cell)
    return {output: float(pins.one("pin", output).attributes["max_capacitance"])
            for output in found.model.outputs}


def below_least_failing(failing):
    """The largest grid load below the least failing one, or the largest of the grid."""
    if not failing:
        return max(LOADS)
    return max(load for load in LOADS if load < min(failing))


def max_capacitance_faults(cases):
    """Written against expected max_capacitance of wa_pal2n_buf, failing points in both orders."""
    faults = []
    for case in cases:
        for order in (list(case), list(reversed(case))):
            written = written_max_capacitance("wa_pal2n_buf", order)
            for output, value in written.items():
                expected = below_least_failing([load for name, _, load in order if name == output])
                if not math.isclose(value, expected):
                    faults.append(f"{output} failing at {order}: max_capacitance {value:g}, "
                                  f"expected {expected:g}")
    return faults


def switches(wave, output, vdd, start):
    time = wave["time"]
    values = wave[f"v({output.lower()})"][time >= start]
    risen = np.flatnonzero(values >= RISEN * vdd)
    return bool(risen.size) and bool((values[risen[0]:] <= FALLEN * vdd).any())


@pytest.mark.parametrize("case", FAILING, ids=["fastest", "three slews", "light load", "none"])
def test_max_capacitance_is_below_the_least_failing_load(case):
    assert max_capacitance_faults([case]) == []


def test_planted_max_capacitance_fault_is_caught(tmp_path):
    top = patched_copy(tmp_path, "liberty_least_failing_load.patch")
    assert in_copy(top, max_capacitance_faults, FAILING)


def test_max_capacitance_switches_and_the_next_load_does_not(tmp_path):
    """wa_pal2n_buf at slow_1p08V_m40C on a 0.51 ns PCy edge, driven as the delay runs are."""
    cell, slew = "wa_pal2n_buf", CLOCK_SLEWS[0]
    model = CELLS[cell].model
    vdd = spice.corner(SLOW_COLD).vdd
    library_cell = liberty.read_library(library_file(SLOW_COLD)).one("cell", cell)
    limits = {output: float(library_cell.one("pin", output).attributes["max_capacitance"])
              for output in model.outputs}
    limit = limits["Y"]
    places = [place for place, load in enumerate(LOADS) if math.isclose(load, limit)]
    assert places and places[0] + 1 < len(LOADS), f"max_capacitance {limit:g} pF has no next load"
    heavier = LOADS[places[0] + 1]

    # Y alone is simulated, and YB is its image
    assert model.mirrored and limits["YB"] == limit
    job = job_of(cell, SLOW_COLD, "delay", tmp_path)
    runs, keys = characterise.delay_runs(job)
    kept = [(run, key) for run, key in zip(runs, keys)
            if key[1] == slew and key[2] in (LOADS[places[0]], heavier)]
    waves = characterise.simulate(job, [run for run, _ in kept])
    outcomes = {}
    for (_, (output, _, load, side, start)), wave in zip(kept, waves):
        outcomes[(load, side)] = switches(wave, output, vdd, start)
    assert all(works for (load, _), works in outcomes.items() if load != heavier), outcomes
    assert not all(works for (load, _), works in outcomes.items() if load == heavier), outcomes

    # the writer, given what failed here, writes the library's figure
    failed = [(output, slew, load) for output in model.outputs
              for (load, _), works in outcomes.items() if not works]
    assert written_max_capacitance(cell, failed) == limits


# ------------------------------------------------------------------------
# leakage
# ------------------------------------------------------------------------

# Leakage of wa_pal2n_buf at typ_1p20V_25C with A high, against the power
# that every source delivers at an operating point of this file's own deck.
# With PCy low the product's figure is the operating point of its transient,
# so the two meet in the currents that are summed. With PCy high the
# operating point has no stored state and settles with Y and YB near
# vdd / 2 and microamperes through the cross-coupled pair, so the deck sets
# the state that A stores (Y high, YB low) by .nodeset. The two agreed within
# 0.1 %. The bound of 20 % leaves room for inner nodes that are still
# settling at the end of the product's 10 us high time, and fails a factor
# of 2.
LEAKAGE_CELL   = "wa_pal2n_buf"
LEAKAGE_LEVELS = {"A": 1}
LEAKAGE_STATES = {"A & !AB & PCy": 1, "A & !AB & !PCy": 0}
LEAKAGE_SHARE  = 0.2


def product_leakage(folder):
    """Leakage in pW by state, by pin_runs and measure_pins, in the A high run only."""
    job = job_of(LEAKAGE_CELL, TYPICAL, "pins", folder)
    runs, keys = characterise.pin_runs(job)
    kept = [(run, key) for run, key in zip(runs, keys)
            if key[0] == "leakage" and key[1] == LEAKAGE_LEVELS]
    assert len(kept) == 1, keys
    waves = characterise.simulate(job, [run for run, _ in kept])
    _, leakage = characterise.measure_pins(job, [key for _, key in kept], waves)
    return {state["when"]: state["value"] for state in leakage}


def operating_point_leakage(folder, clock):
    """Power in pW that every source delivers at the operating point, A high, PCy at clock."""
    path = netlist(LEAKAGE_CELL)
    vdd = spice.corner(TYPICAL).vdd
    ports = spice.subckt_ports(path, LEAKAGE_CELL)
    levels = {"VDD": vdd, "VSS": 0.0, "A": vdd, "AB": 0.0, "PCy": clock * vdd}
    deck = [spice.header("leakage at the operating point", TYPICAL, path),
            f"xdut {' '.join(port.lower() for port in ports)} {LEAKAGE_CELL}"]
    deck += [f"v{pin.lower()} {pin.lower()} 0 {level}" for pin, level in levels.items()]
    deck += ["cy y 0 1f", "cyb yb 0 1f"]
    if clock:
        deck.append(f".nodeset v(y)={vdd} v(yb)=0")
    currents = " ".join(f"i(v{pin.lower()})" for pin in levels)
    deck += [".control", "op", f"print {currents}", "quit", ".endc", ".end", ""]
    log = spice.run("\n".join(deck), folder)
    found = {name: float(value) for name, value in
             re.findall(r"^i\((\w+)\)\s*=\s*(\S+)", log, re.M)}
    assert set(found) == {f"v{pin.lower()}" for pin in levels}, log[-2000:]
    return -sum(level * found[f"v{pin.lower()}"] for pin, level in levels.items()) * 1e12


def leakage_faults(product, own):
    faults = []
    for when, value in own.items():
        if when not in product:
            faults.append(f"no leakage state {when} in {sorted(product)}")
        elif abs(product[when] - value) > LEAKAGE_SHARE * abs(value):
            faults.append(f"{when}: {product[when]:.4g} pW, the operating point gives "
                          f"{value:.4g} pW")
    return faults


@pytest.fixture(scope="module")
def own_leakage(tmp_path_factory):
    folder = tmp_path_factory.mktemp("operating_point")
    return {when: operating_point_leakage(folder / when.replace(" & ", "_").replace("!", "n"),
                                          clock)
            for when, clock in LEAKAGE_STATES.items()}


def test_leakage_agrees_with_the_operating_point(tmp_path, own_leakage):
    assert leakage_faults(product_leakage(tmp_path), own_leakage) == []


def test_planted_leakage_fault_is_caught(tmp_path, own_leakage):
    top = patched_copy(tmp_path, "characterise_high_pins_twice.patch")
    assert leakage_faults(in_copy(top, product_leakage, tmp_path / "run"), own_leakage)


# ------------------------------------------------------------------------
# PCy capacitance
# ------------------------------------------------------------------------

# Charge per volt that PCy delivers over its rise at 0.51 ns, with 1 fF on
# each output, after a pulse of the other state, against this file's own
# deck measured by .meas integ. The two use the same drive and agreed within
# 0.1 %. The bound of 5 % leaves room for the time step and fails a factor
# of 2.
CAPACITANCE_CELL  = "wa_pal2n_buf"
CAPACITANCE_SLEW  = 0.51
CAPACITANCE_LOAD  = 0.001
CAPACITANCE_SHARE = 0.05

# high time of each pulse, swap of the pair between them, ns
HIGH_TIME = 14.0
PAIR_EDGE = 0.51


def product_clock_charges(folder):
    """clock_charges in fF of the delay runs at the 0.51 ns slew and the least load."""
    job = job_of(CAPACITANCE_CELL, TYPICAL, "delay", folder)
    runs, keys = characterise.delay_runs(job)
    kept = [(run, key) for run, key in zip(runs, keys)
            if key[1] == CAPACITANCE_SLEW and key[2] == CAPACITANCE_LOAD]
    waves = characterise.simulate(job, [run for run, _ in kept])
    found = characterise.clock_charges(job, [key for _, key in kept], waves)
    return [float(value) * 1e15 for value in np.atleast_1d(found)]


def measured_clock_charge(folder, y_load):
    """Charge per volt in fF that PCy delivers over the judged rise of Y, by .meas integ."""
    path = netlist(CAPACITANCE_CELL)
    vdd = spice.corner(TYPICAL).vdd
    slew, high = CAPACITANCE_SLEW * 1e-9, HIGH_TIME * 1e-9
    length = edge.duration(slew)

    # a pulse with A low, A rises between the pulses, then the judged pulse
    first = 1e-9
    judged = first + 2 * length + 2 * high
    pulses = [edge.pwl(start, slew, 0, vdd) + edge.pwl(start + length + high, slew, vdd, 0)
              for start in (first, judged)]
    clock = [(0.0, 0.0)] + pulses[0] + pulses[1] + [(judged + 2 * length + high + 2e-9, 0.0)]
    swap = first + 2 * length + 1.5 * high - edge.duration(PAIR_EDGE * 1e-9) / 2
    a = [(0.0, 0.0)] + edge.pwl(swap, PAIR_EDGE * 1e-9, 0, vdd) + [(1.0, vdd)]
    ab = [(time, vdd - value) for time, value in a]

    ports = spice.subckt_ports(path, CAPACITANCE_CELL)
    deck = "\n".join([
        spice.header("clock charge by meas", TYPICAL, path),
        f"xdut {' '.join(port.lower() for port in ports)} {CAPACITANCE_CELL}",
        f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
        f"va a 0 {spice.pwl(a)}", f"vab ab 0 {spice.pwl(ab)}", f"vpcy pcy 0 {spice.pwl(clock)}",
        f"cy y 0 {y_load:.6e}", f"cyb yb 0 {CAPACITANCE_LOAD * 1e-12:.6e}",
        ".control",
        f"tran 1e-12 {clock[-1][0]:.6e} 0 1e-11",
        f"meas tran charge integ i(vpcy) from={judged - 1e-9:.6e} to={judged + length + 1e-9:.6e}",
        f"meas tran peak max v(y) from={judged:.6e} to={judged + length + high:.6e}",
        "quit", ".endc", ".end", ""])
    log = spice.run(deck, folder)
    found = dict(re.findall(r"^(charge|peak)\s*=\s*(\S+)", log, re.M))
    assert set(found) == {"charge", "peak"}, log[-2000:]
    assert float(found["peak"]) >= RISEN * vdd, "Y does not rise in the judged pulse"

    # ngspice counts the current into the source
    return -float(found["charge"]) / vdd * 1e15


def clock_faults(product, own):
    if not product:
        return ["clock_charges gave no value"]
    return [f"clock_charges gives {value:.4g} fF, .meas integ {own:.4g} fF" for value in product
            if abs(value - own) > CAPACITANCE_SHARE * own]


@pytest.fixture(scope="module")
def own_clock_charge(tmp_path_factory):
    return measured_clock_charge(tmp_path_factory.mktemp("meas"), CAPACITANCE_LOAD * 1e-12)


def test_clock_capacitance_agrees_with_meas(tmp_path, own_clock_charge):
    assert clock_faults(product_clock_charges(tmp_path), own_clock_charge) == []


def test_clock_capacitance_holds_the_rising_load(tmp_path, own_clock_charge):
    """One more femtofarad on Y adds about one to the figure."""
    heavier = measured_clock_charge(tmp_path, 2 * CAPACITANCE_LOAD * 1e-12)
    assert heavier - own_clock_charge == pytest.approx(CAPACITANCE_LOAD * 1e3, rel=0.1)


def test_planted_clock_capacitance_fault_is_caught(tmp_path, own_clock_charge):
    top = patched_copy(tmp_path, "characterise_clock_charge_halved.patch")
    assert clock_faults(in_copy(top, product_clock_charges, tmp_path / "run"), own_clock_charge)


# ------------------------------------------------------------------------
# runs from the state of the earlier pulse
# ------------------------------------------------------------------------

# The searches start each run at its judged time from the node voltages
# that the earlier pulse leaves. The outputs of such a run must follow
# those of the whole run within 0.5 % of vdd, read on the whole run's time
# points (the two take different steps on the fast edges), and the
# earlier pulse of one condition is simulated once for every value.
STATE_CELL  = "wa_pal2n_buf"
STATE_POINT = ("A", "rise", 0.51, 8.2)
STATE_SHARE = 0.005


def state_difference(folder, kind):
    """Largest difference in volts of Y and YB, from a state against whole runs, and state runs."""
    job = job_of(STATE_CELL, TYPICAL, kind, folder)
    point = characterise.Point(*STATE_POINT)
    listed = characterise.conditions(job.model, "A", kind)
    made = [characterise.constraint_run(job, kind, point, condition, value)
            for condition in listed for value in (0.0, 0.3e-9)]
    whole = characterise.simulate(job, [run for run, _ in made])
    started = characterise.simulate(job, characterise.from_states(job, made))
    largest = 0.0
    for (_, judged), full, part in zip(made, whole, started):
        if abs(part["time"][0] - judged) > 1e-15:
            return [float("inf"), job.phases.get("state", 0), len(listed)]
        inside = full["time"] >= judged
        for output in ("v(y)", "v(yb)"):
            follows = np.interp(full["time"][inside], part["time"], part[output])
            largest = max(largest, float(np.max(np.abs(follows - full[output][inside]))))
    return [largest, job.phases.get("state", 0), len(listed)]


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_run_from_the_state_of_the_earlier_pulse_follows_the_whole_run(tmp_path, kind):
    largest, states, conditions = state_difference(tmp_path, kind)
    assert states == conditions
    assert largest < STATE_SHARE * spice.corner(TYPICAL).vdd


def test_state_that_is_never_released_is_caught(tmp_path):
    top = patched_copy(tmp_path, "characterise_state_held.patch")
    largest, _, _ = in_copy(top, state_difference, tmp_path / "run", "setup")
    assert largest >= STATE_SHARE * spice.corner(TYPICAL).vdd


# ------------------------------------------------------------------------
# highest clock of the datasheet
# ------------------------------------------------------------------------

CLOCK_TABLES = """library (clocks) {
  cell (wa_pal2nf_mux2) {
    pin (Y) { %s }
    pin (YB) { %s }
  }
}
"""

ARC = """timing () {
      related_pin : "PCy";
      timing_type : %s;
      %s (delay_template) {
        index_1 ("%s");
        index_2 ("0.001, 0.005");
        values ("1.0, 2.0", "3.0, 4.0");
      }
    }"""


def output_arcs(first_slew):
    """Both PCy arcs of an output whose tables start at first_slew ns."""
    slews = f"{first_slew:g}, 205.0"
    return (ARC % ("rising_edge", "cell_rise", slews)
            + ARC % ("combinational_fall", "cell_fall", slews))


def highest_clock_of(y_slew, yb_slew):
    """Highest clock in MHz of a multiplexer whose outputs' tables start at these slews."""
    library = liberty.parse(CLOCK_TABLES % (output_arcs(y_slew), output_arcs(yb_slew)))
    return tables.highest_clock(library.one("cell", "wa_pal2nf_mux2"),
                                CELLS["wa_pal2nf_mux2"].model)


@pytest.mark.parametrize("y_slew, yb_slew", [(0.51, 1.28), (1.28, 0.51)])
def test_highest_clock_is_set_by_the_slower_output(y_slew, yb_slew):
    """Y from 0.51 ns and YB from 1.28 ns, or the other way: every arc has a row at 160 MHz."""
    assert highest_clock_of(y_slew, yb_slew) == 160


def test_planted_highest_clock_of_the_faster_output_is_caught(tmp_path):
    top = patched_copy(tmp_path, "tables_highest_clock_least.patch")
    assert in_copy(top, highest_clock_of, 0.51, 1.28) == 400
