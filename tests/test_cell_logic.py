from pathlib import Path

import pytest

from zirc.cells import arcs, kitlib, logic, run
from zirc.cells.arcs import ArcError
from zirc.cells.kitlib import Cell, LibertyError, Pin
from zirc.cells.logic import LogicError

LIBERTY = Path(__file__).parent / "cases" / "cells" / "two_cells.lib"
EBUFN, NAND3 = "made_up__ebufn", "made_up__nand3"


def variant(tmp_path, old, new):
    text = LIBERTY.read_text()
    assert text.count(old) == 1
    path = tmp_path / LIBERTY.name
    path.write_text(text.replace(old, new))
    return path


def truth(text, names):
    tree = logic.parse(text)
    return [logic.evaluate(tree, state) for state in logic.states(names)]


def ebufn_like(three_state="TE_B", names=("A", "TE_B")):
    pins = tuple(Pin(name, "input") for name in names) + (Pin("Z", "output", "A", three_state),)
    return Cell("made_up__ebufn", pins, (("VGND", "primary_ground"), ("VPWR", "primary_power")))


# kitlib

def test_the_header_holds_the_library_attributes():
    header = kitlib.header(LIBERTY.read_text())
    assert header["time_unit"] == "1ns"
    assert header["leakage_power_unit"] == "1nW"
    assert header["nom_voltage"] == "1.8"
    assert header["slew_upper_threshold_pct_fall"] == "80.0"
    assert header["capacitive_load_unit"] == (1.0, "pf")
    assert set(kitlib.HEADER_KEYS) < set(header)


def test_a_cell_reads_its_pins_functions_and_supplies():
    _, cells = kitlib.read(LIBERTY, [EBUFN, NAND3])
    ebufn, nand3 = cells[EBUFN], cells[NAND3]

    assert [pin.name for pin in ebufn.inputs()] == ["A", "TE_B"]
    assert ebufn.pin("Z") == Pin("Z", "output", "(A)", "(TE_B)")
    assert ebufn.supplies == (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"),
                              ("VPWR", "primary_power"))
    assert ebufn.supply("primary_power") == "VPWR" and ebufn.supply("nwell") == "VPB"

    assert [pin.name for pin in nand3.inputs()] == ["A", "B", "C"]
    assert nand3.pin("Y") == Pin("Y", "output", "(!A) | (!B) | (!C)", "")
    with pytest.raises(LibertyError):
        nand3.supply("nwell")
    with pytest.raises(LibertyError):
        nand3.pin("Z")


@pytest.mark.parametrize("old, new", [
    ("      direction : input;\n      capacitance : 0.003;", "      direction input;\n      capacitance : 0.003;"),
    ("pin (TE_B)", "pin TE_B)"),
    ("pin (TE_B) {", "pin (TE_B) { {"),
])
def test_a_garbled_cell_raises(tmp_path, old, new):
    with pytest.raises(LibertyError):
        kitlib.read(variant(tmp_path, old, new), [EBUFN])


def test_an_unclosed_quote_raises():
    with pytest.raises(LibertyError):
        kitlib.parse('library (x) { a : "b; }')


def test_a_cut_short_liberty_raises(tmp_path):
    text = LIBERTY.read_text()
    path = tmp_path / "cut.lib"
    path.write_text(text[:text.index("    pin (Z)")])
    with pytest.raises(LibertyError):
        kitlib.read(path, [EBUFN])
    with pytest.raises(LibertyError):
        kitlib.parse(text[:text.index("  cell (made_up__nand3)")])


def test_a_missing_cell_or_file_raises(tmp_path):
    with pytest.raises(LibertyError):
        kitlib.read(LIBERTY, ["made_up__nor2"])
    with pytest.raises(LibertyError):
        kitlib.read(tmp_path / "none.lib", [EBUFN])


@pytest.mark.parametrize("old, new", [
    ('  time_unit : "1ns";\n', '  time_unit : "1ns";\n  time_unit : "1ps";\n'),
    ('  leakage_power_unit : "1nW";\n', ""),
    ("  slew_derate_from_library : 1.0;\n", ""),
    ('  capacitive_load_unit (1.0, "pf");\n', ""),
    ("library (", "librar ("),
])
def test_a_header_attribute_twice_or_missing_raises(tmp_path, old, new):
    with pytest.raises(LibertyError):
        kitlib.header(variant(tmp_path, old, new).read_text())


def test_a_simple_attribute_twice_in_a_group_raises():
    text = LIBERTY.read_text().replace('direction : "input";', 'direction : "input";\n      direction : "output";', 1)
    with pytest.raises(LibertyError):
        kitlib.read_cell(text, kitlib.re.search(r'cell \("?([\w]+)', text).group(1))


@pytest.mark.parametrize("old, new", [
    ('      direction : "input";', "      direction : inout;"),
    ('      function : "(A)";\n', ""),
])
def test_a_pin_of_no_known_direction_or_an_output_without_function_raises(tmp_path, old, new):
    with pytest.raises(LibertyError):
        kitlib.read(variant(tmp_path, old, new), [EBUFN])


# logic

@pytest.mark.parametrize("text, names, function", [
    ("(!A) | (!B) | (!C)", ["A", "B", "C"], lambda a, b, c: not (a and b and c)),
    ("(!S*A0)+(S*A1)", ["S", "A0", "A1"], lambda s, a0, a1: a1 if s else a0),
    ("A B + C'", ["A", "B", "C"], lambda a, b, c: (a and b) or not c),
    ("!(A&B)^C", ["A", "B", "C"], lambda a, b, c: (not (a and b)) != bool(c)),
])
def test_function_forms_parse(text, names, function):
    expected = [bool(function(*state.values())) for state in logic.states(names)]
    assert truth(text, names) == expected


def test_xor_binds_tighter_than_and():
    # OpenSTA's report_lib_cell prints A&B^C as A*(B^C)
    names = ["A", "B", "C"]
    assert truth("A&B^C", names) == [bool(state["A"] and state["B"] != state["C"]) for state in logic.states(names)]


@pytest.mark.parametrize("text", ["(A&B", "A&B)", "", "  ", "A &", "!", "A | | B"])
def test_an_unbalanced_or_empty_function_raises(text):
    with pytest.raises(LogicError):
        logic.parse(text)


def test_a_nand3_input_moves_the_output_with_both_others_high():
    found = logic.sensitising(logic.parse("(!A) | (!B) | (!C)"), "A", ["B", "C"])
    assert found == [({"B": 1, "C": 1}, "negative")]
    assert logic.timing_sense(found) == "negative_unate"


def test_a_mux_select_has_two_states_of_opposite_sense():
    found = logic.sensitising(logic.parse("(!S*A0)+(S*A1)"), "S", ["A0", "A1"])
    assert found == [({"A0": 0, "A1": 1}, "positive"), ({"A0": 1, "A1": 0}, "negative")]
    assert logic.timing_sense(found) == "non_unate"


def test_a_three_state_data_input_skips_the_disabled_state():
    function, disabled = logic.parse("A"), logic.parse("TE_B")
    assert logic.sensitising(function, "A", ["TE_B"], disabled) == [({"TE_B": 0}, "positive")]
    assert logic.sensitising(function, "A", ["TE_B"]) == [({"TE_B": 0}, "positive"), ({"TE_B": 1}, "positive")]
    assert logic.timing_sense(logic.sensitising(function, "A", ["TE_B"], disabled)) == "positive_unate"


def test_a_pin_that_moves_nothing_has_no_timing_sense():
    found = logic.sensitising(logic.parse("A"), "B", ["A"])
    assert found == []
    with pytest.raises(LogicError):
        logic.timing_sense(found)


def test_a_function_of_a_pin_not_given_raises():
    with pytest.raises(LogicError):
        logic.evaluate(logic.parse("A&B"), {"A": 1})


# arcs

def test_ebufn_arcs_and_their_side_states():
    found = {(arc["type"], arc["pin"]): arc for arc in arcs.flatten(arcs.cell_arcs(ebufn_like()))}
    assert set(found) == {("combinational", "A"), ("three_state_enable", "TE_B"), ("three_state_disable", "TE_B")}

    data = found[("combinational", "A")]
    assert data["sense"] == "positive_unate" and data["candidates"] == [{"TE_B": 0}]

    enable = found[("three_state_enable", "TE_B")]
    assert enable["sense"] == "negative_unate" and enable["enable_rises"] is False
    assert enable["candidates_by_edge"] == {"rise": [{"A": 1}], "fall": [{"A": 0}]}

    # a disable arc's rise is 0 to Z
    disable = found[("three_state_disable", "TE_B")]
    assert disable["sense"] == "positive_unate" and disable["enable_rises"] is False
    assert disable["candidates_by_edge"] == {"rise": [{"A": 0}], "fall": [{"A": 1}]}


def test_an_enable_of_high_sense_rises_into_enable():
    found = {arc["type"]: arc for arc in arcs.flatten(arcs.cell_arcs(ebufn_like("!EN", ("A", "EN"))))}
    assert found["three_state_enable"]["enable_rises"] is True
    assert found["three_state_enable"]["sense"] == "positive_unate"
    assert found["three_state_disable"]["sense"] == "negative_unate"
    assert found["three_state_disable"]["candidates_by_edge"] == {"rise": [{"A": 0}], "fall": [{"A": 1}]}


def test_chosen_arcs_are_named_with_their_side_state_per_edge():
    found = {arc["name"]: arc for arc in run.chosen_arcs(ebufn_like(), {})}
    assert set(found) == {"A-Z~!TE_B", "TE_B-Z~enable", "TE_B-Z~disable"}
    assert found["A-Z~!TE_B"]["sides"] == {"rise": {"TE_B": 0}, "fall": {"TE_B": 0}}
    assert found["TE_B-Z~enable"]["sides"] == {"rise": {"A": 1}, "fall": {"A": 0}}
    assert found["TE_B-Z~disable"]["sides"] == {"rise": {"A": 0}, "fall": {"A": 1}}


@pytest.mark.parametrize("three_state", ["TE_B | B", "TE_B ^ B"])
def test_a_pin_that_does_not_alone_enable_raises(three_state):
    with pytest.raises(ArcError):
        arcs.cell_arcs(ebufn_like(three_state, ("A", "B", "TE_B")))


def test_a_cell_without_arc_raises():
    cell = Cell("made_up__tie", (Pin("A", "input"), Pin("Y", "output", "1")), ())
    with pytest.raises(ArcError):
        arcs.cell_arcs(cell)
