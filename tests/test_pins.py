# ------------------------------------------------------------------------
# test_pins.py  Room for a router's Via1 on every input pad
# ------------------------------------------------------------------------

import json
import shutil
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from planted import patched_copy, run_python
from walc import cells, kit

ROOT    = Path(__file__).resolve().parents[1]
BUILT   = ROOT / "build" / "gds"
CASES   = Path(__file__).parent / "cases"
PLANTED = CASES / "planted" / "mux_pad_row_raised.patch"
NAMES   = sorted(cells.CELLS)
CLOCKS  = ("PCy", "PCz")

# GDS layers of the kit
METAL1      = (8, 0)
METAL1_TEXT = (8, 25)
METAL2      = (10, 0)
METAL2_TEXT = (10, 25)
VIA1        = (19, 0)

# kit rule files
LAYER_RULES = Path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")
DRC_RULES   = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
RULE_TABLE  = Path("libs.tech/klayout/tech/drc/docs/extra_rules.md")
RULE_NAMES  = ("V1_a", "V1_c", "V1_c1", "Mn_b", "Mn_c", "Mn_c1")

# If nothing lies this close, the space is reported as this value.
SEARCH = 1000


class AccessError(Exception):
    pass


@dataclass(frozen=True)
class Rules:
    """Via1 cut and enclosures and the Metal2 space, in nm."""
    cut: int
    metal1_side: int
    metal1_end: int
    metal2_side: int
    metal2_end: int
    metal2_space: int

    def halves(self, side, end):
        """Half sizes of an enclosure with its end caps along x, then along y."""
        half = self.cut // 2
        return ((half + end, half + side), (half + side, half + end))


@dataclass(frozen=True)
class Access:
    pin: str
    x: int
    y: int
    landing: tuple
    space: int


def nm(value):
    return round(value * 1000)


@pytest.fixture(scope="module")
def rules():
    root = kit.kit_root()
    params = json.loads((root / LAYER_RULES).read_text())["techParams"]
    values = {name: nm(params[name]) for name in RULE_NAMES}
    return Rules(cut=values["V1_a"], metal1_side=values["V1_c"], metal1_end=values["V1_c1"],
                 metal2_side=values["Mn_c"], metal2_end=values["Mn_c1"],
                 metal2_space=values["Mn_b"])


# ------------------------------------------------------------------------
# via at each input pad
# ------------------------------------------------------------------------

def input_pins(cell):
    return [name for name, direction in cell.pins
            if direction == cells.INPUT and name not in CLOCKS]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def labels(layout, top):
    """Label places by net, from the Metal1 and Metal2 text layers."""
    places = {}
    for layer in (METAL1_TEXT, METAL2_TEXT):
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.text
                places.setdefault(text.string, []).append((text.x, text.y))
    return places


def centred(x, y, half):
    return db.Region(db.Box(x - half[0], y - half[1], x + half[0], y + half[1]))


def via_access(path, name, pins, rules):
    """Metal2 space of a Via1 centred on each pin's label, in both Metal2 forms.

    The generator puts an input label at the centre of its pad, where a
    router can always place a Via1 whose Metal1 lies on the pin. The kit's
    single-cut vias put the 0.05 um Metal2 end caps either along x or along
    y, and a router may take either, so both are measured. Metal2 on a
    Via1 that the pad already holds (the crossing of S or SB) is the pin's
    own and is left out. Every other Metal2 shape of the cell is measured.
    """
    if not path.is_file():
        raise AccessError(f"{path.name} is not built, run make first")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    if top is None:
        raise AccessError(f"{path.name} holds no cell {name}")
    metal1 = region(layout, top, METAL1)
    metal2 = region(layout, top, METAL2)
    cuts = region(layout, top, VIA1)
    places = labels(layout, top)

    found = []
    for pin in pins:
        if pin not in places:
            raise AccessError(f"{name}: pin {pin} has no label in {path.name}")
        for x, y in places[pin]:
            marker = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
            pad = metal1.interacting(marker)
            fits = [(centred(x, y, half) - pad).is_empty()
                    for half in rules.halves(rules.metal1_side, rules.metal1_end)]
            if not any(fits):
                raise AccessError(f"{name}: the Metal1 under the label of {pin} at "
                                  f"({x}, {y}) cannot hold a Via1 cut")
            own = metal2.interacting(cuts & pad)
            others = metal2 - own
            for half in rules.halves(rules.metal2_side, rules.metal2_end):
                landing = centred(x, y, half)
                if not landing.interacting(others).is_empty():
                    space = 0
                else:
                    pairs = landing.separation_check(others, SEARCH)
                    space = min((pair.distance() for pair in pairs.each()), default=SEARCH)
                found.append(Access(pin, x, y, (2 * half[0], 2 * half[1]), space))
    return found


def short(found, rules):
    return [access for access in found if access.space < rules.metal2_space]


def describe(found):
    return ", ".join(f"{a.pin} at ({a.x}, {a.y}) with Metal2 {a.landing[0]} by "
                     f"{a.landing[1]} nm: {a.space} nm" for a in found)


@pytest.mark.parametrize("name", NAMES)
def test_every_input_pad_takes_a_via1(name, rules):
    cell = cells.cell(name)
    try:
        found = via_access(BUILT / f"{name}.gds", name, input_pins(cell), rules)
    except AccessError as error:
        pytest.fail(str(error))
    assert {access.pin for access in found} == set(input_pins(cell))
    missed = short(found, rules)
    assert not missed, f"under M2.b ({rules.metal2_space} nm): {describe(missed)}"


def test_via_rules_agree_with_the_drc_deck(rules):
    """The pycell rules against the DRC deck, and Mn_c1 against the rule table."""
    root = kit.kit_root()
    deck = json.loads((root / DRC_RULES).read_text())["drc_rules"]
    for name, value in (("V1_a", rules.cut), ("V1_c", rules.metal1_side),
                        ("V1_c1", rules.metal1_end), ("Mn_b", rules.metal2_space),
                        ("Mn_c", rules.metal2_side)):
        assert nm(deck[name]) == value, name
    table = (root / RULE_TABLE).read_text()
    row = next(line for line in table.splitlines()
               if line.startswith("|") and line.split("|")[1].strip() == "M2.c1")
    assert nm(float(row.split("|")[3])) == rules.metal2_end


@pytest.mark.parametrize("name", NAMES)
def test_outputs_carry_their_own_metal2(name):
    """Output labels sit on 0.16 um strips that hold no Via1, so the router takes Metal2."""
    path = ROOT / "build" / "lef" / f"{name}.lef"
    if not path.is_file():
        pytest.fail(f"{path.name} is not built, run make first")
    text = path.read_text()
    for pin, direction in cells.cell(name).pins:
        if direction != cells.OUTPUT:
            continue
        assert f"  PIN {pin}\n" in text, f"{name}.lef has no pin {pin}"
        body = text.split(f"  PIN {pin}\n")[1].split(f"  END {pin}\n")[0]
        assert "LAYER Metal2 ;" in body, f"{name}: output {pin} has no Metal2"


# ------------------------------------------------------------------------
# the check on small drawn cases
# ------------------------------------------------------------------------

CASE = "wa_case"


def case_gds(path, metal2=(), label=True):
    """One 0.30 um input pad A at (1000, 1000), with Metal2 boxes beside it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CASE)
    top.shapes(layout.layer(*METAL1)).insert(db.Box(850, 850, 1150, 1150))
    if label:
        top.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text("A", db.Trans(1000, 1000)))
    for box in metal2:
        top.shapes(layout.layer(*METAL2)).insert(db.Box(*box))
    layout.write(str(path))
    return path


def test_clear_pad_passes(tmp_path, rules):
    path = case_gds(tmp_path / "case.gds", [(1100, 1355, 1300, 3000)])
    found = via_access(path, CASE, ["A"], rules)
    assert sorted(a.space for a in found) == [210, 255]
    assert not short(found, rules)


def test_metal2_too_near_fails(tmp_path, rules):
    path = case_gds(tmp_path / "case.gds", [(1155, 1330, 1355, 3000)])
    found = via_access(path, CASE, ["A"], rules)
    assert [a.landing for a in short(found, rules)] == [(200, 290)]


def test_metal2_over_the_pad_fails(tmp_path, rules):
    path = case_gds(tmp_path / "case.gds", [(1120, 500, 1320, 3000)])
    found = via_access(path, CASE, ["A"], rules)
    assert [a.space for a in found] == [0, 20]


def test_missing_gds_fails(tmp_path, rules):
    with pytest.raises(AccessError, match="not built, run make first"):
        via_access(tmp_path / "absent.gds", CASE, ["A"], rules)


def test_missing_pin_fails(tmp_path, rules):
    path = case_gds(tmp_path / "case.gds", label=False)
    with pytest.raises(AccessError, match="pin A has no label"):
        via_access(path, CASE, ["A"], rules)


# ------------------------------------------------------------------------
# planted case: the pad row back at its old height
# ------------------------------------------------------------------------

PLANTED_CELL = "wa_pal2nf_mux2"
BUILD_CELL   = "import sys; from walc.cli import main; sys.exit(main(sys.argv[1:]))"


def test_planted_pad_row_fails(tmp_path, rules):
    """The patched copy of walc builds wa_pal2nf_mux2 with Magic, and the check fails on it."""
    if not shutil.which("magic"):
        pytest.fail("magic is not on the PATH")
    copy = patched_copy(tmp_path, PLANTED.name)
    build = tmp_path / "build"
    result = run_python(copy, BUILD_CELL, "--build", build, "cells", "--jobs", "1", PLANTED_CELL)
    assert result.returncode == 0, result.stderr

    cell = cells.cell(PLANTED_CELL)
    found = via_access(build / "gds" / f"{PLANTED_CELL}.gds", PLANTED_CELL,
                       input_pins(cell), rules)
    assert {access.pin for access in short(found, rules)} == {"IN1", "IN2", "IN1B"}
