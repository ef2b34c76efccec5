# ------------------------------------------------------------------------
# cells.py  Descriptions of the WALC cells
# ------------------------------------------------------------------------

from dataclasses import dataclass, field
from functools import partial
from itertools import product
from typing import Callable

from walc import function
from walc import template as t
from walc.layout import (PAD, Bar, Crossing, Device, Jog, LayoutError, Metal1, Pad, Pin,
                         SharedGate, Stack, Strap, Via, contact_rows, shifted)


class CellError(Exception):
    pass


# how a stage keeps its state
STORAGE = ("flip-flop", "latch")


@dataclass(frozen=True)
class Model:
    """Pins of a stage modelled as a storage element gated by its power clock.

    The state is function of the true pins of the pairs, and outputs[0] is
    the state gated by the clock, outputs[1] its complement. held lists
    inputs that are low whenever the clock rises, such as feedback pins and
    a later clock. A flip-flop takes its state as the clock rises, because
    its clamps are gated by its outputs and ignore a later swap. A latch,
    whose clamps are gated by its inputs, follows a swap of its pairs while
    the clock is high and keeps its state while the pairs are idle (both
    low), so it stores as the clock falls. mirrored marks a cell that is its
    own image under the turn that exchanges each pin with its complement,
    so that the complement's arcs equal the true pin's.
    """
    clock: str
    pairs: tuple
    outputs: tuple
    function: str = ""
    held: tuple = ()
    storage: str = "flip-flop"
    mirrored: bool = False
    timing_states: tuple = ()
    cold_states: tuple = ()

    def __post_init__(self):
        if not self.function:
            object.__setattr__(self, "function", self.pairs[0][0])
        unknown = set(function.pins(self.function)) - {pair[0] for pair in self.pairs}
        if unknown:
            raise CellError(f"function '{self.function}' names {', '.join(sorted(unknown))}, "
                            f"which are not true pins of its pairs")
        if len(self.outputs) != 2:
            raise CellError(f"a stage has an output pair, not {self.outputs}")
        if self.storage not in STORAGE:
            raise CellError(f"storage '{self.storage}' is neither {' nor '.join(STORAGE)}")

    @property
    def latch(self):
        return self.storage == "latch"

    @property
    def storing_edge(self):
        """Clock edge at which the state is kept: setup and hold are taken against it."""
        return "fall" if self.latch else "rise"

    @property
    def enable(self):
        """Latch enable: the clock high and every pair valid."""
        valid = [f"({true} | {complement})" for true, complement in self.pairs]
        return f"({' & '.join([self.clock] + valid)})"

    @property
    def inputs(self):
        return tuple(pin for pair in self.pairs for pin in pair)

    def state(self, levels):
        """Stored state for levels of the true pins."""
        return function.evaluate(self.function, levels)

    def levels(self):
        """Every legal state of the pairs, as levels of the true pins."""
        names = [pair[0] for pair in self.pairs]
        return [dict(zip(names, bits)) for bits in product((0, 1), repeat=len(names))]

    def delay_levels(self, cold=False):
        """Named delay states, with those added at the cold corner, or every state."""
        if not self.timing_states:
            return self.levels()
        names = [pair[0] for pair in self.pairs]
        found = []
        for text in self.timing_states + (self.cold_states if cold else ()):
            levels = {}
            for term in text.split("&"):
                term = term.strip()
                name = term.removeprefix("!")
                if name not in names or name in levels:
                    raise CellError(f"timing state '{text}' is not one level of each true pin")
                levels[name] = int(not term.startswith("!"))
            if set(levels) != set(names):
                raise CellError(f"timing state '{text}' misses a true pin")
            found.append(levels)
        return found


@dataclass(frozen=True)
class Cell:
    """A double-height cell whose upper half is drawn turned about its centre.

    half(sizes) gives the items of the lower half. Without upper, the upper
    half is drawn from the same function with the sizes of the turned
    devices, and its nets are renamed by turn_names. With upper, the upper
    half has a description of its own, written in the same columns as the
    lower one and with its own device and net names.
    """
    name: str
    summary: str
    sites: int
    pins: tuple
    sizes: dict
    half: Callable
    turn_names: dict = field(default_factory=dict)
    turn_devices: dict = field(default_factory=dict)
    model: Model = None
    upper: Callable = None

    @property
    def width(self):
        return self.sites * t.SITE_WIDTH

    @property
    def area(self):
        """Area in um2."""
        return self.width * t.CELL_HEIGHT / 1e6


# pin directions
INPUT, OUTPUT, POWER, GROUND = "INPUT", "OUTPUT", "POWER", "GROUND"

BUFFER_PINS = (("A", INPUT), ("AB", INPUT), ("Y", OUTPUT), ("YB", OUTPUT),
               ("PCy", INPUT), ("VDD", POWER), ("VSS", GROUND))

FEEDBACK_PINS = (("A", INPUT), ("AB", INPUT), ("Z", INPUT), ("ZB", INPUT),
                 ("Y", OUTPUT), ("YB", OUTPUT), ("PCy", INPUT), ("VDD", POWER),
                 ("VSS", GROUND))

PAIR_TURN = {"A": "AB", "AB": "A", "Y": "YB", "YB": "Y"}
FEEDBACK_TURN = {**PAIR_TURN, "Z": "ZB", "ZB": "Z"}

BUFFER_MODEL = Model(clock="PCy", pairs=(("A", "AB"),), outputs=("Y", "YB"), mirrored=True)
BUFFER_B_MODEL = Model(clock="PCy", pairs=(("A", "AB"),), outputs=("Y", "YB"),
                       storage="latch", mirrored=True)
BUFFER_TURN = {"N1": "N2", "N3": "N4", "P1": "P2"}
FEEDBACK_DEVICES = {**BUFFER_TURN, "N5": "N6"}

# Z and ZB are low while PCy rises in a pipeline, and the chain bench judges
# the feedback, so the model holds them low.
FEEDBACK_MODEL = Model(clock="PCy", pairs=(("A", "AB"),), outputs=("Y", "YB"),
                       held=("Z", "ZB"), mirrored=True)

# models of the buffer forms
MODELS = {"pal2n": BUFFER_MODEL, "pal2nb": BUFFER_B_MODEL, "pal2nf": FEEDBACK_MODEL}

MUX_PAIRS = (("IN1", "IN1B"), ("IN2", "IN2B"), ("S", "SB"))
MUX_FUNCTION = "(IN1 & S) | (IN2 & !S)"

# One delay state for each path of the networks. A pin that does not decide
# the state is high, so its complement is low and the fewest parallel FB
# devices are on. Over all eight states these came within 2.5% of the
# slowest at every grid point (datasheet of wa_pal2n_mux2, Section 4).
MUX_TIMING = ("IN1 & IN2 & S", "IN1 & IN2 & !S", "!IN1 & IN2 & S", "IN1 & !IN2 & !S")

# At slow_1p08V_m40C the other two states that set Y high were slower by up
# to 2.6 %, and one of them alone fails to switch 10 fF at a 0.51 ns edge
# (study of the characterisation cuts, runs D3 and D4), so they are added there.
MUX_COLD = ("!IN1 & IN2 & !S", "IN1 & !IN2 & S")
MUX_MODEL = Model(clock="PCy", pairs=MUX_PAIRS, outputs=("Y", "YB"), function=MUX_FUNCTION,
                  timing_states=MUX_TIMING, cold_states=MUX_COLD)

# The feedback stage on PCz drives only the feedback gates, as Z and ZB of
# a feedback buffer, so the model holds PCz low for the same reason.
MUX_F_MODEL = Model(clock="PCy", pairs=MUX_PAIRS, outputs=("Y", "YB"), function=MUX_FUNCTION,
                    held=("PCz",), timing_states=MUX_TIMING, cold_states=MUX_COLD)


# ------------------------------------------------------------------------
# buffer stage
# ------------------------------------------------------------------------

# Poly pad centre above the PMOS top edge, set by the poly contact to
# diffusion space (Cnt.e) and the Metal1 space to the contact strips.
PAD_ABOVE_PMOS = 230

# gate jogs in the channel, the input one just clear of the NMOS (Gat.d)
JOG_HALF   = 65
INPUT_JOG  = t.NMOS_TOP + t.POLY_TO_DIFF + JOG_HALF
CLAMP_JOG  = INPUT_JOG + 2 * JOG_HALF + t.POLY_SPACE


def buffer_half(form, sizes):
    """Y side of a buffer stage, columns counted from the cell centre.

    The input NMOS and the PMOS take their source from PCy at column 0,
    under the Metal2 strip, so PCy needs no horizontal wire. Y leaves on
    Metal2 at column -1 for the other half's PMOS gate, whose pad sits at
    column +1 of that half.
    """
    nmos = sizes["N1"]
    pmos = sizes["P1"]
    nmos_middle = t.NMOS_TOP - nmos.finger // 2
    pmos_top = t.PMOS_BOTTOM + pmos.finger
    pmos_middle = t.PMOS_BOTTOM + pmos.finger // 2
    above = pmos_top + PAD_ABOVE_PMOS
    if above + PAD // 2 + t.METAL1_SPACE > t.VDD_RAIL - t.RAIL_WIDTH // 2:
        raise LayoutError(f"a PMOS finger of {pmos.finger} nm leaves no room for the gate "
                          f"pad under the VDD rail, draw it in more fingers")
    clamp_gate = "AB" if form == "pal2nb" else "YB"
    input_pad = 2 if form == "pal2nb" else 1

    items = [
        # output through the channel and over to the other half
        Metal1(-1, nmos_middle, pmos_middle),
        Via(-1, pmos_middle),
        Crossing(-1, pmos_middle, "Y"),

        # cross-coupled gate, landing of the other half's output
        Pad(1, above, via=True),

        # power clock and ground
        Via(0, nmos_middle),
        Via(0, pmos_middle),
        Crossing(0, nmos_middle, "PCy"),
        Strap(-2),

        # ports
        Pin("Y", "m1", -1, t.CHANNEL),
        Pin("PCy", "m2", 0, t.VDD_RAIL),
    ]

    if form == "pal2nf":
        items += feedback_nmos(sizes, nmos_middle, pmos_middle)
    else:
        items += [Stack("n", -2, ("VSS", ("N3", clamp_gate), "Y", ("N1", "A"), "PCy")),
                  Jog(-0.5, input_pad, t.NMOS_TOP, INPUT_JOG, half=JOG_HALF),
                  Pad(input_pad, INPUT_JOG, via=form == "pal2nb"),
                  Pin("A", "m1", input_pad, INPUT_JOG)]

    if pmos.fingers == 1:
        items += [Stack("p", -1, ("Y", ("P1", "YB"), "PCy")),
                  Jog(-0.5, 1, pmos_top, above, half=75)]
    elif pmos.fingers == 2:
        if form == "pal2nf":
            raise LayoutError("a PAL-2NF buffer is drawn with a one-finger PMOS only")
        # The outer PMOS source joins column 0 over the Y strip and its via.
        rows = contact_rows(t.PMOS_BOTTOM, pmos_top)
        y_top = max(rows[-1] + t.CONTACT + t.M1_END, pmos_middle + t.VIA // 2 + t.VIA_END)
        arm = y_top + t.METAL1_SPACE + t.CONTACT // 2
        items += [Stack("p", -2, ("PCy", ("P1", "YB"), "Y", ("P1", "YB"), "PCy")),
                  Jog(-1.5, 1, pmos_top, above, half=75),
                  Metal1(-2, pmos_middle, arm), Metal1(0, pmos_middle, arm),
                  Bar(-2, 0, arm)]
    else:
        raise LayoutError(f"a buffer PMOS is drawn in one or two fingers, "
                          f"not {pmos.fingers}")

    if form != "pal2nb":
        if pmos.fingers == 1:
            items.append(Jog(-1.5, -0.5, t.NMOS_TOP, CLAMP_JOG, half=JOG_HALF))
        else:
            items.append(SharedGate(-1.5))
    else:
        if pmos.fingers != 1:
            raise LayoutError("a PAL-2NB buffer is drawn with a one-finger PMOS only")
        # The clamp takes AB from the other half's input pad.
        items += [Jog(-1.5, -2, t.NMOS_TOP, t.CHANNEL),
                  Pad(-2, t.CHANNEL, via=True),
                  Crossing(input_pad, INPUT_JOG, "A")]
    return items


# ------------------------------------------------------------------------
# feedback NMOS of the PAL-2NF stage
# ------------------------------------------------------------------------

# Metal1 area of a via landing
LANDING = (t.VIA + 2 * t.VIA_SIDE) * (t.VIA + 2 * t.VIA_END)


def on_grid(value):
    return value + -value % 5


def feedback_nmos(sizes, nmos_middle, pmos_middle):
    """NMOS of a PAL-2NF half: N5 from PCy to a second Y drain at column +1.

    N5 takes column +0.5 of the input NMOS diffusion, so the input gate
    turns down to a pad under the NMOS and the feedback gate takes the
    channel pad at column 2. The two Y drains join over the channel, and
    the PCy column grows up to its Metal1 area, clear of the input pad.
    """
    nmos = sizes["N1"]
    nmos_bottom = t.NMOS_TOP - nmos.finger
    rows = contact_rows(nmos_bottom, t.NMOS_TOP)
    landing_bottom = nmos_middle - t.VIA // 2 - t.VIA_END
    lowest_metal = min(rows[0] - t.M1_END, landing_bottom)
    input_y = min(nmos_bottom - t.POLY_TO_DIFF, lowest_metal - t.METAL1_SPACE) - PAD // 2
    if input_y - PAD // 2 < t.RAIL_WIDTH // 2 + t.METAL1_SPACE:
        raise LayoutError(f"an input NMOS finger of {nmos.finger} nm leaves no room for "
                          f"its gate pad over the VSS rail")

    pcy_top = on_grid(nmos_middle + t.VIA // 2 + t.VIA_END
                      + -(-(t.METAL1_AREA - LANDING) // t.CONTACT))
    drains = pcy_top + t.METAL1_SPACE + t.CONTACT // 2
    pmos_landing = pmos_middle - t.VIA // 2 - t.VIA_END
    if drains + t.CONTACT // 2 + t.METAL1_SPACE > pmos_landing:
        raise LayoutError("the channel has no room to join the two Y drains")

    return [
        Stack("n", -2, ("VSS", ("N3", "YB"), "Y", ("N1", "A"), "PCy", ("N5", "Z"), "Y")),

        # input gate down to its pad
        Jog(-0.5, -0.5, nmos_bottom, input_y, half=PAD // 2),
        Pad(-0.5, input_y),

        # feedback gate up into the channel
        Jog(0.5, 2, t.NMOS_TOP, INPUT_JOG, half=JOG_HALF),
        Pad(2, INPUT_JOG),

        # second Y drain and the power clock column
        Metal1(1, nmos_middle, drains),
        Bar(-1, 1, drains),
        Metal1(0, nmos_middle, pcy_top),

        Pin("A", "m1", -0.5, input_y),
        Pin("Z", "m1", 2, INPUT_JOG),
    ]


def buffer(name, summary, form, sites, input_width, pmos_width, pmos_fingers=1,
           feedback_width=None, sizes=None):
    if form not in MODELS:
        raise CellError(f"{name}: buffer form '{form}' is none of {', '.join(MODELS)}")
    nmos = Device(input_width)
    pmos = Device(pmos_width, pmos_fingers)
    table = {"N1": nmos, "N2": nmos, "N3": nmos, "N4": nmos, "P1": pmos, "P2": pmos}
    if feedback_width is not None:
        table.update(N5=Device(feedback_width), N6=Device(feedback_width))
    table.update(sizes or {})
    feedback = form == "pal2nf"
    return Cell(name=name, summary=summary, sites=sites,
                pins=FEEDBACK_PINS if feedback else BUFFER_PINS, sizes=table,
                half=partial(buffer_half, form),
                turn_names=FEEDBACK_TURN if feedback else PAIR_TURN,
                turn_devices=FEEDBACK_DEVICES if feedback else BUFFER_TURN,
                model=MODELS[form])


# ------------------------------------------------------------------------
# multiplexer stage
# ------------------------------------------------------------------------

MUX_PINS = (("IN1", INPUT), ("IN1B", INPUT), ("IN2", INPUT), ("IN2B", INPUT),
            ("S", INPUT), ("SB", INPUT), ("Y", OUTPUT), ("YB", OUTPUT),
            ("PCy", INPUT), ("VDD", POWER), ("VSS", GROUND))

# Metal1 bars across the channel: the output, and node c of the FB network
# under it. The PCy vias sit at the strip ends so that both bars fit.
OUTPUT_BAR   = 1920
NODE_BAR     = 1580
NODE_TOP     = OUTPUT_BAR - t.CONTACT // 2 - t.METAL1_SPACE
PCY_NMOS_VIA = 1175
PCY_PMOS_VIA = 2325

# Input pads sit under the NMOS, clear of the contact strips (Cnt.e and
# the Metal1 space), which leaves the channel free for the output bars.
# The IN1 and IN2 pads end 5 nm beside the PCy strip, so the pad row sits
# low enough that a router's Via1 at a pad centre, whose Metal2 is 0.29 um
# tall (0.19 um cut, 0.05 um end caps), ends M2.b below the strip's end.
METAL2_SPACE = 210
VIA1_METAL2  = 290
MUX_PAD      = (PCY_NMOS_VIA - t.VIA // 2 - t.VIA_END
                - METAL2_SPACE - VIA1_METAL2 // 2)

# The via landing reaches under the output bar, beside the output's own
# strip, so Metal1 fills the corner between them to leave no notch.
LANDING_FILL = t.VIA // 2 + t.VIA_END - t.CONTACT // 2

# clamp gate around the PMOS to the cross-coupled gate pad
CLAMP_RISE   = 1800

# pad of the select gate that leaves the FB network upwards
RISER_PAD    = 2335


def mux_output(sizes, output, clamp, pmos, network):
    """Items that both halves of a multiplexer share, columns from the centre.

    The network stack runs from the output at column -2 to the output at
    column 2, then the clamp to VSS at column 3. The PMOS sits at columns 1
    and 2 and takes PCy over a bar from the via at column 0. Its gate and
    the clamp's gate meet at a pad at column 2.5 above the PMOS, where the
    other half's output lands, and the clamp's poly passes the PMOS at
    column 3. The output leaves at column -2.5.
    """
    finger = sizes[network[1][0]].finger
    nmos_middle = t.NMOS_TOP - finger // 2
    pmos_top = t.PMOS_BOTTOM + sizes[pmos].finger
    pmos_middle = t.PMOS_BOTTOM + sizes[pmos].finger // 2
    above = pmos_top + PAD_ABOVE_PMOS
    opposite = {"Y": "YB", "YB": "Y"}[output]
    return [
        # devices
        Stack("n", -2, network + ((clamp, opposite), "VSS")),
        Stack("p", 1, ("PCy", (pmos, opposite), output)),

        # output joined across the channel, then over to the other half
        Metal1(-2, nmos_middle, OUTPUT_BAR),
        Metal1(2, nmos_middle, pmos_middle),
        Bar(-2.5, 2, OUTPUT_BAR),
        Bar(-2.5, -2, OUTPUT_BAR - LANDING_FILL),
        Via(-2.5, OUTPUT_BAR),
        Crossing(-2.5, OUTPUT_BAR, output),

        # cross-coupled gate and clamp gate, landing of the other output
        Jog(1.5, 2.5, pmos_top, above, half=75),
        Jog(2.5, 3, t.NMOS_TOP, CLAMP_RISE, half=JOG_HALF),
        Jog(3, 2.5, CLAMP_RISE, above, half=PAD // 2),
        Pad(2.5, above, via=True),

        # power clock and ground
        Via(0, PCY_NMOS_VIA),
        Via(0, PCY_PMOS_VIA),
        Bar(0, 1, PCY_PMOS_VIA),
        Crossing(0, PCY_NMOS_VIA, "PCy"),
        Strap(3),

        Pin(output, "m1", 2, t.CHANNEL),
    ]


def mux_lower(sizes):
    """Y half: Y = IN1 S + IN2 SB, each branch from PCy at column 0.

    S and SB cross to the other half on Metal2 from vias on their pads.
    """
    nmos_middle = t.NMOS_TOP - sizes["NF1"].finger // 2
    network = ("Y", ("NF2", "S"), "a", ("NF1", "IN1"), "PCy",
               ("NF3", "IN2"), "b", ("NF4", "SB"), "Y")
    return mux_output(sizes, "Y", "N3", "P1", network) + [
        # inputs
        Pad(-1.5, MUX_PAD, via=True),
        Pad(-0.5, MUX_PAD),
        Pad(0.5, MUX_PAD),
        Pad(1.5, MUX_PAD, via=True),
        Crossing(-1.5, MUX_PAD, "S"),
        Crossing(1.5, MUX_PAD, "SB"),

        # inner nodes and PCy, grown into the channel for their Metal1 area
        Metal1(-1, nmos_middle, NODE_TOP),
        Metal1(0, nmos_middle, NODE_TOP),
        Metal1(1, nmos_middle, NODE_TOP),

        Pin("S", "m1", -1.5, MUX_PAD),
        Pin("IN1", "m1", -0.5, MUX_PAD),
        Pin("IN2", "m1", 0.5, MUX_PAD),
        Pin("SB", "m1", 1.5, MUX_PAD),
        Pin("PCy", "m2", 0, t.VDD_RAIL),
    ]


def mux_upper(sizes):
    """YB half: YB = (IN1B + SB)(IN2B + S), drawn in the turned frame.

    Node c is on both sides of PCy and is joined by a bar under the YB bar.
    S lands on its pad at column 1.5. SB sits next to PCy, so its gate
    rises through the channel to a pad at column -1.5, where it lands.
    """
    nmos_middle = t.NMOS_TOP - sizes["NB1"].finger // 2
    network = ("YB", ("NB3", "IN2B"), "c", ("NB2", "SB"), "PCy",
               ("NB1", "IN1B"), "c", ("NB4", "S"), "YB")
    return mux_output(sizes, "YB", "N4", "P2", network) + [
        # inputs
        Pad(-1.5, MUX_PAD),
        Pad(0.5, MUX_PAD),
        Pad(1.5, MUX_PAD, via=True),
        Jog(-0.5, -1.5, t.NMOS_TOP, RISER_PAD, half=JOG_HALF),
        Pad(-1.5, RISER_PAD, via=True),

        # node c
        Metal1(-1, nmos_middle, NODE_BAR),
        Metal1(1, nmos_middle, NODE_BAR),
        Bar(-1, 1, NODE_BAR),

        # PCy landing widened for its Metal1 area, under the node bar
        Bar(-0.3, 0.3, PCY_NMOS_VIA),

        Pin("IN2B", "m1", -1.5, MUX_PAD),
        Pin("IN1B", "m1", 0.5, MUX_PAD),
    ]


def mux(name, summary, sites, width, pmos_width):
    nmos = Device(width)
    pmos = Device(pmos_width)
    table = {device: nmos for device in ("NF1", "NF2", "NF3", "NF4", "NB1", "NB2", "NB3",
                                         "NB4", "N3", "N4")}
    table.update(P1=pmos, P2=pmos)
    return Cell(name=name, summary=summary, sites=sites, pins=MUX_PINS, sizes=table,
                half=mux_lower, upper=mux_upper, model=MUX_MODEL)


# ------------------------------------------------------------------------
# multiplexer with its own feedback stage
# ------------------------------------------------------------------------

MUX_F_PINS = MUX_PINS[:9] + (("PCz", INPUT),) + MUX_PINS[9:]

# The feedback stage is a PAL-2NB buffer turned about its own PCz strip,
# left of the multiplexer, whose PCy strip is as far right of the cell
# centre as PCz is left of it. Both strips sit on 0.48 um tracks, so the
# two blocks do not share the 0.51 um column grid.
BLOCK_OFFSET = 2160 / t.COLUMN_PITCH

# input pad of the feedback stage, touching the output bar above it
FEEDBACK_PAD = OUTPUT_BAR - t.CONTACT // 2 - PAD // 2

# Metal1 above the PMOS: Z to the gate of N5 and PCy to the strip of N5
# and N6 in the lower half, ZB to the gate of N6 and YB to the feedback
# stage's far input in the upper half
LOWER_TOP    = 3000
FEEDBACK_TOP = 2790
UPPER_TOP    = 3200


def feedback_half(sizes, output, other, source, clamp_gate, devices):
    """One side of the feedback stage, columns counted from its PCz strip.

    As in wa_pal2nb_buf, the input pad at column 2 crosses to the other
    side's clamp, and the output leaves at column -1 for the other side's
    PMOS gate, whose pad sits at column 1.
    """
    input_device, clamp, pmos = devices
    nmos_middle = t.NMOS_TOP - sizes[input_device].finger // 2
    pmos_top = t.PMOS_BOTTOM + sizes[pmos].finger
    pmos_middle = t.PMOS_BOTTOM + sizes[pmos].finger // 2
    above = pmos_top + PAD_ABOVE_PMOS
    return [
        # devices
        Stack("n", -2, ("VSS", (clamp, clamp_gate), output, (input_device, source), "PCz")),
        Stack("p", -1, (output, (pmos, other), "PCz")),

        # input, clamp gate and cross-coupled gate
        Jog(-0.5, 2, t.NMOS_TOP, INPUT_JOG, half=JOG_HALF),
        Pad(2, FEEDBACK_PAD, via=True),
        Crossing(2, FEEDBACK_PAD, source),
        Jog(-1.5, -2, t.NMOS_TOP, t.CHANNEL),
        Pad(-2, t.CHANNEL, via=True),
        Jog(-0.5, 1, pmos_top, above, half=75),
        Pad(1, above, via=True),

        # output over to the other side
        Metal1(-1, nmos_middle, pmos_middle),
        Via(-1, pmos_middle),
        Crossing(-1, pmos_middle, output),

        # power clock and ground
        Via(0, nmos_middle),
        Via(0, pmos_middle),
        Crossing(0, nmos_middle, "PCz"),
        Strap(-2),
    ]


FEEDBACK_LOWER = ("NZ1", "NZ3", "PZ1")
FEEDBACK_UPPER = ("NZ2", "NZ4", "PZ2")


def mux_f_lower(sizes):
    """Y half: the multiplexer's Y side, the Z side of the feedback stage and N5.

    Columns are counted from the cell centre, so the multiplexer sits at
    +BLOCK_OFFSET and the feedback stage at -BLOCK_OFFSET. N5 sits between
    them, with PCy from a strip of its own that a bar above the PMOS joins
    to the PCy strip.
    """
    mux, stage = BLOCK_OFFSET, -BLOCK_OFFSET
    feedback = feedback_half(sizes, "Z", "ZB", "Y", "YB", FEEDBACK_LOWER)
    n5_middle = t.NMOS_TOP - sizes["N5"].finger // 2
    fb_middle = t.PMOS_BOTTOM + sizes["PZ1"].finger // 2
    return shifted(mux_lower(sizes), mux) + shifted(feedback, stage) + shifted([
        Stack("n", 3, ("Y", ("N5", "Z"), "PCy")),

        # Y from the output bar to N5 and to the feedback stage's input pad
        Bar(2, BLOCK_OFFSET * 2 - 2.5, OUTPUT_BAR),
        Metal1(3, n5_middle, OUTPUT_BAR),

        # gate of N5 from Z over the PMOS
        Metal1(-1, fb_middle, LOWER_TOP),
        Bar(-1, 3, LOWER_TOP),
        Jog(3.5, 3, t.NMOS_TOP, LOWER_TOP, half=PAD // 2),
        Pad(3, LOWER_TOP),

        # PCy of N5 and N6
        Via(4, n5_middle),
        Crossing(4, n5_middle, "PCy"),
        Via(4, LOWER_TOP),
        Bar(4, BLOCK_OFFSET * 2, LOWER_TOP),
        Via(BLOCK_OFFSET * 2, LOWER_TOP),

        Pin("PCz", "m2", 0, t.VDD_RAIL),
    ], stage)


def mux_f_upper(sizes):
    """YB half, in the turned frame: the multiplexer at -BLOCK_OFFSET, the
    feedback stage at +BLOCK_OFFSET, and N6 at the feedback stage's columns
    -3 to -4, which are the same places in the cell as N5's.
    """
    mux, stage = -BLOCK_OFFSET, BLOCK_OFFSET
    feedback = feedback_half(sizes, "ZB", "Z", "YB", "Y", FEEDBACK_UPPER)
    n6_middle = t.NMOS_TOP - sizes["N6"].finger // 2
    fb_middle = t.PMOS_BOTTOM + sizes["PZ2"].finger // 2
    return shifted(mux_upper(sizes), mux) + shifted(feedback, stage) + shifted([
        Stack("n", -4, ("PCy", ("N6", "ZB"), "YB")),
        Via(-4, n6_middle),

        # YB from the output bar to N6
        Metal1(-3, n6_middle, OUTPUT_BAR),
        Bar(-3, -BLOCK_OFFSET * 2 + 2, OUTPUT_BAR),

        # gate of N6 from ZB over the PMOS
        Metal1(-1, fb_middle, FEEDBACK_TOP),
        Bar(-1, -3.5, FEEDBACK_TOP),
        SharedGate(-3.5, t.NMOS_TOP, FEEDBACK_TOP),
        Pad(-3.5, FEEDBACK_TOP),

        # YB over both blocks to the far input, at column 2 of the stage
        Metal1(-BLOCK_OFFSET * 2 - 2.5, OUTPUT_BAR, UPPER_TOP),
        Bar(-BLOCK_OFFSET * 2 - 2.5, 2, UPPER_TOP),
        Via(2, UPPER_TOP),
    ], stage)


def mux_f(name, summary, sites, width, pmos_width, feedback_width):
    main = mux(name, summary, sites, width, pmos_width)
    small = Device(feedback_width)
    table = dict(main.sizes)
    table.update({device: small for device in ("N5", "N6") + FEEDBACK_LOWER + FEEDBACK_UPPER})
    return Cell(name=name, summary=summary, sites=sites, pins=MUX_F_PINS, sizes=table,
                half=mux_f_lower, upper=mux_f_upper, model=MUX_F_MODEL)


# ------------------------------------------------------------------------
# library
# ------------------------------------------------------------------------

CELLS = {cell.name: cell for cell in (
    buffer("wa_pal2n_buf", "PAL-2N buffer", "pal2n", sites=6,
           input_width=500, pmos_width=500),
    # Two more Metal2 crossings (A and AB) take one more site, so that the
    # cell keeps Metal2 clear of its sides. The 0.9 um PMOS hold a 1 on
    # 20 fF within 0.1 vdd of PCy up to 200 MHz at typ_1p20V_25C as the
    # output stage of the PAL-2NF1 chain, where 0.5 um failed (the bench
    # report of the WALC cells, Section 3).
    buffer("wa_pal2nb_buf", "PAL-2NB buffer", "pal2nb", sites=7,
           input_width=500, pmos_width=900),
    # N5 and N6 share the input NMOS diffusion and so its finger. A 0.3 um
    # finger there would step the diffusion beside a shared contact, 40 nm
    # from the feedback gate's end cap where the kit asks 70 nm. The widths
    # are the largest that six sites draw in one finger, 0.6 um NMOS and
    # 0.9 um PMOS, which the loaded fifth stage of the PAL-2NF2 chain needs
    # at 100 MHz and mos_ss 125 C (the bench report, Section 3).
    buffer("wa_pal2nf_buf_1", "PAL-2NF buffer", "pal2nf", sites=6,
           input_width=600, pmos_width=900, feedback_width=600),
    mux("wa_pal2n_mux2", "PAL-2N 2:1 multiplexer", sites=8, width=500, pmos_width=500),
    mux_f("wa_pal2nf_mux2", "PAL-2NF 2:1 multiplexer", sites=17, width=500, pmos_width=500,
          feedback_width=300),
)}


def cell(name):
    if name not in CELLS:
        raise CellError(f"no cell named '{name}'; cells are {', '.join(sorted(CELLS))}")
    return CELLS[name]
