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
                         SharedGate, Stack, Strap, Via, contact_rows)


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Model:
    """Pins of a stage modelled as a storage element clocked by its power clock.

    The state is function of the true pins of the pairs, taken as the clock
    rises, and outputs[0] is the state gated by the clock, outputs[1] its
    complement. held lists inputs that are low whenever the clock rises,
    such as feedback pins and a later clock. hold_edge is the clock edge
    until which the pairs must not swap: a stage whose clamps are gated by
    its outputs ignores a late swap, one whose clamps are gated by its
    inputs follows a swap until the clock falls. mirrored marks a cell that
    is its own image under the turn that exchanges each pin with its
    complement, so that the complement's arcs equal the true pin's.
    """
    clock: str
    pairs: tuple
    outputs: tuple
    function: str = ""
    held: tuple = ()
    hold_edge: str = "rise"
    mirrored: bool = False

    def __post_init__(self):
        if not self.function:
            object.__setattr__(self, "function", self.pairs[0][0])
        unknown = set(function.pins(self.function)) - {pair[0] for pair in self.pairs}
        if unknown:
            raise CellError(f"function '{self.function}' names {', '.join(sorted(unknown))}, "
                            f"which are not true pins of its pairs")
        if len(self.outputs) != 2:
            raise CellError(f"a stage has an output pair, not {self.outputs}")
        if self.hold_edge not in ("rise", "fall"):
            raise CellError(f"hold edge '{self.hold_edge}' is neither rise nor fall")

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


@dataclass(frozen=True)
class Cell:
    """A double-height cell whose upper half is its lower half turned.

    half(sizes) gives the items of the lower half. The upper half is drawn
    from the same function with the sizes of the turned devices, and its
    nets are renamed by turn_names.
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

BUFFER_MODEL = Model(clock="PCy", pairs=(("A", "AB"),), outputs=("Y", "YB"), mirrored=True)
BUFFER_B_MODEL = Model(clock="PCy", pairs=(("A", "AB"),), outputs=("Y", "YB"),
                       hold_edge="fall", mirrored=True)
BUFFER_TURN = {"N1": "N2", "N3": "N4", "P1": "P2"}

# Z and ZB are low while PCy rises in a pipeline, and the chain bench judges
# the feedback, so the model holds them low.
FEEDBACK_MODEL = Model(clock="PCy", pairs=(("A", "AB"),), outputs=("Y", "YB"),
                       held=("Z", "ZB"), mirrored=True)

MUX_PAIRS = (("IN1", "IN1B"), ("IN2", "IN2B"), ("S", "SB"))
MUX_FUNCTION = "(IN1 & S) | (IN2 & !S)"
MUX_MODEL = Model(clock="PCy", pairs=MUX_PAIRS, outputs=("Y", "YB"), function=MUX_FUNCTION)

# The feedback stage on PCz drives only the feedback gates, as Z and ZB of
# a feedback buffer, so the model holds PCz low for the same reason.
MUX_F_MODEL = Model(clock="PCy", pairs=MUX_PAIRS, outputs=("Y", "YB"), function=MUX_FUNCTION,
                    held=("PCz",))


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
# library
# ------------------------------------------------------------------------

CELLS = {cell.name: cell for cell in (
    buffer("wa_pal2n_buf", "PAL-2N buffer", "pal2n", sites=6,
           input_width=500, pmos_width=500),
    # Two more Metal2 crossings (A and AB) take one more site, so that the
    # cell keeps Metal2 clear of its sides.
    buffer("wa_pal2nb_buf", "PAL-2NB buffer", "pal2nb", sites=7,
           input_width=500, pmos_width=500),
)}


def cell(name):
    if name not in CELLS:
        raise CellError(f"no cell named '{name}'; cells are {', '.join(sorted(CELLS))}")
    return CELLS[name]
