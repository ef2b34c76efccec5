# ------------------------------------------------------------------------
# cells.py  Descriptions of the WALC cells
# ------------------------------------------------------------------------

from dataclasses import dataclass, field

from walc import template as t
from walc.layout import Jog, Metal1, Metal2, Pad, Pin, SharedGate, Stack, Strap, Via


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    summary: str
    sites: int
    pins: tuple
    sizes: dict
    lower: tuple
    upper: tuple = None
    turn_names: dict = field(default_factory=dict)

    @property
    def width(self):
        return self.sites * t.SITE_WIDTH


# pin directions
INPUT, OUTPUT, POWER, GROUND = "INPUT", "OUTPUT", "POWER", "GROUND"

BUFFER_PINS = (("A", INPUT), ("AB", INPUT), ("Y", OUTPUT), ("YB", OUTPUT),
               ("PCy", INPUT), ("VDD", POWER), ("VSS", GROUND))

PAIR_TURN = {"A": "AB", "AB": "A", "Y": "YB", "YB": "Y"}


# ------------------------------------------------------------------------
# buffer stage
# ------------------------------------------------------------------------

# Gap from a PMOS top edge to the centre of a poly pad above it, set by
# the poly contact to diffusion spacing (Cnt.e).
PAD_ABOVE_PMOS = 220
LOW_JOG = t.NMOS_TOP + 165


def buffer_half(sizes, clamp_gate):
    """Y side of a buffer stage; the YB side is this turned about the centre."""
    nmos_middle = t.NMOS_TOP - sizes["N1"] // 2
    pmos_top = t.PMOS_BOTTOM + sizes["P1"]
    pmos_middle = t.PMOS_BOTTOM + sizes["P1"] // 2
    above = pmos_top + PAD_ABOVE_PMOS
    crossed = clamp_gate == "AB"

    items = [
        # devices
        Stack("n", 0, ("PCy", ("N1", "A"), "Y", ("N3", clamp_gate), "VSS")),
        Stack("p", 1, ("Y", ("P1", "YB"), "PCy")),

        # input gate
        Jog(0.5, 0, t.NMOS_TOP, t.CHANNEL),
        Pad(0, t.CHANNEL, via=crossed),

        # output through the channel
        Metal1(1, nmos_middle, pmos_middle),
        Via(1, pmos_middle),
        Metal2(1, pmos_middle, t.mirror_y(above)),

        # cross-coupled gate from the other half
        Jog(1.5, 3, pmos_top, above),
        Pad(3, above, via=True),

        # power clock and ground
        Via(0, nmos_middle),
        Metal2(0, nmos_middle, column2=2),
        Metal2(2, nmos_middle, t.mirror_y(nmos_middle)),
        Via(2, pmos_middle),
        Strap(2),

        # ports
        Pin("A", "m1", 0, t.CHANNEL),
        Pin("Y", "m1", 1, t.CHANNEL),
        Pin("PCy", "m2", 2, t.VDD_RAIL),
    ]
    if crossed:
        # A narrow jog low in the channel keeps 0.18 um of poly space to
        # the PMOS gate's end cap right above it.
        items += [Jog(1.5, 4, t.NMOS_TOP, LOW_JOG, half=75),
                  Pad(4, t.CHANNEL, via=True),
                  Metal2(4, t.CHANNEL, t.mirror_y(t.CHANNEL))]
    else:
        items.append(SharedGate(1.5))
    return tuple(items)


def buffer(name, summary, clamp_gate, input_width, pmos_width):
    sizes = {"N1": input_width, "N2": input_width, "N3": input_width, "N4": input_width,
             "P1": pmos_width, "P2": pmos_width}
    return Cell(name=name, summary=summary, sites=6, pins=BUFFER_PINS, sizes=sizes,
                lower=buffer_half(sizes, clamp_gate), turn_names=PAIR_TURN)


# ------------------------------------------------------------------------
# library
# ------------------------------------------------------------------------

CELLS = {cell.name: cell for cell in (
    buffer("wa_pal2n_buf", "PAL-2N buffer",
           clamp_gate="YB", input_width=500, pmos_width=500),
    buffer("wa_pal2nb_buf", "PAL-2NB buffer",
           clamp_gate="AB", input_width=500, pmos_width=500),
)}


def cell(name):
    if name not in CELLS:
        raise CellError(f"no cell named '{name}'; cells are {', '.join(sorted(CELLS))}")
    return CELLS[name]
