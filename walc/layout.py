# ------------------------------------------------------------------------
# layout.py  Shapes of a cell from its description
# ------------------------------------------------------------------------

from dataclasses import dataclass, field

from walc import template as t


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def turned(self, width):
        return Rect(self.layer, width - self.x1, t.CELL_HEIGHT - self.y1,
                    width - self.x0, t.CELL_HEIGHT - self.y0)


@dataclass(frozen=True)
class Label:
    net: str
    layer: str
    rect: Rect

    def turned(self, width, names):
        return Label(names.get(self.net, self.net), self.layer, self.rect.turned(width))


@dataclass
class Drawing:
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} box {x0} {y0} {x1} {y1}")
        self.rects.append(Rect(layer, x0, y0, x1, y1))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def label(self, net, layer, x0, y0, x1, y1):
        self.labels.append(Label(net, layer, Rect(layer, x0, y0, x1, y1)))

    def extend(self, other):
        self.rects.extend(other.rects)
        self.labels.extend(other.labels)


# ------------------------------------------------------------------------
# primitives of a half
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Stack:
    """One diffusion with its gates: nets alternate contact, gate device, contact."""
    kind: str
    first: float
    nets: tuple


@dataclass(frozen=True)
class Jog:
    """Gate poly from a stack's edge to height y and across to a pad column."""
    gate: float
    pad: float
    edge: int
    y: int
    half: int = 150


@dataclass(frozen=True)
class SharedGate:
    """Gate poly running through the channel from NMOS to PMOS."""
    gate: float


@dataclass(frozen=True)
class Pad:
    """Poly contact with its Metal1 landing, and a via up when asked."""
    column: float
    y: int
    via: bool = False


@dataclass(frozen=True)
class Strap:
    """Metal1 from an NMOS column down to the VSS rail."""
    column: float


@dataclass(frozen=True)
class Via:
    column: float
    y: int


@dataclass(frozen=True)
class Metal1:
    column: float
    y0: int
    y1: int


@dataclass(frozen=True)
class Metal2:
    """Vertical at a column, or horizontal at y0 when column2 is given."""
    column: float
    y0: int
    y1: int = None
    column2: float = None


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    column: float
    y: int


def zone(kind, width):
    if kind == "n":
        if width > t.NMOS_MAX:
            raise LayoutError(f"NMOS width {width} nm is over the zone's {t.NMOS_MAX} nm")
        return t.NMOS_TOP - width, t.NMOS_TOP
    if kind == "p":
        if width > t.PMOS_MAX:
            raise LayoutError(f"PMOS width {width} nm is over the zone's {t.PMOS_MAX} nm")
        return t.PMOS_BOTTOM, t.PMOS_BOTTOM + width
    raise LayoutError(f"stack kind '{kind}' is neither n nor p")


def stack_width(stack, sizes):
    devices = [net[0] for net in stack.nets[1::2]]
    widths = {sizes[name] for name in devices}
    if len(widths) != 1:
        raise LayoutError(f"devices {devices} of one stack differ in width")
    return widths.pop()


def contact_rows(y0, y1):
    room = y1 - y0 - 2 * t.DIFF_SURROUND
    if room < t.CONTACT:
        raise LayoutError(f"diffusion of {y1 - y0} nm cannot hold a contact")
    count = (room - t.CONTACT) // (t.CONTACT + t.CONTACT_GAP) + 1
    span = count * t.CONTACT + (count - 1) * t.CONTACT_GAP
    start = y0 + (y1 - y0 - span) // 2
    start -= start % 5
    return [start + i * (t.CONTACT + t.CONTACT_GAP) for i in range(count)]


def draw_stack(drawing, stack, sizes):
    width = stack_width(stack, sizes)
    y0, y1 = zone(stack.kind, width)
    diffusion = "ndiff" if stack.kind == "n" else "pdiff"
    contact = "ndc" if stack.kind == "n" else "pdc"
    columns = len(stack.nets) // 2 + 1
    left = t.column_x(stack.first) - t.CONTACT // 2 - t.DIFF_SURROUND
    right = t.column_x(stack.first + columns - 1) + t.CONTACT // 2 + t.DIFF_SURROUND
    drawing.box(diffusion, left, y0, right, y1)

    for index in range(columns - 1):
        x = t.column_x(stack.first + index + 0.5)
        drawing.box("poly", x - t.GATE_LENGTH // 2, y0 - t.POLY_ENDCAP,
                    x + t.GATE_LENGTH // 2, y1 + t.POLY_ENDCAP)

    rows = contact_rows(y0, y1)
    for index in range(columns):
        x = t.column_x(stack.first + index)
        for row in rows:
            drawing.box(contact, x - t.CONTACT // 2, row, x + t.CONTACT // 2, row + t.CONTACT)
        strip_column(drawing, stack.kind, x, rows[0] - t.M1_END,
                     rows[-1] + t.CONTACT + t.M1_END)


def strip_column(drawing, kind, x, bottom, top):
    """Metal1 over a contact column, stretched outward to the minimum area."""
    width = t.CONTACT
    shortfall = -(-t.METAL1_AREA // width) - (top - bottom)
    if shortfall > 0:
        if kind == "n":
            bottom -= shortfall
        else:
            top += shortfall
    drawing.box("m1", x - width // 2, bottom, x + width // 2, top)


# ------------------------------------------------------------------------
# the other primitives
# ------------------------------------------------------------------------

PAD = 300
STRAP_SHORT = 200


def draw_jog(drawing, jog, sizes=None):
    x = t.column_x(jog.gate)
    pad = t.column_x(jog.pad)
    half = t.GATE_LENGTH // 2
    drawing.box("poly", x - half, min(jog.edge, jog.y - jog.half),
                x + half, max(jog.edge, jog.y + jog.half))
    if pad != x:
        drawing.box("poly", min(x, pad) - half, jog.y - jog.half,
                    max(x, pad) + half, jog.y + jog.half)


def draw_shared(drawing, shared, sizes=None):
    x = t.column_x(shared.gate)
    drawing.box("poly", x - t.GATE_LENGTH // 2, t.NMOS_TOP, x + t.GATE_LENGTH // 2,
                t.PMOS_BOTTOM)


def draw_pad(drawing, pad, sizes=None):
    x = t.column_x(pad.column)
    y = pad.y
    drawing.centred("poly", x, y, PAD, PAD)
    drawing.centred("pc", x, y, t.CONTACT, t.CONTACT)
    drawing.centred("m1", x, y, PAD, PAD)
    if pad.via:
        drawing.centred("via1", x, y, t.VIA, t.VIA)


def draw_strap(drawing, strap, sizes=None):
    x = t.column_x(strap.column)
    drawing.box("m1", x - t.CONTACT // 2, t.VSS_RAILS[0], x + t.CONTACT // 2, t.NMOS_TOP - STRAP_SHORT)


def draw_via(drawing, via, sizes=None):
    x = t.column_x(via.column)
    drawing.centred("m1", x, via.y, t.VIA + 2 * t.VIA_SIDE, t.VIA + 2 * t.VIA_END)
    drawing.centred("via1", x, via.y, t.VIA, t.VIA)


def draw_metal1(drawing, wire, sizes=None):
    x = t.column_x(wire.column)
    drawing.box("m1", x - t.CONTACT // 2, wire.y0, x + t.CONTACT // 2, wire.y1)


def draw_metal2(drawing, wire, sizes=None):
    reach = t.VIA // 2 + t.VIA_END
    half = t.METAL2_WIDTH // 2
    x = t.column_x(wire.column)
    if wire.column2 is None:
        drawing.box("m2", x - half, min(wire.y0, wire.y1) - reach,
                    x + half, max(wire.y0, wire.y1) + reach)
    else:
        x2 = t.column_x(wire.column2)
        drawing.box("m2", min(x, x2) - reach, wire.y0 - half, max(x, x2) + reach, wire.y0 + half)


def draw_pin(drawing, pin, sizes=None):
    x = t.column_x(pin.column)
    half = t.CONTACT // 2
    drawing.label(pin.net, pin.layer, x - half, pin.y - half, x + half, pin.y + half)


DRAWERS = {
    Stack: draw_stack,
    Jog: draw_jog,
    SharedGate: draw_shared,
    Pad: draw_pad,
    Strap: draw_strap,
    Via: draw_via,
    Metal1: draw_metal1,
    Metal2: draw_metal2,
    Pin: draw_pin,
}


def draw_half(items, sizes):
    drawing = Drawing()
    for item in items:
        drawer = DRAWERS.get(type(item))
        if drawer is None:
            raise LayoutError(f"no drawing for {type(item).__name__}")
        drawer(drawing, item, sizes)
    return drawing


# ------------------------------------------------------------------------
# template and whole cell
# ------------------------------------------------------------------------

RAIL_LABEL = 200


def draw_template(width):
    drawing = Drawing()
    half = t.RAIL_WIDTH // 2
    for y in t.VSS_RAILS:
        drawing.box("m1", 0, y - half, width, y + half)
        drawing.label("VSS", "m1", 0, y - half, RAIL_LABEL, y + half)
        drawing.box("psd", 0, y - t.TAP_HALF, width, y + t.TAP_HALF)
        for x in range(t.TAP_OFFSET, width, t.TAP_PITCH):
            drawing.centred("psc", x, y, t.CONTACT, t.CONTACT)
    y = t.VDD_RAIL
    drawing.box("m1", 0, y - half, width, y + half)
    drawing.label("VDD", "m1", 0, y - half, RAIL_LABEL, y + half)
    drawing.box("nsd", 0, y - t.TAP_HALF, width, y + t.TAP_HALF)
    for x in range(t.TAP_OFFSET, width, t.TAP_PITCH):
        drawing.centred("nsc", x, y, t.CONTACT, t.CONTACT)
    drawing.box("nwell", -t.NWELL_SIDE, t.NWELL_BOTTOM, width + t.NWELL_SIDE, t.NWELL_TOP)
    return drawing


def draw_cell(cell):
    """Template, lower half, and the upper half turned about the cell centre."""
    width = cell.sites * t.SITE_WIDTH
    lower = draw_half(cell.lower, cell.sizes)
    upper = draw_half(cell.upper, cell.sizes) if cell.upper else lower
    drawing = draw_template(width)
    drawing.extend(lower)
    drawing.rects.extend(rect.turned(width) for rect in upper.rects)
    drawing.labels.extend(label.turned(width, cell.turn_names) for label in upper.labels)
    return Drawing(list(dict.fromkeys(drawing.rects)), list(dict.fromkeys(drawing.labels)))
