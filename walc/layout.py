# ------------------------------------------------------------------------
# layout.py  Shapes of a cell from its description
# ------------------------------------------------------------------------

from dataclasses import dataclass, field, replace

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

    def touches(self, other):
        return (self.x0 <= other.x1 and other.x0 <= self.x1 and
                self.y0 <= other.y1 and other.y0 <= self.y1)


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
        return len(self.rects) - 1

    def centred(self, layer, x, y, width, height):
        return self.box(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def label(self, net, layer, x0, y0, x1, y1):
        self.labels.append(Label(net, layer, Rect(layer, x0, y0, x1, y1)))

    def layer(self, name):
        return [rect for rect in self.rects if rect.layer == name]


# ------------------------------------------------------------------------
# devices and their sizes
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    """Total width in nm, drawn as fingers of equal width in one diffusion."""
    width: int
    fingers: int = 1

    @property
    def finger(self):
        if self.fingers < 1 or self.width % self.fingers:
            raise LayoutError(f"width {self.width} nm does not split into "
                              f"{self.fingers} equal fingers")
        return self.width // self.fingers


class Sizes:
    """Device sizes of one half, which remembers every name it is asked for.

    The upper half is described with the lower half's device names, so
    names maps them to the devices it draws, for messages.
    """

    def __init__(self, devices, names=None):
        self.devices = dict(devices)
        self.names = names or {}
        self.read = set()

    def __getitem__(self, name):
        if name not in self.devices:
            raise LayoutError(f"device {self.names.get(name, name)} has no size")
        self.read.add(name)
        return self.devices[name]


# ------------------------------------------------------------------------
# primitives of a half
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Stack:
    """One diffusion with its gates: nets alternate contact, (device, gate), contact.

    A device with several fingers appears once for each finger, and its
    fingers share the contacts between them.
    """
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
    bottom: int = t.NMOS_TOP
    top: int = t.PMOS_BOTTOM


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
    """Vertical Metal1 at a column."""
    column: float
    y0: int
    y1: int


@dataclass(frozen=True)
class Bar:
    """Horizontal Metal1 between two columns."""
    column0: float
    column1: float
    y: int


@dataclass(frozen=True)
class Crossing:
    """Metal2 from the via at (column, y) to the nearest via of the other half.

    The other half is this one turned about the cell centre, so the wire
    lands on what that half draws at column -column of its own description.
    """
    column: float
    y: int
    net: str = ""


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    column: float
    y: int


# column fields of each primitive
COLUMNS = {
    Stack: ("first",),
    Jog: ("gate", "pad"),
    SharedGate: ("gate",),
    Pad: ("column",),
    Strap: ("column",),
    Via: ("column",),
    Metal1: ("column",),
    Bar: ("column0", "column1"),
    Crossing: ("column",),
    Pin: ("column",),
}


def shifted(items, offset):
    """Items moved by offset columns, which need not be whole."""
    moved = []
    for item in items:
        names = COLUMNS.get(type(item))
        if names is None:
            raise LayoutError(f"no columns known for {type(item).__name__}")
        moved.append(replace(item, **{name: getattr(item, name) + offset for name in names}))
    return moved


# ------------------------------------------------------------------------
# drawing a half
# ------------------------------------------------------------------------

@dataclass
class Half:
    """Shapes of one half, with what the whole cell still has to join."""
    drawing: Drawing = field(default_factory=Drawing)
    crossings: list = field(default_factory=list)
    strips: list = field(default_factory=list)
    fingers: dict = field(default_factory=dict)


def zone(kind, width):
    if kind == "n":
        if width > t.NMOS_MAX:
            raise LayoutError(f"NMOS finger of {width} nm is over the zone's {t.NMOS_MAX} nm")
        return t.NMOS_TOP - width, t.NMOS_TOP
    if kind == "p":
        if width > t.PMOS_MAX:
            raise LayoutError(f"PMOS finger of {width} nm is over the zone's {t.PMOS_MAX} nm")
        return t.PMOS_BOTTOM, t.PMOS_BOTTOM + width
    raise LayoutError(f"stack kind '{kind}' is neither n nor p")


def stack_width(stack, sizes):
    """Finger width shared by every gate of a stack."""
    devices = [net[0] for net in stack.nets[1::2]]
    widths = {sizes[name].finger for name in devices}
    if len(widths) != 1:
        raise LayoutError(f"fingers of devices {devices} in one stack differ in width")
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


def draw_stack(half, stack, sizes, width):
    if len(stack.nets) % 2 == 0 or len(stack.nets) < 3:
        raise LayoutError(f"stack {stack.nets} must alternate contact, gate, contact")
    finger = stack_width(stack, sizes)
    y0, y1 = zone(stack.kind, finger)
    drawing = half.drawing
    diffusion = "ndiff" if stack.kind == "n" else "pdiff"
    contact = "ndc" if stack.kind == "n" else "pdc"
    columns = len(stack.nets) // 2 + 1
    left = t.column_x(stack.first, width) - t.CONTACT // 2 - t.DIFF_SURROUND
    right = t.column_x(stack.first + columns - 1, width) + t.CONTACT // 2 + t.DIFF_SURROUND
    drawing.box(diffusion, left, y0, right, y1)

    for index, (device, _gate) in enumerate(stack.nets[1::2]):
        x = t.column_x(stack.first + index + 0.5, width)
        drawing.box("poly", x - t.GATE_LENGTH // 2, y0 - t.POLY_ENDCAP,
                    x + t.GATE_LENGTH // 2, y1 + t.POLY_ENDCAP)
        half.fingers[device] = half.fingers.get(device, 0) + 1

    rows = contact_rows(y0, y1)
    for index in range(columns):
        x = t.column_x(stack.first + index, width)
        for row in rows:
            drawing.box(contact, x - t.CONTACT // 2, row, x + t.CONTACT // 2, row + t.CONTACT)
        strip = drawing.box("m1", x - t.CONTACT // 2, rows[0] - t.M1_END,
                            x + t.CONTACT // 2, rows[-1] + t.CONTACT + t.M1_END)
        half.strips.append((strip, stack.kind))


PAD = 300
STRAP_SHORT = 200


def draw_jog(half, jog, sizes, width):
    x = t.column_x(jog.gate, width)
    pad = t.column_x(jog.pad, width)
    gate = t.GATE_LENGTH // 2
    half.drawing.box("poly", x - gate, min(jog.edge, jog.y - jog.half),
                     x + gate, max(jog.edge, jog.y + jog.half))
    if pad != x:
        half.drawing.box("poly", min(x, pad) - gate, jog.y - jog.half,
                         max(x, pad) + gate, jog.y + jog.half)


def draw_shared(half, shared, sizes, width):
    x = t.column_x(shared.gate, width)
    half.drawing.box("poly", x - t.GATE_LENGTH // 2, shared.bottom,
                     x + t.GATE_LENGTH // 2, shared.top)


def draw_pad(half, pad, sizes, width):
    x = t.column_x(pad.column, width)
    drawing = half.drawing
    drawing.centred("poly", x, pad.y, PAD, PAD)
    drawing.centred("pc", x, pad.y, t.CONTACT, t.CONTACT)
    drawing.centred("m1", x, pad.y, PAD, PAD)
    if pad.via:
        drawing.centred("via1", x, pad.y, t.VIA, t.VIA)


def draw_strap(half, strap, sizes, width):
    x = t.column_x(strap.column, width)
    half.drawing.box("m1", x - t.CONTACT // 2, t.VSS_RAILS[0],
                     x + t.CONTACT // 2, t.NMOS_TOP - STRAP_SHORT)


def draw_via(half, via, sizes, width):
    x = t.column_x(via.column, width)
    half.drawing.centred("m1", x, via.y, t.VIA + 2 * t.VIA_SIDE, t.VIA + 2 * t.VIA_END)
    half.drawing.centred("via1", x, via.y, t.VIA, t.VIA)


def draw_metal1(half, wire, sizes, width):
    x = t.column_x(wire.column, width)
    half.drawing.box("m1", x - t.CONTACT // 2, min(wire.y0, wire.y1),
                     x + t.CONTACT // 2, max(wire.y0, wire.y1))


def draw_bar(half, bar, sizes, width):
    x0 = t.column_x(min(bar.column0, bar.column1), width)
    x1 = t.column_x(max(bar.column0, bar.column1), width)
    half.drawing.box("m1", x0 - t.CONTACT // 2, bar.y - t.CONTACT // 2,
                     x1 + t.CONTACT // 2, bar.y + t.CONTACT // 2)


def draw_crossing(half, crossing, sizes, width):
    half.crossings.append((t.column_x(crossing.column, width), crossing.y,
                           crossing.net or f"column {crossing.column:g}"))


def draw_pin(half, pin, sizes, width):
    x = t.column_x(pin.column, width)
    size = t.CONTACT // 2
    half.drawing.label(pin.net, pin.layer, x - size, pin.y - size, x + size, pin.y + size)


DRAWERS = {
    Stack: draw_stack,
    Jog: draw_jog,
    SharedGate: draw_shared,
    Pad: draw_pad,
    Strap: draw_strap,
    Via: draw_via,
    Metal1: draw_metal1,
    Bar: draw_bar,
    Crossing: draw_crossing,
    Pin: draw_pin,
}


def union_area(rects):
    """Area covered by rectangles, by compressed coordinates."""
    xs = sorted({v for r in rects for v in (r.x0, r.x1)})
    ys = sorted({v for r in rects for v in (r.y0, r.y1)})
    area = 0
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            if any(r.x0 <= left and right <= r.x1 and r.y0 <= bottom and top <= r.y1
                   for r in rects):
                area += (right - left) * (top - bottom)
    return area


def component(rects, start):
    """Indices of the rectangles joined to rects[start]."""
    joined = {start}
    frontier = [start]
    while frontier:
        current = rects[frontier.pop()]
        for index, rect in enumerate(rects):
            if index not in joined and current.touches(rect):
                joined.add(index)
                frontier.append(index)
    return joined


def metal1_area(rects, index):
    """Area of the Metal1 joined to rects[index]."""
    metal = [i for i, r in enumerate(rects) if r.layer == "m1"]
    joined = component([rects[i] for i in metal], metal.index(index))
    return union_area([rects[metal[i]] for i in joined])


def stretch_strips(half):
    """Lengthen contact strips whose Metal1 falls short of the minimum area.

    NMOS strips grow down and PMOS strips up, away from the channel, which
    keeps the channel free for gate pads. A strip under a via landing gains
    less than its own growth, so the growth is repeated until it holds.
    """
    rects = half.drawing.rects
    for index, kind in half.strips:
        for _ in range(8):
            area = metal1_area(rects, index)
            if area >= t.METAL1_AREA:
                break
            strip = rects[index]
            grow = -(-(t.METAL1_AREA - area) // (strip.x1 - strip.x0))
            grow += -grow % 5
            if kind == "n":
                rects[index] = Rect("m1", strip.x0, strip.y0 - grow, strip.x1, strip.y1)
            else:
                rects[index] = Rect("m1", strip.x0, strip.y0, strip.x1, strip.y1 + grow)
        else:
            raise LayoutError(f"Metal1 at x = {rects[index].x0} nm stays under the minimum area")


def draw_half(items, sizes, width):
    half = Half()
    for item in items:
        drawer = DRAWERS.get(type(item))
        if drawer is None:
            raise LayoutError(f"no drawing for {type(item).__name__}")
        drawer(half, item, sizes, width)

    for device, count in sorted(half.fingers.items()):
        if count != sizes[device].fingers:
            raise LayoutError(f"device {device} is drawn with {count} fingers, "
                              f"its size asks for {sizes[device].fingers}")
    stretch_strips(half)
    return half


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


def centre_x(rect):
    return (rect.x0 + rect.x1) // 2


def join_crossings(cell, crossings, own, other, upward):
    """Metal2 from each crossing's via to the nearest via of the other half."""
    wires = []
    reach = t.VIA // 2 + t.VIA_END
    half = t.METAL2_WIDTH // 2
    for x, y, net in crossings:
        if not any(centre_x(v) == x and (v.y0 + v.y1) // 2 == y for v in own):
            raise LayoutError(f"{cell.name}: crossing of {net} starts on no via")
        ahead = [(v.y0 + v.y1) // 2 for v in other if centre_x(v) == x]
        ahead = [v for v in ahead if (v > y if upward else v < y)]
        if not ahead:
            raise LayoutError(f"{cell.name}: the halves miss each other, the crossing "
                              f"of {net} finds no via in the other half")
        end = min(ahead) if upward else max(ahead)
        wires.append(Rect("m2", x - half, min(y, end) - reach, x + half, max(y, end) + reach))
    return wires


# layers that keep their distance from the cell sides
INNER_LAYERS = ("ndiff", "pdiff", "poly", "pc", "ndc", "pdc", "m1", "via1")


def check_sides(cell, rects):
    width = cell.width
    for rect in rects:
        if rect.layer in INNER_LAYERS and (rect.x0 < t.SIDE_MARGIN or
                                           rect.x1 > width - t.SIDE_MARGIN):
            raise LayoutError(f"{cell.name}: {rect.layer} at x = {rect.x0} to {rect.x1} nm "
                              f"is within {t.SIDE_MARGIN} nm of a side")
        if rect.layer == "pdiff" and (rect.x0 < t.PDIFF_SIDE or
                                      rect.x1 > width - t.PDIFF_SIDE):
            raise LayoutError(f"{cell.name}: PMOS diffusion at x = {rect.x0} to {rect.x1} nm "
                              f"is within {t.PDIFF_SIDE} nm of a side")
        if rect.layer == "m2" and (rect.x0 < t.METAL2_SIDE or
                                   rect.x1 > width - t.METAL2_SIDE):
            raise LayoutError(f"{cell.name}: Metal2 at x = {rect.x0} to {rect.x1} nm is "
                              f"within {t.METAL2_SIDE} nm of a side")


def draw_cell(cell):
    """Template, lower half, and the upper half turned about the cell centre.

    A cell without an upper description draws its lower description again
    with the turned devices' sizes and renames the nets by turn_names. A
    cell with one draws it as given, with its own device and net names.
    """
    width = cell.width
    lower_sizes = Sizes(cell.sizes)
    if cell.upper is None:
        upper_names = cell.turn_devices
        upper_sizes = Sizes({lower: cell.sizes[upper] for lower, upper in upper_names.items()
                             if upper in cell.sizes}, names=upper_names)
        upper_items = cell.half(upper_sizes)
        turn_names = cell.turn_names
    else:
        upper_names = {name: name for name in cell.sizes}
        upper_sizes = Sizes(cell.sizes)
        upper_items = cell.upper(upper_sizes)
        turn_names = {}
    lower = draw_half(cell.half(lower_sizes), lower_sizes, width)
    upper = draw_half(upper_items, upper_sizes, width)

    read = lower_sizes.read | {upper_names[name] for name in upper_sizes.read}
    unread = sorted(set(cell.sizes) - read)
    if unread:
        raise LayoutError(f"{cell.name}: sizes of {', '.join(unread)} are read by no device")

    lower_rects = lower.drawing.rects
    upper_rects = [rect.turned(width) for rect in upper.drawing.rects]
    check_sides(cell, lower_rects + upper_rects)

    turned_crossings = [(width - x, t.CELL_HEIGHT - y, turn_names.get(net, net))
                        for x, y, net in upper.crossings]
    lower_vias = [r for r in lower_rects if r.layer == "via1"]
    upper_vias = [r for r in upper_rects if r.layer == "via1"]
    wires = join_crossings(cell, lower.crossings, lower_vias, upper_vias, upward=True)
    wires += join_crossings(cell, turned_crossings, upper_vias, lower_vias, upward=False)
    check_sides(cell, wires)

    drawing = draw_template(width)
    drawing.rects += lower_rects + upper_rects + wires
    drawing.labels += lower.drawing.labels
    drawing.labels += [label.turned(width, turn_names) for label in upper.drawing.labels]
    return Drawing(list(dict.fromkeys(drawing.rects)), list(dict.fromkeys(drawing.labels)))
