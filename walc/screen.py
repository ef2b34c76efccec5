# ------------------------------------------------------------------------
# screen.py  Pipeline screen of every drawn cell
# ------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from walc import spice
from walc.cells import CELLS
from walc.levels import stage_levels
from walc.raw import vector


class ScreenError(Exception):
    pass


# Every drawn cell runs on phase 1 between a driver on phase 0 and a
# receiver on phase 2. The driver is a feedback buffer whose feedback comes
# from a PAL-2NB stage on phase 1, as the sixth stage of the PAL-2NF2 chain.
# The receiver is a PAL-2NB stage, which also feeds a feedback buffer back.
SCREENED = ("wa_pal2n_buf", "wa_pal2nb_buf", "wa_pal2nf_buf_1", "wa_pal2n_mux2", "wa_pal2nf_mux2")
DRIVER   = "wa_pal2nf_buf_1"
FEEDBACK = "wa_pal2nb_buf"
RECEIVER = "wa_pal2nb_buf"

# phases of the driver, the cell and the receiver
DRIVER_PHASE, CELL_PHASE, RECEIVER_PHASE = 0, 1, 2
PHASES = 3

# Each cell is screened twice on the same drivers: with the receiver alone
# and 1 fF of wire, and with the receiver and 20 fF, the top of the
# Liberty load index.
@dataclass(frozen=True)
class Load:
    key: str
    capacitance: str


LOADS = (Load("light", "1f"), Load("heavy", "20f"))

# cycles of settling, cycles judged, and the run length in periods
SETTLE  = 3
CYCLES  = 8
PERIODS = SETTLE + CYCLES + 1

# Data of each pair by cycle. Over the judged cycles every three-bit history
# of A occurs, and the multiplexer visits all eight input states while Y
# takes every three-bit history.
DATA = {
    "A":   (1, 0, 0, 0, 1, 0, 1, 1, 1, 0, 0),
    "IN1": (0, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0),
    "IN2": (1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1),
    "S":   (0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 1),
}

RAW = "screen.raw"

# largest time step as a part of the period, and the integration options
DIVISOR = 500
OPTIONS = ".options method=gear"


def offset(phase, period):
    """Start of cycle 0 of a stage on a phase, the minimum of its clock."""
    return phase * period / 4


# ------------------------------------------------------------------------
# lanes
# ------------------------------------------------------------------------

def key(cell):
    return cell.removeprefix("wa_")


def model(cell):
    try:
        found = CELLS[cell].model
    except KeyError:
        raise ScreenError(f"no cell {cell}")
    if found is None:
        raise ScreenError(f"{cell} has no model to screen")
    return found


def data(pin):
    try:
        bits = DATA[pin]
    except KeyError:
        raise ScreenError(f"no data for pin {pin}")
    if len(bits) != SETTLE + CYCLES:
        raise ScreenError(f"data of {pin} has {len(bits)} cycles, not {SETTLE + CYCLES}")
    return bits


def expected(cell):
    """Bit that the cell's Y holds in each cycle."""
    found = model(cell)
    names = [pair[0] for pair in found.pairs]
    streams = {name: data(name) for name in names}
    return tuple(found.state({name: streams[name][cycle] for name in names})
                 for cycle in range(SETTLE + CYCLES))


def coverage(bits):
    """Three-bit histories of a stream over the judged cycles."""
    return {tuple(bits[cycle - 2:cycle + 1]) for cycle in range(SETTLE, SETTLE + CYCLES)}


def states(cell):
    """Input states of a cell over the judged cycles."""
    names = [pair[0] for pair in model(cell).pairs]
    return {tuple(data(name)[cycle] for name in names) for cycle in range(SETTLE, SETTLE + CYCLES)}


# ------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------

def clock_node(phase):
    return f"pc{phase}"


def clock_line(phase):
    # vdd/2 (1 - cos(2 pi f t - k pi/2)) as a sine with its phase in degrees
    return (f"Vpc{phase} {clock_node(phase)} 0 "
            f"SIN({{vdd/2}} {{vdd/2}} {{freq}} 0 0 {-90 - 90 * phase})")


def data_line(name, node, bits, invert=False):
    """Rectangular data, each edge centred on a minimum of the driver's clock."""
    points = []
    level = None
    for cycle, bit in enumerate(bits):
        value = "vdd" if bit != invert else "0"
        if level is None:
            points.append(f"0 {{{value}}}")
        elif value != level:
            points.append(f"{{{cycle}*period-edge/2}} {{{level}}}")
            points.append(f"{{{cycle}*period+edge/2}} {{{value}}}")
        level = value
    return f"V{name} {node} 0 PWL(" + " ".join(points) + ")"


def cell_line(name, cell, nets):
    pins = [pin for pin, _ in CELLS[cell].pins]
    missing = [pin for pin in pins if pin not in nets]
    if missing:
        raise ScreenError(f"{name} ({cell}) has no net for {' '.join(missing)}")
    return f"X{name} " + " ".join(nets[pin] for pin in pins) + f" {cell}"


def driver_nets(cell, pin):
    """Output pair of the driver of one input pair."""
    return f"{key(cell)}_{pin.lower()}", f"{key(cell)}_{pin.lower()}b"


def cell_nets(cell, load):
    return f"{key(cell)}_{load.key}_y", f"{key(cell)}_{load.key}_yb"


def receiver_nets(cell, load):
    return f"{key(cell)}_{load.key}_ry", f"{key(cell)}_{load.key}_ryb"


def lane_lines(cell):
    """Drivers, both loads of the cell and their receivers."""
    found = model(cell)
    name = key(cell)
    lines = [f"* {cell}"]
    clock = {phase: clock_node(phase) for phase in range(PHASES)}

    # drivers
    inputs = {}
    for true, complement in found.pairs:
        source = f"{name}_{true.lower()}_in"
        lines.append(data_line(source, source, data(true)))
        lines.append(data_line(source + "b", source + "b", data(true), invert=True))
        out, outb = driver_nets(cell, true)
        back, backb = f"{out}_fb", f"{outb}_fb"
        lines.append(cell_line(f"{name}_{true.lower()}_driver", DRIVER,
                               {"A": source, "AB": source + "b", "Z": back, "ZB": backb,
                                "Y": out, "YB": outb, "PCy": clock[DRIVER_PHASE],
                                "VDD": "vdd", "VSS": "0"}))
        lines.append(cell_line(f"{name}_{true.lower()}_feedback", FEEDBACK,
                               {"A": out, "AB": outb, "Y": back, "YB": backb,
                                "PCy": clock[CELL_PHASE], "VDD": "vdd", "VSS": "0"}))
        inputs[true], inputs[complement] = out, outb

    # cell under each load, and its receiver
    for load in LOADS:
        y, yb = cell_nets(cell, load)
        ry, ryb = receiver_nets(cell, load)
        nets = dict(inputs, Y=y, YB=yb, PCy=clock[CELL_PHASE], PCz=clock[RECEIVER_PHASE],
                    Z=ry, ZB=ryb, VDD="vdd", VSS="0")
        lines.append(cell_line(f"{name}_{load.key}", cell, nets))
        lines.append(cell_line(f"{name}_{load.key}_receiver", RECEIVER,
                               {"A": y, "AB": yb, "Y": ry, "YB": ryb,
                                "PCy": clock[RECEIVER_PHASE], "VDD": "vdd", "VSS": "0"}))
        lines += [f"C{name}_{load.key}_y {y} 0 {load.capacitance}",
                  f"C{name}_{load.key}_yb {yb} 0 {load.capacitance}"]
    return lines


def saved(cells=SCREENED):
    vectors = [f"v({clock_node(phase)})" for phase in range(PHASES)]
    for cell in cells:
        for true, _ in model(cell).pairs:
            vectors += [f"v({net})" for net in driver_nets(cell, true)]
        for load in LOADS:
            vectors += [f"v({net})" for net in cell_nets(cell, load) + receiver_nets(cell, load)]
    return vectors


def deck(cells=SCREENED, divisor=DIVISOR, options=OPTIONS):
    rule = "* " + "-" * 72
    lines = [
        "WALC pipeline screen, every drawn cell between library stages",
        rule,
        "* screen.sp  Pipeline screen of every drawn cell",
        rule,
        "* Generated by 'walc benches' from walc/screen.py.",
        "",
        "* vdd and freq come from the sign-off run",
        ".param period={1/freq} edge={period/100}",
        options,
        "",
        "* power clocks and supply",
    ]
    lines += [clock_line(phase) for phase in range(PHASES)]
    lines += ["Vvdd vdd 0 {vdd}", ""]
    for cell in cells:
        lines += lane_lines(cell) + [""]
    lines += spice.transient_lines(divisor, PERIODS, RAW, saved(cells))
    return "\n".join(lines) + "\n"


def write_deck(folder):
    path = Path(folder) / "screen.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck())
    return path


# ------------------------------------------------------------------------
# figures of one run
# ------------------------------------------------------------------------

def judged(bits):
    return [None] * SETTLE + list(bits[SETTLE:])


def levels(waves, phase, y, yb, bits, vdd, period):
    return stage_levels(vector(waves, "time"), vector(waves, f"v({clock_node(phase)})"),
                        vector(waves, f"v({y})"), vector(waves, f"v({yb})"),
                        judged(bits), vdd, period, offset(phase, period))


def cell_figures(waves, cell, vdd, period):
    name = key(cell)
    rows = []
    drivers = [levels(waves, DRIVER_PHASE, *driver_nets(cell, true), data(true), vdd, period)
               for true, _ in model(cell).pairs]
    bits = expected(cell)
    lanes, receivers = {}, {}
    for load in LOADS:
        lanes[load.key] = levels(waves, CELL_PHASE, *cell_nets(cell, load), bits, vdd, period)
        receivers[load.key] = levels(waves, RECEIVER_PHASE, *receiver_nets(cell, load), bits,
                                     vdd, period)
    rows += [(f"{name}_works", min(lane.works for lane in lanes.values())),
             (f"{name}_logic0_v", max(lane.logic0 for lane in lanes.values())),
             (f"{name}_drivers_works", min(driver.works for driver in drivers)),
             (f"{name}_receivers_works", min(receiver.works for receiver in receivers.values()))]
    for load in LOADS:
        lane = lanes[load.key]
        rows += [(f"{name}_{load.key}_works", lane.works),
                 (f"{name}_{load.key}_logic0_v", lane.logic0),
                 (f"{name}_{load.key}_hold0_v", lane.hold0),
                 (f"{name}_{load.key}_idle_v", lane.idle),
                 (f"{name}_{load.key}_droop_v", lane.droop)]
    return rows


def figures(waves, log, vdd, freq):
    """Figures of one run as (name, value) pairs."""
    period = 1 / freq
    rows = []
    for cell in SCREENED:
        rows += cell_figures(waves, cell, vdd, period)
    return rows
