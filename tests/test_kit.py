# ------------------------------------------------------------------------
# test_kit.py  Template against the kit's own LEF
# ------------------------------------------------------------------------

from pathlib import Path

import pytest

from walc import kit
from walc import template as t

CASES = Path(__file__).parent / "cases"


def test_rail_width_equals_kit():
    assert kit.rail_width(kit.stdcell_lef(), pin="VSS") == t.RAIL_WIDTH / 1000
    assert kit.rail_width(kit.stdcell_lef(), pin="VDD") == t.RAIL_WIDTH / 1000


def test_site_is_two_kit_rows():
    width, height = kit.site_size(kit.stdcell_lef())
    assert width == t.SITE_WIDTH / 1000
    assert 2 * height == pytest.approx(t.CELL_HEIGHT / 1000)
    assert height == pytest.approx(t.VDD_RAIL / 1000)


def test_garbled_lef_fails():
    with pytest.raises(kit.KitError, match="full-width rails"):
        kit.rail_width(CASES / "garbled.lef")


def test_two_rails_fail():
    with pytest.raises(kit.KitError, match="2 full-width rails"):
        kit.rail_width(CASES / "two_rails.lef")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(kit.KitError, match="not found"):
        kit.rail_width(tmp_path / "absent.lef")
    with pytest.raises(kit.KitError, match="not found"):
        kit.site_size(tmp_path / "absent.lef")


def test_missing_macro_fails():
    with pytest.raises(kit.KitError, match="macro sg13g2_nothing"):
        kit.rail_width(kit.stdcell_lef(), macro="sg13g2_nothing")


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_root()
