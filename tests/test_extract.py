import dataclasses
from pathlib import Path

import pytest

from zirc import draw, extract, kits, stack, tools

# written by zirc.draw.draw_wire (sky130A tt met3, 0.30 um by 50 um) and zirc.extract.run_magic
WIRE = Path(__file__).parent / "cases" / "extract" / "met3_w0p30_l50.ext"
TECH = "sky130A"
STYLE = "ngspice()"
WIDTH, LENGTH = 0.30, 50.0

# met3 of the nominal extract style: 47 mohm/sq, 12.37 aF/um2, 40.99 aF/um
R_HAND = 0.047 * LENGTH / WIDTH
C_HAND = (WIDTH * LENGTH * 12.37 + 2 * (WIDTH + LENGTH) * 40.99) * 1e-18

# the .ext writes C to 0.01 aF
C_ROUND = 0.005e-18


def wire_text():
    return WIRE.read_text()


def node_words():
    lines = [line for line in wire_text().splitlines() if line.startswith("node ")]
    assert len(lines) == 1
    return lines[0].split()


def replaced(old, new):
    text = wire_text()
    assert text.count(old) == 1
    return text.replace(old, new)


def line_set(number, new):
    lines = wire_text().splitlines(keepends=True)
    lines[number - 1] = new + "\n"
    return "".join(lines)


def without(prefix):
    lines = wire_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(prefix)]
    assert len(kept) == len(lines) - 1
    return "".join(kept)


def test_case_against_hand_calculation():
    values = extract.parse_ext(wire_text(), TECH, STYLE)
    assert R_HAND == pytest.approx(7.8333, abs=1e-4)
    assert values["r_ohm"] == pytest.approx(R_HAND, rel=1e-9, abs=0)
    assert values["sheet_mohm"] == 47.0
    assert values["aspect"] == pytest.approx(LENGTH / WIDTH, rel=1e-9, abs=0)
    assert values["c_farad"] == pytest.approx(C_HAND, rel=0, abs=C_ROUND)


def test_node_resistance_is_rounded_lumped():
    values = extract.parse_ext(wire_text(), TECH, STYLE)
    assert values["r_node_ohm"] == 8.0
    assert abs(values["r_node_ohm"] - values["r_ohm"]) <= 0.5


def test_live_extraction_against_layer_table(tmp_path):
    chosen = kits.resolve("sky130A")
    met3 = chosen.layer_table("tt")["met3"]
    gds = draw.draw_wire(tmp_path / "wire.gds", met3, WIDTH, LENGTH)
    found = extract.extract_wire(gds, chosen, "tt", tmp_path, LENGTH, WIDTH)
    area, perimeter = WIDTH * LENGTH, 2 * (WIDTH + LENGTH)
    assert found.sheet_mohm == met3.sheet_mohm
    assert found.r_ohm == pytest.approx(met3.sheet_mohm / 1000 * LENGTH / WIDTH, rel=1e-9, abs=0)
    c_table = (area * met3.area_cap_af_um2 + perimeter * met3.perimeter_cap_af_um) * 1e-18
    assert found.c_farad == pytest.approx(c_table, rel=0, abs=C_ROUND)
    assert abs(found.r_node_ohm - found.r_ohm) <= 0.5


def test_node_missing_field_raises():
    words = node_words()
    with pytest.raises(extract.ExtractError, match="node has 54 fields, expected 55"):
        extract.parse_ext(replaced(" ".join(words), " ".join(words[:-1])), TECH, STYLE)


def test_node_extra_field_raises():
    words = node_words()
    with pytest.raises(extract.ExtractError, match="node has 56 fields, expected 55"):
        extract.parse_ext(replaced(" ".join(words), " ".join(words + ["0"])), TECH, STYLE)


def test_node_in_no_resist_class_raises():
    # met3 area and perimeter set to zero leave the node in no class
    with pytest.raises(extract.ExtractError, match="0 resist classes"):
        extract.parse_ext(replaced(" 600000 20120 ", " 0 0 "), TECH, STYLE)


@pytest.mark.parametrize("share, inside", [(1.01e-6, False), (0.99e-6, True), (-0.99e-6, True), (-1.01e-6, False)])
def test_aspect_against_drawn_tolerance(tmp_path, monkeypatch, share, inside):
    # the case is 10000 by 60 in .ext units, aspect 166.667 = 50 / 0.30; a drawn length of 50 (1 + share)
    # differs by share of the drawn aspect, against a tolerance of 1e-6 of it
    monkeypatch.setattr(extract, "run_magic", lambda *arguments: WIRE)
    length = LENGTH * (1 + share)
    chosen = kits.resolve("sky130A")
    if inside:
        found = extract.extract_wire(tmp_path / "wire.gds", chosen, "tt", tmp_path, length, WIDTH)
        assert found.r_ohm == pytest.approx(R_HAND, rel=1e-9, abs=0)
        assert found.length_um == length
    else:
        with pytest.raises(extract.ExtractError, match="extracted aspect 166.666667 differs"):
            extract.extract_wire(tmp_path / "wire.gds", chosen, "tt", tmp_path, length, WIDTH)


@pytest.mark.parametrize("folder", ["clone with space", "clone {a} $b [c];#d"])
def test_live_extraction_in_folder_with_tcl_characters(tmp_path, folder):
    # Magic reads its script as Tcl: a bare path splits at the space and reads no cell
    work = tmp_path / folder
    work.mkdir()
    chosen = kits.resolve("sky130A")
    met3 = chosen.layer_table("tt")["met3"]
    gds = draw.draw_wire(work / "wire.gds", met3, WIDTH, LENGTH)
    found = extract.extract_wire(gds, chosen, "tt", work, LENGTH, WIDTH)
    assert found.r_ohm == pytest.approx(R_HAND, rel=1e-9, abs=0)
    assert found.c_farad == pytest.approx(C_HAND, rel=0, abs=C_ROUND)


def test_tcl_word_escapes_by_hand():
    # by hand: a backslash before space, brace, dollar, bracket, quote, semicolon, hash and backslash, \n for a line break
    assert extract.tcl_word('/a b/{c}$d[e]"f";#g\\h\ni') == '/a\\ b/\\{c\\}\\$d\\[e\\]\\"f\\"\\;\\#g\\\\h\\ni'


def test_non_numeric_value_raises():
    with pytest.raises(extract.ExtractError, match="unreadable number"):
        extract.parse_ext(replaced(" 4309.14 ", " 4309.l4 "), TECH, STYLE)


def test_unknown_line_kind_raises():
    with pytest.raises(extract.ExtractError, match="not expected"):
        extract.parse_ext(wire_text() + 'cap "A" "B" 12.5\n', TECH, STYLE)


def test_two_nodes_raise():
    words = node_words()
    second = " ".join(["node", '"A"'] + words[2:])
    with pytest.raises(extract.ExtractError, match="2 nodes"):
        extract.parse_ext(wire_text() + second + "\n", TECH, STYLE)


def test_node_in_two_resist_classes_raises():
    words = node_words()
    # met4 is the class after met3
    met3 = words.index("600000")
    assert words[met3 + 2:met3 + 4] == ["0", "0"]
    words[met3 + 2:met3 + 4] = ["100", "40"]
    with pytest.raises(extract.ExtractError, match="2 resist classes"):
        extract.parse_ext(replaced(" ".join(node_words()), " ".join(words)), TECH, STYLE)


def test_wrong_style_raises():
    with pytest.raises(extract.ExtractError, match=r"style ngspice\(\), expected ngspice\(hrhc\)"):
        extract.parse_ext(wire_text(), TECH, "ngspice(hrhc)")


@pytest.mark.parametrize("found, expected", [("nokit", "sky130A"), ("sky130A", "nokit")])
def test_wrong_tech_raises(found, expected):
    text = replaced("tech sky130A\n", f"tech {found}\n")
    message = f"^.ext was extracted with tech {found}, expected {expected}$"
    with pytest.raises(extract.ExtractError, match=message):
        extract.parse_ext(text, expected, STYLE)


def test_missing_tech_raises():
    with pytest.raises(extract.ExtractError, match="^.ext has no tech line$"):
        extract.parse_ext(without("tech "), TECH, STYLE)


def test_wire_is_read_with_the_tech_name_of_the_kit_tech_file(tmp_path, monkeypatch):
    # a kit whose Magic tech file names nokit refuses the case extracted with sky130A
    tech = tmp_path / "nokit.tech"
    tech.write_text("tech\n  format 35\n  nokit\nend\n")
    fake = dataclasses.replace(kits.resolve("sky130A"), magic_tech=tech)
    monkeypatch.setattr(extract, "run_magic", lambda *arguments: WIRE)
    with pytest.raises(extract.ExtractError, match="tech sky130A, expected nokit"):
        extract.extract_wire(tmp_path / "wire.gds", fake, "tt", tmp_path, LENGTH, WIDTH)


def test_missing_style_raises():
    with pytest.raises(extract.ExtractError):
        extract.parse_ext(without("style "), TECH, STYLE)


@pytest.mark.parametrize("prefix", ["scale ", "resistclasses "])
def test_missing_scale_or_classes_raises(prefix):
    with pytest.raises(extract.ExtractError, match="scale or resistclasses"):
        extract.parse_ext(without(prefix), TECH, STYLE)


def test_missing_port_raises():
    with pytest.raises(extract.ExtractError, match="ports"):
        extract.parse_ext(without('port "B"'), TECH, STYLE)


def test_missing_node_raises():
    with pytest.raises(extract.ExtractError, match="has 0 nodes"):
        extract.parse_ext(without("node "), TECH, STYLE)


@pytest.mark.parametrize("number, key", [(4, "style"), (5, "scale"), (6, "resistclasses"), (3, "tech")])
def test_second_header_line_raises(number, key):
    line = wire_text().splitlines()[number - 1]
    with pytest.raises(extract.ExtractError, match=rf"a second {key} line"):
        extract.parse_ext(wire_text() + line + "\n", TECH, STYLE)


def test_port_with_garbled_coordinates_raises():
    with pytest.raises(extract.ExtractError, match="unreadable number in port line 7"):
        extract.parse_ext(replaced('port "B" 3 9940 -30', 'port "B" 3 99x0 -30'), TECH, STYLE)


def test_port_twice_raises():
    with pytest.raises(extract.ExtractError, match="port A twice"):
        extract.parse_ext(replaced('port "B" 3', 'port "A" 3'), TECH, STYLE)


# the case file holds one line of each kind, in the order Magic writes them
KINDS = [(1, "timestamp"), (2, "version"), (3, "tech"), (4, "style"), (5, "scale"), (6, "resistclasses"),
         (7, "port"), (8, "port"), (9, "node"), (10, "equiv"), (11, "substrate")]


@pytest.mark.parametrize("number, key", KINDS)
def test_bare_line_of_each_kind_raises(number, key):
    assert wire_text().splitlines()[number - 1].split()[0] == key
    with pytest.raises(extract.ExtractError, match=rf"^\.ext line {number}: {key} "):
        extract.parse_ext(line_set(number, key), TECH, STYLE)


@pytest.mark.parametrize("number, key", [kind for kind in KINDS if kind[1] != "resistclasses"])
def test_extra_word_on_each_kind_raises(number, key):
    line = wire_text().splitlines()[number - 1]
    with pytest.raises(extract.ExtractError, match=rf"^\.ext line {number}: {key} has"):
        extract.parse_ext(line_set(number, line + " 0"), TECH, STYLE)


def test_extra_resist_class_leaves_the_node_short():
    line = wire_text().splitlines()[5]
    with pytest.raises(extract.ExtractError, match="line 9: node has 55 fields, expected 57"):
        extract.parse_ext(line_set(6, line + " 5"), TECH, STYLE)


def test_missing_gds_writes_no_ext(tmp_path):
    with pytest.raises(extract.ExtractError, match="magic wrote no wire.ext"):
        extract.extract_wire(tmp_path / "absent.gds", kits.resolve("sky130A"), "tt", tmp_path, LENGTH, WIDTH)


def test_missing_magic_raises(tmp_path, monkeypatch):
    chosen = kits.resolve("sky130A")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tools.SetupError, match="magic is not on PATH"):
        extract.run_magic(tmp_path / "wire.gds", chosen, "tt", tmp_path)


def test_unknown_kit_raises(tmp_path):
    with pytest.raises(stack.KitError, match="nokit"):
        extract.run_magic(tmp_path / "wire.gds", kits.resolve("nokit"), "tt", tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_node_error_picks_the_worst_in_both_orders(order):
    # lumped 1000.4 against 1000 ohm and 99.3 against 100 ohm: 0.7 ohm is the worst
    rows = [("l50", {"r_ohm": 1000.4, "r_node_ohm": 1000.0}), ("l100", {"r_ohm": 99.3, "r_node_ohm": 100.0})][::order]
    assert extract.node_error_ohm(rows) == pytest.approx(0.7, rel=1e-9, abs=0)
    with pytest.raises(KeyError):
        extract.node_error_ohm([("l50", {"r_ohm": 1.0})])
