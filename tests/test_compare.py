# ------------------------------------------------------------------------
# test_compare.py  The Liberty comparison of the characterisation study
# ------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from walc import edge
from walc.liberty import LibertyError

ROOT   = Path(__file__).parent.parent
SCRIPT = ROOT / "study" / "characterisation" / "compare_liberty.py"

spec = importlib.util.spec_from_file_location("compare_liberty", SCRIPT)
compare_liberty = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare_liberty)

# one cell, a delay table and a setup table of two points each
LIBRARY = """library (walc_typ_1p20V_25C) {{
  cell (wa_test) {{
    cell_leakage_power : 10;
    pin (A) {{
      direction : input;
      capacitance : 0.002;
      timing () {{
        related_pin : "PCy";
        timing_type : setup_rising;
        rise_constraint (pair_to_clock) {{
          index_1 ("0.51, 205");
          index_2 ("0.51");
          values ("{setup}", "{slow_setup}");
        }}
      }}
    }}
    pin (Y) {{
      direction : output;
      max_capacitance : 0.02;
      timing () {{
        related_pin : "PCy";
        timing_type : rising_edge;
        cell_rise (clock_to_output) {{
          index_1 ("0.51");
          index_2 ("0.001, 0.02");
          values ("{delay}, 0.5");
        }}
      }}
    }}
  }}
}}
"""

BASE = {"setup": 0.2, "slow_setup": 40.0, "delay": 0.1}


def library(tmp_path, name, **changed):
    path = tmp_path / name
    path.write_text(LIBRARY.format(**{**BASE, **changed}))
    return path


def moved(tmp_path, first, second):
    before = compare_liberty.tables(library(tmp_path, "before.lib", **first))
    after = compare_liberty.tables(library(tmp_path, "after.lib", **second))
    return compare_liberty.compare(before, after, 1.0)


@pytest.mark.parametrize("order", [0, 1])
def test_delay_just_past_one_percent_moves_in_both_orders(tmp_path, order):
    pair = [{"delay": 0.1}, {"delay": 0.1012}]
    found, missing = moved(tmp_path, pair[order], pair[1 - order])
    assert [key[4] for key, *_ in found] == ["cell_rise"] and not missing


def test_delay_just_inside_one_percent_stays(tmp_path):
    assert moved(tmp_path, {"delay": 0.1}, {"delay": 0.1009}) == ([], [])


def test_delay_change_under_half_a_picosecond_stays(tmp_path):
    assert moved(tmp_path, {"delay": 0.01}, {"delay": 0.0104}) == ([], [])


@pytest.mark.parametrize("order", [0, 1])
def test_constraint_moves_only_past_a_search_step(tmp_path, order):
    """A 205 ns pair edge at a 0.51 ns clock edge has a step of about 0.17 ns."""
    step = (edge.duration(205.0) + edge.duration(0.51)) / 2048
    inside = [{"slow_setup": 1.0}, {"slow_setup": 1.0 + 0.9 * step}]
    assert moved(tmp_path, inside[order], inside[1 - order]) == ([], [])
    past = [{"slow_setup": 1.0}, {"slow_setup": 1.0 + 1.1 * step}]
    found, _ = moved(tmp_path, past[order], past[1 - order])
    assert len(found) == 1


def test_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError):
        compare_liberty.tables(tmp_path / "none.lib")


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(LIBRARY.format(**BASE).replace('values ("0.1, 0.5")', 'values ("0.1, x")'))
    with pytest.raises(LibertyError):
        compare_liberty.tables(path)


def test_table_in_one_file_only_is_reported(tmp_path):
    before = compare_liberty.tables(library(tmp_path, "before.lib"))
    after = dict(before)
    after.pop(next(key for key in after if key[4] == "cell_rise"))
    assert compare_liberty.main([str(library(tmp_path, "same.lib")),
                                 str(library(tmp_path, "same.lib"))]) == 0
    assert compare_liberty.compare(before, after, 1.0)[1]
