import dataclasses
import math
import re

import pytest

from zirc import kits, stack, tools
from zirc.kits import sg13g2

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
    return kits.resolve(KIT).layer_table("typ")


@pytest.fixture(scope="module")
def spec_text(tmp_path_factory):
    return stack.process_spec_text(kits.resolve(KIT).process_spec, tmp_path_factory.mktemp("spec"))


def replaced(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def test_kit_is_tech_data():
    chosen = kits.resolve(KIT)
    assert isinstance(chosen, sg13g2.Sg13g2)
    assert [path.name for path in chosen.files()] == ["sg13g2_typ.itf", "SG13G2_os_process_spec.pdf", "sg13g2.map"]
    assert all(path.is_file() for path in chosen.files())


def test_wrong_kit_name_raises():
    with pytest.raises(stack.KitError, match="unknown kit 'nokit'"):
        kits.resolve("nokit")
    with pytest.raises(stack.KitError, match="nokit"):
        kits.resolve("nokit").layer_table("typ")


def test_wrong_corner_raises():
    with pytest.raises(stack.KitError, match="has no corner tt"):
        kits.resolve(KIT).layer_table("tt")


def test_root_without_the_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    itf = tmp_path / KIT / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    with pytest.raises(stack.KitError) as raised:
        kits.resolve(KIT)
    assert str(raised.value) == f"PDK_ROOT {tmp_path} does not hold {KIT} (no {itf})"


def test_root_with_only_the_itf_raises_on_the_other_files(tmp_path, monkeypatch):
    real = kits.resolve(KIT)
    itf = tmp_path / KIT / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    itf.parent.mkdir(parents=True)
    itf.symlink_to(real.itf)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kits.resolve(KIT).itf == itf
    with pytest.raises(stack.KitError, match="kit file missing: .*sg13g2.map"):
        kits.resolve(KIT).layer_table("typ")
    with pytest.raises(stack.KitError, match="kit file missing: .*SG13G2_os_process_spec.pdf"):
        stack.spec_rows(stack.process_spec_text(kits.resolve(KIT).process_spec, tmp_path / "spec"), sg13g2.LAYERS)


# the ITF stack

def test_heights_are_hand_sums_of_the_dielectrics_below(table):
    # the substrate at the top of the Trench, on which Activ stands
    metal1 = FOX + NITRIDE + DUMMY_OX
    metal3 = metal1 + OX1 + OX2
    top_metal2 = metal3 + OX3 + OX4 + OX5 + OX_TOP_METAL1
    assert metal1 == pytest.approx(0.4 + 0.04 + 0.64, abs=1e-12) == 1.08
    assert metal3 == pytest.approx(1.08 + 0.920 + 1.03, abs=1e-12) == 3.03
    assert top_metal2 == pytest.approx(3.03 + 1.03 + 1.03 + 1.34 + 4.8, abs=1e-12) == 11.23
    assert table["Metal1"].height_um == pytest.approx(metal1, rel=1e-12, abs=0)
    assert table["Metal3"].height_um == pytest.approx(metal3, rel=1e-12, abs=0)
    assert table["TopMetal2"].height_um == pytest.approx(top_metal2, rel=1e-12, abs=0)
    assert (table["Metal1"].thickness_um, table["Metal3"].thickness_um, table["TopMetal2"].thickness_um) == (
        0.420, 0.490, 3.0)


def test_dielectric_slabs_start_at_the_substrate(table):
    slabs = table["Metal3"].dielectrics
    assert slabs[0] == (0.0, FOX, 3.95)
    assert slabs[-1][2] == 1.0
    # contiguous from the bottom of the field oxide to the top of the air, with no Trench
    assert all(lower[1] == upper[0] for lower, upper in zip(slabs, slabs[1:]))
    assert 8.85 not in [slab[2] for slab in slabs]
    top = (FOX + NITRIDE + DUMMY_OX + OX1 + OX2 + OX3 + OX4 + OX5 + OX_TOP_METAL1 + 2 * OX_TOP_METAL2
           + NIT_TOP + AIR)
    assert top == pytest.approx(11.23 + 2 * 1.5 + 0.4 + 5.0, abs=1e-12)
    assert slabs[-1][1] == pytest.approx(top, rel=1e-12, abs=0)
    # every layer of the table holds the same stack
    assert len({row.dielectrics for row in table.values()}) == 1


def test_sheet_resistance_is_the_itf_rpsq(table):
    # RPSQ of the ITF in ohm/sq, the table in mohm/sq
    assert table["Metal1"].sheet_mohm == pytest.approx(0.110 * 1000, rel=1e-12, abs=0)
    assert table["Metal3"].sheet_mohm == pytest.approx(0.088 * 1000, rel=1e-12, abs=0)
    assert table["TopMetal2"].sheet_mohm == pytest.approx(0.011 * 1000, rel=1e-12, abs=0)
    assert list(table) == list(sg13g2.LAYERS)


def test_gds_layers_against_the_map(table):
    text = kits.resolve(KIT).layer_map.read_text()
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
    assert statements == [stack.ItfStatement("DIELECTRIC", "upper", {"THICKNESS": 1.0, "ER": 4.0}, None, 3),
                          stack.ItfStatement("CONDUCTOR", "M1", {"THICKNESS": 0.5, "RPSQ": 0.1}, None, 4),
                          stack.ItfStatement("DIELECTRIC", "lower", {"THICKNESS": 2.0, "ER": 3.0}, None, 5)]
    conductors, slabs = stack.itf_heights(statements)
    assert conductors == {"M1": (2.0, 0.5, 0.1)}
    assert slabs == ((0.0, 2.0, 3.0), (2.0, 3.0, 4.0))


DIFFUSION_ITF = replaced(SMALL_ITF, "DIELECTRIC lower", """DIELECTRIC middle {THICKNESS=1.5 ER=3.9}
CONDUCTOR D {THICKNESS=0.3 RPSQ=1 LAYER_TYPE=DIFFUSION}
DIELECTRIC lower""")


@pytest.mark.parametrize("layer_type", ["DIFFUSION", "GATE", None])
def test_small_itf_bottom_with_and_without_diffusion(layer_type):
    # D stands on the lowest dielectric, lower (2.0 um, ER 3.0); as a diffusion conductor it puts the substrate at
    # lower's top, so D sits on 0, M1 on 1.5 (middle) and the stack ends at 1.5 + 1.0 = 2.5; otherwise lower stays on
    # the substrate, D sits on 2.0, M1 on 2.0 + 1.5 = 3.5 and the stack ends at 3.5 + 1.0 = 4.5
    text = replaced(DIFFUSION_ITF, " LAYER_TYPE=DIFFUSION", f" LAYER_TYPE={layer_type}" if layer_type else "")
    statements = stack.itf_stack(text)
    assert [statement.layer_type for statement in statements] == [None, None, None, layer_type, None]
    diffusion = {"M1": (1.5, 0.5, 0.1), "D": (0.0, 0.3, 1.0)}, ((0.0, 1.5, 3.9), (1.5, 2.5, 4.0))
    lowest = {"M1": (3.5, 0.5, 0.1), "D": (2.0, 0.3, 1.0)}, ((0.0, 2.0, 3.0), (2.0, 3.5, 3.9), (3.5, 4.5, 4.0))
    assert stack.itf_heights(statements) == (diffusion if layer_type == "DIFFUSION" else lowest)
    assert stack.itf_heights(statements, lowest_on_substrate=True) == lowest


def test_diffusion_above_the_lowest_dielectric_keeps_the_substrate_below_it():
    # D on middle, with lower (2.0 um) between it and the substrate: D sits on 2.0 + 1.5 = 3.5
    text = replaced(SMALL_ITF, "DIELECTRIC lower", """CONDUCTOR D {THICKNESS=0.3 RPSQ=1 LAYER_TYPE=DIFFUSION}
DIELECTRIC middle {THICKNESS=1.5 ER=3.9}
DIELECTRIC lower""")
    conductors, slabs = stack.itf_heights(stack.itf_stack(text))
    assert conductors["D"] == (3.5, 0.3, 1.0)
    assert slabs[0] == (0.0, 2.0, 3.0)


def test_kit_reads_activ_as_diffusion_on_the_trench():
    statements = stack.itf_stack(kits.resolve(KIT).itf.read_text())
    bottom = [(statement.kind, statement.name, statement.layer_type) for statement in statements[-3:]]
    assert bottom == [("DIELECTRIC", "fox", None), ("CONDUCTOR", "Activ", "DIFFUSION"),
                      ("DIELECTRIC", "Trench", None)]
    conductors, _ = stack.itf_heights(statements)
    others, _ = stack.itf_heights(statements, lowest_on_substrate=True)
    assert conductors["Activ"][0] == 0.0
    assert others["Activ"][0] == TRENCH
    assert others["Metal1"][0] == pytest.approx(conductors["Metal1"][0] + 0.400, abs=1e-12)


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
    ("DIELECTRIC upper {THICKNESS=1.0 ER=4.0}", "DIELECTRIC upper THICKNESS=1.0 ER=4.0", "ITF line 3: not read"),
    ("DIELECTRIC upper", "LAYER upper", "ITF line 3: not read"),
    ("TECHNOLOGY = small", "TECHNOLOGY small", "ITF line 2: not read"),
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
    with pytest.raises(stack.KitError, match=r"ITF line 6: names conductor M1 a second time"):
        stack.itf_heights(statements)


@pytest.mark.parametrize("upper, fits", [(0.5, True), (0.49, False)])
def test_conductor_reaching_the_stack_top(upper, fits):
    # M1 on 2.0 um, 0.5 um thick: a top dielectric of 0.5 um closes the stack at its top face, 0.49 um does not
    statements = stack.itf_stack(replaced(SMALL_ITF, "THICKNESS=1.0", f"THICKNESS={upper}"))
    if fits:
        conductors, slabs = stack.itf_heights(statements)
        assert conductors["M1"][0] + conductors["M1"][1] == slabs[-1][1] == 2.5
    else:
        with pytest.raises(stack.KitError, match="ITF line 4: conductor M1 reaches above the top of the stack"):
            stack.itf_heights(statements)


def test_missing_itf_raises(tmp_path):
    chosen = dataclasses.replace(kits.resolve(KIT), itf=tmp_path / "absent.itf")
    with pytest.raises(stack.KitError, match="kit file missing: .*absent.itf"):
        sg13g2.layer_table(chosen)


def kit_with(tmp_path, itf=None, layer_map=None):
    chosen = kits.resolve(KIT)
    changes = {}
    if itf is not None:
        (tmp_path / "garbled.itf").write_text(itf)
        changes["itf"] = tmp_path / "garbled.itf"
    if layer_map is not None:
        (tmp_path / "garbled.map").write_text(layer_map)
        changes["layer_map"] = tmp_path / "garbled.map"
    return dataclasses.replace(chosen, **changes)


def test_itf_without_a_layer_raises(tmp_path):
    text = kits.resolve(KIT).itf.read_text()
    garbled = replaced(text, "CONDUCTOR Metal3 ", "CONDUCTOR Metal6 ")
    with pytest.raises(stack.KitError) as raised:
        sg13g2.layer_table(kit_with(tmp_path, itf=garbled))
    assert str(raised.value) == f"ITF {tmp_path / 'garbled.itf'}: has no conductor Metal3"


@pytest.mark.parametrize("old, new, marker, message", [
    ("DIELECTRIC ox3 ", "DIELECTRIX ox3 ", "DIELECTRIX ox3 ", "not read: DIELECTRIX ox3 "),
    ("THICKNESS=1.34", "THICKNESS=-1.34", "DIELECTRIC ox5", "ox5 THICKNESS '-1.34' is not a positive number"),
    ("RPSQ=0.088 }\nDIELECTRIC ox4", "}\nDIELECTRIC ox4", "CONDUCTOR Metal5 ", "CONDUCTOR Metal5 has no RPSQ"),
])
def test_itf_errors_name_the_file_and_the_line(tmp_path, old, new, marker, message):
    garbled = replaced(kits.resolve(KIT).itf.read_text(), old, new)
    numbers = [number for number, line in enumerate(garbled.splitlines(), 1) if line.startswith(marker)]
    assert len(numbers) == 1
    with pytest.raises(stack.KitError) as raised:
        sg13g2.layer_table(kit_with(tmp_path, itf=garbled))
    assert str(raised.value).startswith(f"ITF {tmp_path / 'garbled.itf'} line {numbers[0]}: {message}")


def test_itf_conductor_twice_through_the_kit_names_the_file_and_the_line(tmp_path):
    text = kits.resolve(KIT).itf.read_text()
    line = next(line for line in text.splitlines() if line.startswith("CONDUCTOR Metal4 "))
    garbled = replaced(text, line + "\n", line + "\nDIELECTRIC ox4b {THICKNESS=1.03 ER=4.1}\n" + line + "\n")
    numbers = [number for number, found in enumerate(garbled.splitlines(), 1) if found == line]
    assert len(numbers) == 2
    with pytest.raises(stack.KitError) as raised:
        sg13g2.layer_table(kit_with(tmp_path, itf=garbled))
    assert str(raised.value) == (f"ITF {tmp_path / 'garbled.itf'} line {numbers[1]}: "
                                 f"names conductor Metal4 a second time")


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
    garbled = replaced(kits.resolve(KIT).layer_map.read_text(), line, "")
    with pytest.raises(stack.KitError, match=f"garbled.map has no {role} layer for Metal3"):
        sg13g2.layer_table(kit_with(tmp_path, layer_map=garbled))


def test_map_label_on_another_gds_layer_raises(tmp_path):
    line = "NAME             Metal3/PIN                   30                 25\n"
    garbled = replaced(kits.resolve(KIT).layer_map.read_text(), line, line.replace("30", "31"))
    with pytest.raises(stack.KitError, match="of Metal3 on different GDS layers"):
        sg13g2.layer_table(kit_with(tmp_path, layer_map=garbled))


# the process specification

def test_process_spec_by_hand(tmp_path, table):
    rows = stack.spec_rows(stack.process_spec_text(kits.resolve(KIT).process_spec, tmp_path), sg13g2.LAYERS)
    assert list(rows) == list(sg13g2.LAYERS)
    assert rows["Metal1"] == stack.SpecRow("Metal1", (85.0, 110.0, 135.0), (-64.0, -24.0, 16.0), 3400.0)
    assert rows["TopMetal2"] == stack.SpecRow("TopMetal2", (7.5, 11.0, 14.5), (-340.0, -140.0, 140.0), 3800.0)
    # RSMET1's target of 110 mohm/sq is the ITF's RPSQ of Metal1, 0.110 ohm/sq; the same holds for every layer
    assert rows["Metal1"].sheet_mohm[1] == 110.0 == pytest.approx(0.110 * 1000, rel=1e-12)
    for name, row in rows.items():
        assert row.sheet_mohm[1] == pytest.approx(table[name].sheet_mohm, rel=1e-12, abs=0)


def test_spec_text_carries_the_ohm_as_private_use_sign(spec_text):
    assert re.search(rf"RSMET1\s+m{OHM}\s+85\s+110\s+135\s", spec_text)


def test_spec_short_names():
    assert [stack.spec_short(name) for name in sg13g2.LAYERS] == [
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
    assert math.isclose(stack.spec_rows(spec_text, sg13g2.LAYERS)["Metal3"].sheet_mohm[1], 88.0)
    lines = [line for line in spec_text.splitlines(keepends=True) if re.search(r"\bRSMET3\b", line)]
    assert len(lines) == 1
    with pytest.raises(stack.KitError, match="0 rows of RSMET3"):
        stack.spec_rows(spec_text.replace(lines[0], ""), sg13g2.LAYERS)


def test_pdftotext_output_with_a_row_twice_raises(spec_text):
    lines = [line for line in spec_text.splitlines(keepends=True) if re.search(r"\bDWTM2\b", line)]
    assert len(lines) == 1
    with pytest.raises(stack.KitError, match="2 rows of DWTM2"):
        stack.spec_rows(spec_text + lines[0], sg13g2.LAYERS)


# area capacitances of plates

MICRO_SQUARE = "aF/\u00b5m\u00b2"
PLATE_SPEC = f"""Parameter            Name          Unit     Min           Max         Comment
Metal1 - Substrate
                     CAMET1SUB     {MICRO_SQUARE}    31     37     43   A.aq   A = 250\u00b71200 \u00b5m\u00b2
Area Capacitance
TopMetal1 - Metal5
                     CATOPMET1     {MICRO_SQUARE}    36    42.5    49   A.aq   A = 250\u00b71200 \u00b5m\u00b2
Area Capacitance
"""
PLATE_CONDUCTORS = ("Metal1", "Metal5", "TopMetal1")
PLATE_ROWS = ("CAMET1SUB", "CATOPMET1")


def plate_rows(text, conductors=PLATE_CONDUCTORS):
    return stack.plate_spec_rows(text, conductors, names=PLATE_ROWS)


def test_small_plate_spec_by_hand():
    assert plate_rows(PLATE_SPEC) == {
        "CAMET1SUB": stack.PlateRow("CAMET1SUB", ("Metal1", "Substrate"), (31.0, 37.0, 43.0)),
        "CATOPMET1": stack.PlateRow("CATOPMET1", ("TopMetal1", "Metal5"), (36.0, 42.5, 49.0))}


@pytest.mark.parametrize("label, plates", [("Metal5 - TopMetal1", ("Metal5", "TopMetal1")),
                                           ("Metal5 \u2013 TopMetal1", ("Metal5", "TopMetal1")),
                                           ("  TopMetal1   -   Metal5  ", ("TopMetal1", "Metal5"))])
def test_plates_come_from_the_label_line(label, plates):
    text = replaced(PLATE_SPEC, "TopMetal1 - Metal5", label)
    assert plate_rows(text)["CATOPMET1"].plates == plates


def test_plate_row_missing_raises():
    text = replaced(PLATE_SPEC, "CATOPMET1", "CATOPMET7")
    with pytest.raises(stack.KitError, match="0 rows of CATOPMET1 in the process specification text"):
        plate_rows(text)


def test_plate_row_twice_raises():
    line = next(line for line in PLATE_SPEC.splitlines(keepends=True) if "CAMET1SUB" in line)
    text = PLATE_SPEC + "Metal1 - Substrate\n" + line
    with pytest.raises(stack.KitError, match="2 rows of CAMET1SUB in the process specification text"):
        plate_rows(text)


@pytest.mark.parametrize("values, passes", [
    ("37     37     43", True), ("37.5     37     43", False),
    ("31     43     43", True), ("31     43.5     43", False),
    ("43     37     31", False),
])
def test_plate_minimum_target_maximum(values, passes):
    text = replaced(PLATE_SPEC, "31     37     43", values)
    if passes:
        assert plate_rows(text)["CAMET1SUB"].area_af_um2[1] == float(values.split()[1])
    else:
        with pytest.raises(stack.KitError, match=r"CAMET1SUB area capacitance .* is not minimum, target, maximum"):
            plate_rows(text)


@pytest.mark.parametrize("values", ["37     37     37", "0     37     43"])
def test_plate_range_empty_or_not_positive_raises(values):
    with pytest.raises(stack.KitError, match=r"CAMET1SUB area capacitance .* has no positive range"):
        plate_rows(replaced(PLATE_SPEC, "31     37     43", values))


@pytest.mark.parametrize("unit", ["fF/\u00b5m\u00b2", "aF/\u00b5m", "aF/um2", "aF"])
def test_other_plate_units_raise(unit):
    text = replaced(PLATE_SPEC, f"CAMET1SUB     {MICRO_SQUARE}", f"CAMET1SUB     {unit}")
    with pytest.raises(stack.KitError, match="CAMET1SUB is given in"):
        plate_rows(text)


def test_greek_mu_reads():
    text = replaced(PLATE_SPEC, f"CAMET1SUB     {MICRO_SQUARE}", "CAMET1SUB     aF/\u03bcm\u00b2")
    assert plate_rows(text)["CAMET1SUB"].area_af_um2 == (31.0, 37.0, 43.0)


@pytest.mark.parametrize("label, plate", [("Metal1 - Activ", "Activ"), ("Poly - Substrate", "Poly"),
                                          ("Metal1 - substrate", "substrate")])
def test_plate_not_in_the_itf_raises(label, plate):
    text = replaced(PLATE_SPEC, "Metal1 - Substrate", label)
    with pytest.raises(stack.KitError, match=f"CAMET1SUB names the plate {plate}, which is neither the substrate"):
        plate_rows(text)


def test_plate_not_in_the_itf_raises_when_the_itf_lacks_it():
    with pytest.raises(stack.KitError, match="CATOPMET1 names the plate Metal5, which is neither"):
        plate_rows(PLATE_SPEC, conductors=("Metal1", "TopMetal1"))


@pytest.mark.parametrize("label", ["Area Capacitance", "Metal1 Substrate", "Metal1 - Substrate - Metal2", ""])
def test_label_line_without_two_plates_raises(label):
    text = replaced(PLATE_SPEC, "Metal1 - Substrate\n", f"{label}\n")
    with pytest.raises(stack.KitError, match="the line above CAMET1SUB in the process specification text names no"):
        plate_rows(text)


def test_label_with_the_same_plate_twice_raises():
    with pytest.raises(stack.KitError, match="CATOPMET1 names Metal5 as both plates"):
        plate_rows(replaced(PLATE_SPEC, "TopMetal1 - Metal5", "Metal5 - Metal5"))


def test_plate_rows_of_the_real_text(spec_text):
    conductors, _ = stack.read_itf(kits.resolve(KIT).itf)
    rows = stack.plate_spec_rows(spec_text, conductors)
    assert list(rows) == list(stack.PLATE_NAMES)
    assert {name: (row.plates, row.area_af_um2) for name, row in rows.items()} == {
        "CAMET1ACT": (("Metal1", "Activ"), (49.0, 59.0, 69.0)),
        "CAMET1SUB": (("Metal1", "Substrate"), (31.0, 37.0, 43.0)),
        "CAMET1/2": (("Metal1", "Metal2"), (54.0, 68.0, 82.0)),
        "CAMET2/3": (("Metal2", "Metal3"), (54.0, 68.0, 82.0)),
        "CAMET3/4": (("Metal3", "Metal4"), (54.0, 68.0, 82.0)),
        "CAMET4/5": (("Metal4", "Metal5"), (54.0, 68.0, 82.0)),
        "CATOPMET1": (("TopMetal1", "Metal5"), (36.0, 42.5, 49.0)),
        "CATOPMET2": (("TopMetal2", "TopMetal1"), (10.0, 13.0, 16.0))}


def test_real_text_missing_a_plate_row_raises(spec_text):
    lines = [line for line in spec_text.splitlines(keepends=True) if re.search(r"\bCAMET3/4\b", line)]
    assert len(lines) == 1
    with pytest.raises(stack.KitError, match="0 rows of CAMET3/4"):
        stack.plate_spec_rows(spec_text.replace(lines[0], ""), stack.read_itf(kits.resolve(KIT).itf)[0])


def test_missing_process_spec_raises(tmp_path):
    chosen = dataclasses.replace(kits.resolve(KIT), process_spec=tmp_path / "absent.pdf")
    with pytest.raises(stack.KitError, match="kit file missing: .*absent.pdf"):
        stack.process_spec_text(chosen.process_spec, tmp_path / "work")


def test_kit_without_process_spec_reads_none(tmp_path):
    # the sky130A kit has no process specification, and its references run no pdftotext
    chosen = kits.resolve("sky130A")
    assert not hasattr(chosen, "process_spec")
    assert chosen.references("tt", tmp_path).plates == ()
    assert not (tmp_path / "process_spec.txt").exists()


def test_unreadable_pdf_raises(tmp_path):
    (tmp_path / "garbled.pdf").write_text("not a PDF\n")
    chosen = dataclasses.replace(kits.resolve(KIT), process_spec=tmp_path / "garbled.pdf")
    with pytest.raises(stack.KitError, match="pdftotext cannot read .*garbled.pdf: it exited with 1"):
        stack.process_spec_text(chosen.process_spec, tmp_path / "work")
