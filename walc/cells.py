# ------------------------------------------------------------------------
# cells.py  Descriptions of the WALC cells
# ------------------------------------------------------------------------

from dataclasses import dataclass, field
from functools import partial
from typing import Callable

from walc import template as t
from walc.layout import (PAD, Bar, Crossing, Device, Jog, LayoutError, Metal1, Pad, Pin,
                         SharedGate, Stack, Strap, Via, contact_rows)


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Model:
    """Pins of a stage modelled as a storage element clocked by its power clock.

    outputs pairs each output with the input it follows. hold_edge is the
    clock edge until which the pair must not swap: a stage whose clamps are
    gated by its outputs ignores a late swap, one whose clamps are gated by
    its inputs follows a swap until the clock falls.
    """
    clock: str
    pairs: tuple
    outputs: tuple
    hold_edge: str = "rise"

    @property
    def inputs(self):
        return tuple(pin for pair in self.pairs for pin in pair)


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

PAIR_TURN = {"A": "AB", "AB": "A", "Y": "YB", "YB": "Y"}

BUFFER_MODEL = Model(clock="PCy", pairs=(("A", "AB"),), outputs=(("Y", "A"), ("YB", "AB")))
BUFFER_B_MODEL = Model(clock="PCy", pairs=(("A", "AB"),), outputs=(("Y", "A"), ("YB", "AB")),
                       hold_edge="fall")
BUFFER_TURN = {"N1": "N2", "N3": "N4", "P1": "P2"}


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
    clamp_gate = "YB" if form == "pal2n" else "AB"
    input_pad = 1 if form == "pal2n" else 2

    items = [
        # devices
        Stack("n", -2, ("VSS", ("N3", clamp_gate), "Y", ("N1", "A"), "PCy")),

        # input gate
        Jog(-0.5, input_pad, t.NMOS_TOP, INPUT_JOG, half=JOG_HALF),
        Pad(input_pad, INPUT_JOG, via=form == "pal2nb"),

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
        Pin("A", "m1", input_pad, INPUT_JOG),
        Pin("Y", "m1", -1, t.CHANNEL),
        Pin("PCy", "m2", 0, t.VDD_RAIL),
    ]

    if pmos.fingers == 1:
        items += [Stack("p", -1, ("Y", ("P1", "YB"), "PCy")),
                  Jog(-0.5, 1, pmos_top, above, half=75)]
    elif pmos.fingers == 2:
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

    if form == "pal2n":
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


def buffer(name, summary, form, sites, input_width, pmos_width, pmos_fingers=1,
           sizes=None):
    if form not in ("pal2n", "pal2nb"):
        raise CellError(f"{name}: buffer form '{form}' is neither pal2n nor pal2nb")
    nmos = Device(input_width)
    pmos = Device(pmos_width, pmos_fingers)
    table = {"N1": nmos, "N2": nmos, "N3": nmos, "N4": nmos, "P1": pmos, "P2": pmos}
    table.update(sizes or {})
    return Cell(name=name, summary=summary, sites=sites, pins=BUFFER_PINS, sizes=table,
                half=partial(buffer_half, form),
                turn_names=PAIR_TURN, turn_devices=BUFFER_TURN,
                model=BUFFER_MODEL if form == "pal2n" else BUFFER_B_MODEL)


# ------------------------------------------------------------------------
# multiplexer stage
# ------------------------------------------------------------------------

MUX_PINS = (("IN1", INPUT), ("IN1B", INPUT), ("IN2", INPUT), ("IN2B", INPUT),
            ("S", INPUT), ("SB", INPUT), ("Y", OUTPUT), ("YB", OUTPUT),
            ("PCy", INPUT), ("VDD", POWER), ("VSS", GROUND))

# Input pads sit under the NMOS, clear of the contact strips (Cnt.e and
# the Metal1 space), which leaves the channel free for the output bars.
MUX_PAD      = 700

# Metal1 bars across the channel: the output, and node c of the FB network
# under it. The PCy vias sit at the strip ends so that both bars fit.
OUTPUT_BAR   = 1920
NODE_BAR     = 1580
NODE_TOP     = OUTPUT_BAR - t.CONTACT // 2 - t.METAL1_SPACE
PCY_NMOS_VIA = 1175
PCY_PMOS_VIA = 2325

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
                half=mux_lower, upper=mux_upper)


# ------------------------------------------------------------------------
# library
# ------------------------------------------------------------------------

CELLS = {cell.name: cell for cell in (
    buffer("wa_pal2n_buf", "PAL-2N buffer", "pal2n", sites=6,
           input_width=500, pmos_width=500),
    # Two more Metal2 crossings (A and AB) take one more site, so that the
    # cell keeps Metal2 clear of its sides.
    buffer("wa_pal2nb_buf", "PAL-2NB buffer", "pal2nb", sites=7,
           input_width=500, pmos_width=500),
    mux("wa_pal2n_mux2", "PAL-2N 2:1 multiplexer", sites=8, width=500, pmos_width=500),
)}


def cell(name):
    if name not in CELLS:
        raise CellError(f"no cell named '{name}'; cells are {', '.join(sorted(CELLS))}")
    return CELLS[name]
