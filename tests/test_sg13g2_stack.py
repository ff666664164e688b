import dataclasses
import math
import re

import pytest

from zirc import stack, tools

KIT = "ihp-sg13g2"

# dielectric thicknesses of sg13g2_typ.itf, bottom up
TRENCH, FOX, NITRIDE, DUMMY_OX = 0.400, 0.4, 0.04, 0.64
OX1, OX2, OX3, OX4, OX5, OX_TOP_METAL1 = 0.920, 1.03, 1.03, 1.03, 1.34, 4.8
OX_TOP_METAL2, NIT_TOP, AIR = 1.5, 0.4, 5.0

SMALL_ITF = """$ a made-up stack
TECHNOLOGY = small
DIELECTRIC upper {THICKNESS=1.0 ER=4.0}
CONDUCTOR M1 {THICKNESS=0.5 WMIN=0.2 RPSQ=0.1}
DIELECTRIC lower {THICKNESS=2.0 ER=3.0}
VIA V1 { FROM=M1 TO=M2 AREA=0.04 RPV=9 }
"""

SMALL_MAP = """# name kinds layer datatype
Metal1           NET,SPNET,PIN,LEFPIN,VIA     8                  0
Metal1           PIN,LEFPIN                   8                  2
Metal1           FILL                         8                  22
NAME             Metal1/PIN                   8                  25
"""

OHM = "\uf057"
SPEC = f"""Metal1 Sheet Resistance    RSMET1           m{OHM}      85     110    135    A.i
Metal1 Line Width Delta    DWMET1           nm      -64    -24    16     A.i
                           TC1RSMET1 ppm/K                 3400          A.af
"""


@pytest.fixture(scope="module")
def table():
    return stack.layer_table(KIT, "typ")


@pytest.fixture(scope="module")
def spec_text(tmp_path_factory):
    return stack.process_spec_text(stack.kit(KIT), tmp_path_factory.mktemp("spec"))


def replaced(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def test_kit_is_tech_data():
    chosen = stack.kit(KIT)
    assert chosen.extraction == stack.TECH_DATA
    assert [path.name for path in chosen.files()] == ["sg13g2_typ.itf", "SG13G2_os_process_spec.pdf", "sg13g2.map"]
    assert all(path.is_file() for path in chosen.files())


def test_wrong_kit_name_raises():
    with pytest.raises(stack.KitError, match="unknown kit 'nokit'"):
        stack.kit("nokit")
    with pytest.raises(stack.KitError, match="nokit"):
        stack.layer_table("nokit", "typ")


def test_wrong_corner_raises():
    with pytest.raises(stack.KitError, match="has no corner tt"):
        stack.layer_table(KIT, "tt")


def test_root_without_the_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    itf = tmp_path / KIT / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    with pytest.raises(stack.KitError) as raised:
        stack.kit(KIT)
    assert str(raised.value) == f"PDK_ROOT {tmp_path} does not hold {KIT} (no {itf})"


def test_root_with_only_the_itf_raises_on_the_other_files(tmp_path, monkeypatch):
    real = stack.kit(KIT)
    itf = tmp_path / KIT / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    itf.parent.mkdir(parents=True)
    itf.symlink_to(real.itf)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert stack.kit(KIT).itf == itf
    with pytest.raises(stack.KitError, match="kit file missing: .*sg13g2.map"):
        stack.layer_table(KIT, "typ")
    with pytest.raises(stack.KitError, match="kit file missing: .*SG13G2_os_process_spec.pdf"):
        stack.process_spec(KIT, tmp_path / "spec")


# the ITF stack

def test_heights_are_hand_sums_of_the_dielectrics_below(table):
    metal1 = TRENCH + FOX + NITRIDE + DUMMY_OX
    metal3 = metal1 + OX1 + OX2
    top_metal2 = metal3 + OX3 + OX4 + OX5 + OX_TOP_METAL1
    assert metal1 == pytest.approx(1.48, abs=1e-12)
    assert metal3 == pytest.approx(3.43, abs=1e-12)
    assert top_metal2 == pytest.approx(11.63, abs=1e-12)
    assert table["Metal1"].height_um == pytest.approx(metal1, rel=1e-12, abs=0)
    assert table["Metal3"].height_um == pytest.approx(metal3, rel=1e-12, abs=0)
    assert table["TopMetal2"].height_um == pytest.approx(top_metal2, rel=1e-12, abs=0)
    assert (table["Metal1"].thickness_um, table["Metal3"].thickness_um, table["TopMetal2"].thickness_um) == (
        0.420, 0.490, 3.0)


def test_dielectric_slabs_start_at_the_substrate(table):
    slabs = table["Metal3"].dielectrics
    assert slabs[0] == (0.0, TRENCH, 8.85)
    assert slabs[-1][2] == 1.0
    # contiguous from the bottom of the Trench layer to the top of the air
    assert all(lower[1] == upper[0] for lower, upper in zip(slabs, slabs[1:]))
    top = (TRENCH + FOX + NITRIDE + DUMMY_OX + OX1 + OX2 + OX3 + OX4 + OX5 + OX_TOP_METAL1 + 2 * OX_TOP_METAL2
           + NIT_TOP + AIR)
    assert slabs[-1][1] == pytest.approx(top, rel=1e-12, abs=0)
    # every layer of the table holds the same stack
    assert len({row.dielectrics for row in table.values()}) == 1


def test_sheet_resistance_is_the_itf_rpsq(table):
    # RPSQ of the ITF in ohm/sq, the table in mohm/sq
    assert table["Metal1"].sheet_mohm == pytest.approx(0.110 * 1000, rel=1e-12, abs=0)
    assert table["Metal3"].sheet_mohm == pytest.approx(0.088 * 1000, rel=1e-12, abs=0)
    assert table["TopMetal2"].sheet_mohm == pytest.approx(0.011 * 1000, rel=1e-12, abs=0)
    assert list(table) == list(stack.ITF_LAYERS)


def test_gds_layers_against_the_map(table):
    text = stack.kit(KIT).layer_map.read_text()
    for name in ("Metal1", "Metal3", "TopMetal2"):
        row = table[name]
        drawing = re.findall(rf"^{name}\s+NET,\S+\s+(\d+)\s+(\d+)\s*$", text, re.M)
        pin = re.findall(rf"^{name}\s+PIN,LEFPIN\s+(\d+)\s+(\d+)\s*$", text, re.M)
        label = re.findall(rf"^NAME\s+{name}/PIN\s+(\d+)\s+(\d+)\s*$", text, re.M)
        assert [(row.gds_layer, row.gds_datatype)] == [tuple(map(int, hit)) for hit in drawing]
        assert [(row.gds_layer, row.pin_datatype)] == [tuple(map(int, hit)) for hit in pin]
        assert [(row.gds_layer, row.label_datatype)] == [tuple(map(int, hit)) for hit in label]
    assert (table["Metal3"].gds_layer, table["Metal3"].pin_datatype, table["Metal3"].label_datatype) == (30, 2, 25)


def test_small_itf_by_hand():
    statements = stack.itf_stack(SMALL_ITF)
    assert statements == [("DIELECTRIC", "upper", {"THICKNESS": 1.0, "ER": 4.0}),
                          ("CONDUCTOR", "M1", {"THICKNESS": 0.5, "RPSQ": 0.1}),
                          ("DIELECTRIC", "lower", {"THICKNESS": 2.0, "ER": 3.0})]
    conductors, slabs = stack.itf_heights(statements)
    assert conductors == {"M1": (2.0, 0.5, 0.1)}
    assert slabs == ((0.0, 2.0, 3.0), (2.0, 3.0, 4.0))


@pytest.mark.parametrize("value, message", [("0", "not a positive number"), ("-1.0", "not a positive number"),
                                            ("inf", "not a positive number"), ("nan", "not a positive number"),
                                            ("abc", "not a number")])
def test_bad_thickness_raises(value, message):
    text = replaced(SMALL_ITF, "THICKNESS=2.0", f"THICKNESS={value}")
    with pytest.raises(stack.KitError, match=f"ITF line 5: lower THICKNESS '{value}' is {message}"):
        stack.itf_stack(text)


def test_bad_rpsq_raises():
    with pytest.raises(stack.KitError, match="M1 RPSQ '0' is not a positive number"):
        stack.itf_stack(replaced(SMALL_ITF, "RPSQ=0.1", "RPSQ=0"))


@pytest.mark.parametrize("old, new, message", [
    ("ER=3.0", "", "ITF line 5: DIELECTRIC lower has no ER"),
    ("RPSQ=0.1", "", "ITF line 4: CONDUCTOR M1 has no RPSQ"),
    ("DIELECTRIC upper {THICKNESS=1.0 ER=4.0}", "DIELECTRIC upper THICKNESS=1.0 ER=4.0", "ITF line 3 is not read"),
    ("DIELECTRIC upper", "LAYER upper", "ITF line 3 is not read"),
    ("TECHNOLOGY = small", "TECHNOLOGY small", "ITF line 2 is not read"),
])
def test_garbled_itf_line_raises(old, new, message):
    with pytest.raises(stack.KitError, match=re.escape(message)):
        stack.itf_stack(replaced(SMALL_ITF, old, new))


def test_itf_without_conductor_raises():
    with pytest.raises(stack.KitError, match="names no conductor"):
        stack.itf_stack(replaced(SMALL_ITF, "CONDUCTOR M1 {THICKNESS=0.5 WMIN=0.2 RPSQ=0.1}\n", ""))


def test_conductor_named_twice_raises():
    line = "CONDUCTOR M1 {THICKNESS=0.5 WMIN=0.2 RPSQ=0.1}\n"
    statements = stack.itf_stack(replaced(SMALL_ITF, line, line + "DIELECTRIC middle {THICKNESS=1.0 ER=4.0}\n" + line))
    with pytest.raises(stack.KitError, match="conductor M1 twice"):
        stack.itf_heights(statements)


@pytest.mark.parametrize("upper, fits", [(0.5, True), (0.49, False)])
def test_conductor_reaching_the_stack_top(upper, fits):
    # M1 on 2.0 um, 0.5 um thick: a top dielectric of 0.5 um closes the stack at its top face, 0.49 um does not
    statements = stack.itf_stack(replaced(SMALL_ITF, "THICKNESS=1.0", f"THICKNESS={upper}"))
    if fits:
        conductors, slabs = stack.itf_heights(statements)
        assert conductors["M1"][0] + conductors["M1"][1] == slabs[-1][1] == 2.5
    else:
        with pytest.raises(stack.KitError, match="conductor M1 reaches above the top of the ITF stack"):
            stack.itf_heights(statements)


def test_missing_itf_raises(tmp_path):
    chosen = dataclasses.replace(stack.kit(KIT), itf=tmp_path / "absent.itf")
    with pytest.raises(stack.KitError, match="kit file missing: .*absent.itf"):
        stack.itf_layer_table(chosen)


def kit_with(tmp_path, itf=None, layer_map=None):
    chosen = stack.kit(KIT)
    changes = {}
    if itf is not None:
        (tmp_path / "garbled.itf").write_text(itf)
        changes["itf"] = tmp_path / "garbled.itf"
    if layer_map is not None:
        (tmp_path / "garbled.map").write_text(layer_map)
        changes["layer_map"] = tmp_path / "garbled.map"
    return dataclasses.replace(chosen, **changes)


def test_itf_without_a_layer_raises(tmp_path):
    text = stack.kit(KIT).itf.read_text()
    garbled = replaced(text, "CONDUCTOR Metal3 ", "CONDUCTOR Metal6 ")
    with pytest.raises(stack.KitError, match="has no conductor Metal3"):
        stack.itf_layer_table(kit_with(tmp_path, itf=garbled))


def test_real_itf_line_not_read_raises(tmp_path):
    text = stack.kit(KIT).itf.read_text()
    garbled = replaced(text, "DIELECTRIC ox3 ", "DIELECTRIX ox3 ")
    with pytest.raises(stack.KitError, match="ITF line .* is not read: DIELECTRIX ox3"):
        stack.itf_layer_table(kit_with(tmp_path, itf=garbled))


# the layer map

def test_small_map_by_hand():
    assert stack.map_layers(SMALL_MAP) == {"Metal1": {"drawing": (8, 0), "pin": (8, 2), "label": (8, 25)}}


@pytest.mark.parametrize("line", ["Metal1 PIN,LEFPIN 8", "Metal1 PIN,LEFPIN 8 2 9"])
def test_map_line_of_three_or_five_words_raises(line):
    text = replaced(SMALL_MAP, "Metal1           PIN,LEFPIN                   8                  2", line)
    with pytest.raises(stack.KitError, match="layer map line 3 is not read"):
        stack.map_layers(text)


def test_map_line_without_numbers_raises():
    text = replaced(SMALL_MAP, "8                  2\n", "8                  two\n")
    with pytest.raises(stack.KitError, match="layer map line 3: 8 two are no GDS numbers"):
        stack.map_layers(text)


def test_second_pin_layer_raises():
    text = SMALL_MAP + "Metal1 PIN,LEFPIN 8 3\n"
    with pytest.raises(stack.KitError, match="layer map line 6: a second pin layer for Metal1"):
        stack.map_layers(text)


@pytest.mark.parametrize("line, role", [("Metal3           PIN,LEFPIN                   30                 2\n", "pin"),
                                        ("NAME             Metal3/PIN                   30                 25\n",
                                         "label")])
def test_map_without_pin_or_label_raises(tmp_path, line, role):
    garbled = replaced(stack.kit(KIT).layer_map.read_text(), line, "")
    with pytest.raises(stack.KitError, match=f"garbled.map has no {role} layer for Metal3"):
        stack.itf_layer_table(kit_with(tmp_path, layer_map=garbled))


def test_map_label_on_another_gds_layer_raises(tmp_path):
    line = "NAME             Metal3/PIN                   30                 25\n"
    garbled = replaced(stack.kit(KIT).layer_map.read_text(), line, line.replace("30", "31"))
    with pytest.raises(stack.KitError, match="of Metal3 on different GDS layers"):
        stack.itf_layer_table(kit_with(tmp_path, layer_map=garbled))


# the process specification

def test_process_spec_by_hand(tmp_path, table):
    rows = stack.process_spec(KIT, tmp_path)
    assert list(rows) == list(stack.ITF_LAYERS)
    assert rows["Metal1"] == stack.SpecRow("Metal1", (85.0, 110.0, 135.0), (-64.0, -24.0, 16.0), 3400.0)
    assert rows["TopMetal2"] == stack.SpecRow("TopMetal2", (7.5, 11.0, 14.5), (-340.0, -140.0, 140.0), 3800.0)
    # RSMET1's target of 110 mohm/sq is the ITF's RPSQ of Metal1, 0.110 ohm/sq; the same holds for every layer
    assert rows["Metal1"].sheet_mohm[1] == 110.0 == pytest.approx(0.110 * 1000, rel=1e-12)
    for name, row in rows.items():
        assert row.sheet_mohm[1] == pytest.approx(table[name].sheet_mohm, rel=1e-12, abs=0)


def test_spec_text_carries_the_ohm_as_private_use_sign(spec_text):
    assert re.search(rf"RSMET1\s+m{OHM}\s+85\s+110\s+135\s", spec_text)


def test_spec_short_names():
    assert [stack.spec_short(name) for name in stack.ITF_LAYERS] == [
        "MET1", "MET2", "MET3", "MET4", "MET5", "TM1", "TM2"]
    for name in ("GatPoly", "Metal10", "metal1", "TopMetal"):
        with pytest.raises(stack.KitError, match="has no parameter name"):
            stack.spec_short(name)


def test_small_spec_by_hand():
    rows = stack.spec_rows(SPEC, layers=("Metal1",))
    assert rows == {"Metal1": stack.SpecRow("Metal1", (85.0, 110.0, 135.0), (-64.0, -24.0, 16.0), 3400.0)}


@pytest.mark.parametrize("unit", ["m\u03a9", "m\u2126", f"m{OHM}"])
def test_ohm_signs_read(unit):
    rows = stack.spec_rows(SPEC.replace(f"m{OHM}", unit), layers=("Metal1",))
    assert rows["Metal1"].sheet_mohm == (85.0, 110.0, 135.0)


@pytest.mark.parametrize("unit", [OHM, "\u03a9", "mohm", "m\u03a9/sq", "k\u03a9"])
def test_other_sheet_units_raise(unit):
    with pytest.raises(stack.KitError, match="RSMET1 is given in"):
        stack.spec_rows(replaced(SPEC, f"m{OHM}", unit), layers=("Metal1",))


@pytest.mark.parametrize("old, new, name", [("nm", "um", "DWMET1"), ("ppm/K", "%/K", "TC1RSMET1")])
def test_other_units_raise(old, new, name):
    with pytest.raises(stack.KitError, match=f"{name} is given in"):
        stack.spec_rows(replaced(SPEC, old, new), layers=("Metal1",))


@pytest.mark.parametrize("line", [0, 1, 2])
def test_spec_row_twice_raises(line):
    lines = SPEC.splitlines(keepends=True)
    name = ("RSMET1", "DWMET1", "TC1RSMET1")[line]
    with pytest.raises(stack.KitError, match=f"2 rows of {name} in"):
        stack.spec_rows(SPEC + lines[line], layers=("Metal1",))


@pytest.mark.parametrize("line", [0, 1, 2])
def test_spec_row_missing_raises(line):
    lines = SPEC.splitlines(keepends=True)
    name = ("RSMET1", "DWMET1", "TC1RSMET1")[line]
    with pytest.raises(stack.KitError, match=f"0 rows of {name} in"):
        stack.spec_rows("".join(lines[:line] + lines[line + 1:]), layers=("Metal1",))


def test_row_name_inside_a_longer_name_is_not_a_row():
    # TC1RSMET1 and XRSMET1 hold RSMET1 but are other parameters
    text = SPEC.replace("RSMET1           ", "XRSMET1          ", 1)
    with pytest.raises(stack.KitError, match="0 rows of RSMET1 in"):
        stack.spec_rows(text, layers=("Metal1",))


@pytest.mark.parametrize("values, passes", [
    ("110     110    135", True), ("110.5     110    135", False),
    ("85     110    110", True), ("85     110    109.5", False),
    ("135     110    85", False),
])
def test_sheet_minimum_target_maximum(values, passes):
    text = replaced(SPEC, "85     110    135", values)
    if passes:
        assert stack.spec_rows(text, layers=("Metal1",))["Metal1"].sheet_mohm[1] == 110.0
    else:
        with pytest.raises(stack.KitError, match="Metal1 sheet resistance .* is not minimum, target, maximum"):
            stack.spec_rows(text, layers=("Metal1",))


@pytest.mark.parametrize("values", ["-23    -24    16", "-64    -24    -25"])
def test_width_delta_out_of_order_raises(values):
    with pytest.raises(stack.KitError, match="Metal1 line width delta .* is not minimum, target, maximum"):
        stack.spec_rows(replaced(SPEC, "-64    -24    16", values), layers=("Metal1",))


@pytest.mark.parametrize("values", ["0     110    135", "-1     110    135"])
def test_sheet_minimum_not_positive_raises(values):
    with pytest.raises(stack.KitError, match="Metal1 sheet resistance .* is not positive"):
        stack.spec_rows(replaced(SPEC, "85     110    135", values), layers=("Metal1",))


def test_pdftotext_output_missing_a_row_raises(spec_text):
    assert math.isclose(stack.spec_rows(spec_text)["Metal3"].sheet_mohm[1], 88.0)
    lines = [line for line in spec_text.splitlines(keepends=True) if re.search(r"\bRSMET3\b", line)]
    assert len(lines) == 1
    with pytest.raises(stack.KitError, match="0 rows of RSMET3"):
        stack.spec_rows(spec_text.replace(lines[0], ""))


def test_pdftotext_output_with_a_row_twice_raises(spec_text):
    lines = [line for line in spec_text.splitlines(keepends=True) if re.search(r"\bDWTM2\b", line)]
    assert len(lines) == 1
    with pytest.raises(stack.KitError, match="2 rows of DWTM2"):
        stack.spec_rows(spec_text + lines[0])


def test_missing_process_spec_raises(tmp_path):
    chosen = dataclasses.replace(stack.kit(KIT), process_spec=tmp_path / "absent.pdf")
    with pytest.raises(stack.KitError, match="kit file missing: .*absent.pdf"):
        stack.process_spec_text(chosen, tmp_path / "work")


def test_kit_without_process_spec_raises(tmp_path):
    with pytest.raises(stack.KitError, match="kit sky130A has no process specification"):
        stack.process_spec_text(stack.kit("sky130A"), tmp_path)


def test_unreadable_pdf_raises(tmp_path):
    (tmp_path / "garbled.pdf").write_text("not a PDF\n")
    chosen = dataclasses.replace(stack.kit(KIT), process_spec=tmp_path / "garbled.pdf")
    with pytest.raises(tools.RunError, match="pdftotext exited with 1"):
        stack.process_spec_text(chosen, tmp_path / "work")
