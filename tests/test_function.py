# ------------------------------------------------------------------------
# test_function.py  Liberty functions and stage models
# ------------------------------------------------------------------------

import pytest

from walc import function
from walc.cells import CellError, Model

MUX = "(IN1 & S) | (IN2 & !S)"


def test_mux_function_evaluates():
    table = {(in1, in2, s): function.evaluate(MUX, {"IN1": in1, "IN2": in2, "S": s})
             for in1 in (0, 1) for in2 in (0, 1) for s in (0, 1)}
    assert table == {key: key[0] if key[2] else key[1] for key in table}


def test_not_binds_tighter_than_and_and_or():
    assert function.evaluate("!A & B | C", {"A": 1, "B": 1, "C": 0}) == 0
    assert function.evaluate("!(A & B)", {"A": 1, "B": 0}) == 1
    assert function.evaluate("A | B & C", {"A": 0, "B": 1, "C": 0}) == 0


def test_verilog_keeps_the_grouping():
    assert function.verilog(MUX) == "(IN1 & S) | (IN2 & ~S)"
    assert function.verilog("!(A | B)") == "~(A | B)"
    assert function.verilog("A") == "A"


def test_pins_in_order():
    assert function.pins(MUX) == ("IN1", "S", "IN2")


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A B", "A ^ B", "& A", "A)"])
def test_garbled_function_fails(text):
    with pytest.raises(function.FunctionError):
        function.evaluate(text, {"A": 1, "B": 0})


def test_level_missing_fails():
    with pytest.raises(function.FunctionError, match="no level for S"):
        function.evaluate(MUX, {"IN1": 1, "IN2": 0})


def test_model_function_names_only_true_pins():
    with pytest.raises(CellError, match="AB"):
        Model(clock="PCy", pairs=(("A", "AB"),), outputs=("Y", "YB"), function="AB")


def test_model_needs_an_output_pair():
    with pytest.raises(CellError, match="output pair"):
        Model(clock="PCy", pairs=(("A", "AB"),), outputs=("Y",))


def test_model_storage_is_checked():
    with pytest.raises(CellError, match="neither"):
        Model(clock="PCy", pairs=(("A", "AB"),), outputs=("Y", "YB"), storage="register")


def test_latch_is_enabled_by_the_clock_and_valid_pairs():
    model = Model(clock="PCy", pairs=(("A", "AB"), ("S", "SB")), outputs=("Y", "YB"),
                  storage="latch")
    assert model.enable == "(PCy & (A | AB) & (S | SB))"
    assert model.storing_edge == "fall"
    assert Model(clock="PCy", pairs=(("A", "AB"),), outputs=("Y", "YB")).storing_edge == "rise"


def test_buffer_function_defaults_to_its_pin():
    model = Model(clock="PCy", pairs=(("A", "AB"),), outputs=("Y", "YB"))
    assert model.function == "A"
    assert [model.state(levels) for levels in model.levels()] == [0, 1]
