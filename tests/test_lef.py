# ------------------------------------------------------------------------
# test_lef.py  Via1 cuts in the cells' LEF abstracts
# ------------------------------------------------------------------------

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from walc import cells, cli, kit, lef

CASES    = Path(__file__).parent / "cases"
NAMES    = sorted(cells.CELLS)
VIA1_GDS = (19, 0)
OUTSIDE  = (2305, 3005, 2495, 3195)


def via1_rects(lines):
    """Via1 RECTs of LEF lines by where they stand: (pin, port number) or ("OBS", 1)."""
    found = {}
    owner, port, layer = None, 0, None
    for line in lines:
        words = line.split()
        if words[:1] == ["PIN"]:
            owner, port = words[1], 0
        elif words == ["PORT"]:
            port += 1
        elif words == ["OBS"]:
            owner, port = "OBS", 1
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == "Via1":
            found.setdefault((owner, port), []).append(" ".join(words[1:5]))
    return found


def placed(case, *cuts):
    return lef.add_via1(lef.macro_body(CASES / case, "wa_case"), list(cuts), "wa_case")


# ------------------------------------------------------------------------
# built cells against their GDS
# ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def magic_build(tmp_path_factory):
    """Every cell built by Magic, which must be on the PATH with the kit under PDK_ROOT."""
    if not shutil.which("magic"):
        pytest.fail("magic is not on the PATH")
    try:
        kit.kit_root()
    except kit.KitError as error:
        pytest.fail(str(error))
    build = tmp_path_factory.mktemp("build")
    if cli.main(["--build", str(build), "cells"]) != 0:
        pytest.fail("walc cells failed, see its messages above")
    return build


def gds_cuts(path, name):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*VIA1_GDS)
    if index is None:
        pytest.fail(f"{path.name} has no Via1 layer")
    cuts = []
    shapes = layout.cell(name).begin_shapes_rec(index)
    while not shapes.at_end():
        polygon = shapes.shape().dpolygon.transformed(shapes.dtrans())
        assert polygon.is_box(), f"{path.name}: Via1 shape {polygon} is not a box"
        box = polygon.bbox()
        cuts.append(tuple(round(v * 1000) for v in (box.left, box.bottom, box.right, box.top)))
        shapes.next()
    return cuts


def unmatched(boxes, others):
    """Boxes with no partner within 1 nm, and the others left over."""
    left = list(others)
    missing = []
    for box in boxes:
        partner = next((o for o in left if all(abs(a - b) <= 1 for a, b in zip(box, o))), None)
        if partner is None:
            missing.append(box)
        else:
            left.remove(partner)
    return missing, left


@pytest.mark.parametrize("name", NAMES)
def test_lef_holds_the_gds_via1_cuts(magic_build, name):
    gds = gds_cuts(magic_build / "gds" / f"{name}.gds", name)
    lines = (magic_build / "lef" / f"{name}.lef").read_text().splitlines()
    rects = [rect for group in via1_rects(lines).values() for rect in group]
    cuts = [tuple(round(float(word) * 1000) for word in rect.split()) for rect in rects]

    assert gds, f"{name}.gds has no Via1 cut"
    missing, extra = unmatched(gds, cuts)
    assert not missing, f"{name}.lef lacks the GDS Via1 cuts {missing}"
    assert not extra, f"{name}.lef has Via1 RECTs {extra} that the GDS lacks"


# ------------------------------------------------------------------------
# placing cuts in Magic's LEF
# ------------------------------------------------------------------------

def test_drawn_via1_gives_the_kit_cut():
    assert lef.via1_cut((830, 2210, 1030, 2410)) == (835, 2215, 1025, 2405)
    with pytest.raises(lef.LefError, match="only a 200 nm square"):
        lef.via1_cut((830, 2210, 1030, 2620))


def test_via_in_a_pin_lands_in_its_port():
    """Cuts come out sorted, and one that spans two Metal1 RECTs of Y still counts."""
    lines = placed("via1_pins.lef", (835, 4685, 1025, 4875), (835, 2215, 1025, 2405))
    assert via1_rects(lines) == {("Y", 1): ["0.835 2.215 1.025 2.405", "0.835 4.685 1.025 4.875"]}
    assert ("      LAYER Via1 ;\n"
            "        RECT 0.835 2.215 1.025 2.405 ;\n"
            "        RECT 0.835 4.685 1.025 4.875 ;\n"
            "      LAYER Metal2 ;\n") in "\n".join(lines)


def test_via_in_the_upper_rail_lands_in_the_second_vss_port():
    lines = placed("via1_pins.lef", (1345, 6500, 1535, 6690))
    assert via1_rects(lines) == {("VSS", 2): ["1.345 6.500 1.535 6.690"]}


@pytest.mark.parametrize("case", ["via1_pins.lef", "via1_obs.lef"])
def test_via_outside_every_pin_lands_in_obs(case):
    lines = placed(case, OUTSIDE)
    assert via1_rects(lines) == {("OBS", 1): ["2.305 3.005 2.495 3.195"]}
    assert [line.strip() for line in lines].count("OBS") == 1


def test_via_in_two_pins_fails():
    with pytest.raises(lef.LefError, match="lies in the metal of Y and YB"):
        placed("via1_short.lef", (835, 2215, 1025, 2405))


def test_via_on_a_pin_without_metal2_fails():
    with pytest.raises(lef.LefError, match="meets the metal of A but lies in no pin's"):
        placed("via1_pins.lef", (325, 1655, 515, 1845))
