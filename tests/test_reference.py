import dataclasses
import math
import re

import pytest

from zirc import kits, measure, reference, stack


@pytest.fixture(scope="module")
def tech_lef():
    return kits.resolve("sky130A").tech_lef


@pytest.fixture(scope="module")
def lef_text(tech_lef):
    return tech_lef.read_text(errors="replace")


def lef_number(text, layer, pattern):
    block = re.search(rf"^LAYER {layer}\s*$(.*?)^END {layer}\s*$", text, re.M | re.S).group(1)
    hits = re.findall(rf"^\s*{pattern}\s+(\S+)\s*;", block, re.M)
    assert len(hits) == 1
    return float(hits[0])


def test_met1_against_lef_by_hand(tech_lef, lef_text):
    width = 0.14
    # values read by regular expression
    rpersq = lef_number(lef_text, "met1", "RESISTANCE RPERSQ")
    area = lef_number(lef_text, "met1", "CAPACITANCE CPERSQDIST")
    edge = lef_number(lef_text, "met1", "EDGECAPACITANCE")
    r, c = reference.per_unit(tech_lef, "met1", width)
    assert r == pytest.approx(rpersq / width, rel=1e-12, abs=0)
    assert c == pytest.approx((area * width + 2 * edge) * 1e-12, rel=1e-12, abs=0)


def test_other_units_raise(lef_text):
    old = "CAPACITANCE PICOFARADS 1 ;"
    assert lef_text.count(old) == 1
    with pytest.raises(reference.ReferenceFileError, match="not picofarads and ohms"):
        reference.lef_layers(lef_text.replace(old, "CAPACITANCE FEMTOFARADS 1 ;"))


def test_missing_units_block_raises(lef_text):
    assert lef_text.count("UNITS") == 2
    with pytest.raises(reference.ReferenceFileError, match="no UNITS block"):
        reference.lef_layers(lef_text.replace("UNITS", "UNITZ"))


def test_missing_layer_raises(tech_lef):
    with pytest.raises(reference.ReferenceFileError, match="no routing layer met6"):
        reference.per_unit(tech_lef, "met6", 0.14)


def test_missing_lef_raises(tmp_path, monkeypatch):
    # a kit root with the Magic tech file and no tech LEF
    magic = tmp_path / "sky130A" / "libs.tech" / "magic"
    magic.mkdir(parents=True)
    (magic / "sky130A.tech").symlink_to(kits.resolve("sky130A").magic_tech)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(reference.ReferenceFileError, match="tech LEF missing"):
        reference.per_unit(kits.resolve("sky130A").tech_lef, "met1", 0.14)


def test_unknown_kit_raises():
    with pytest.raises(stack.KitError, match="nokit"):
        kits.resolve("nokit")


def test_zero_width_raises(tech_lef):
    with pytest.raises(ValueError, match="width 0.0 um is not positive"):
        reference.per_unit(tech_lef, "met1", 0.0)


def test_non_numeric_rpersq_raises(lef_text):
    old = "RESISTANCE RPERSQ 0.047 ;"
    assert lef_text.count(old) == 2
    garbled = lef_text.replace(old, "RESISTANCE RPERSQ 0.O47 ;", 1)
    with pytest.raises(reference.ReferenceFileError, match="layer met3: RESISTANCE RPERSQ 0.O47 is no number"):
        reference.lef_layers(garbled)


def test_layer_without_edge_capacitance_raises(lef_text, tmp_path):
    old = "EDGECAPACITANCE 40.989E-6 ;"
    assert lef_text.count(old) == 1
    (tmp_path / "nom.tlef").write_text(lef_text.replace(old, ""))
    fake = dataclasses.replace(kits.resolve("sky130A"), tech_lef=tmp_path / "nom.tlef")
    references = fake.references("tt", tmp_path)
    with pytest.raises(reference.ReferenceFileError, match="layer met3 has no EDGECAPACITANCE"):
        references.wire("met3", 0.30)

    # the other layers stay: met1 0.14 um by hand, 0.125 / 0.14 ohm/um and (25.7784 x 0.14 + 2 x 40.567) aF/um
    [found] = references.wire("met1", 0.14)
    r, c = found["r_per_um"], found["c_per_um"]
    assert r == pytest.approx(0.125 / 0.14, rel=1e-12, abs=0)
    assert c == pytest.approx((25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1e-12, rel=1e-12, abs=0)


def test_negative_width_raises(tech_lef):
    with pytest.raises((ValueError, reference.ReferenceFileError)):
        reference.per_unit(tech_lef, "met1", -0.14)


def test_error_sign_in_both_orders():
    assert reference.error_pct(1.1, 1.0) == pytest.approx(10.0, rel=1e-12, abs=0)
    assert reference.error_pct(1.0, 1.1) == pytest.approx(-100.0 / 11.0, rel=1e-12, abs=0)


def test_compare_by_hand():
    # R' 0.9 against 0.8 is +12.5 %, C' 76 against 80 aF/um is -5 %
    row = reference.compare(0.9, 76e-18, 0.8, 80e-18)
    assert row["r_err_pct"] == pytest.approx(12.5, rel=1e-12, abs=0)
    assert row["c_err_pct"] == pytest.approx(-5.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_the_worst_magnitude_in_both_orders(order):
    rows = [dict(wire="met1_w0.14", **reference.compare(0.8 * 1.015, 80e-18 * 0.91, 0.8, 80e-18)),
            dict(wire="met3_w0.3", **reference.compare(0.16 * 0.98, 85e-18 * 1.02, 0.16, 85e-18))][::order]
    figures = reference.figures(rows)
    assert figures["r_ref_err_pct"] == pytest.approx(2.0, rel=1e-9, abs=0)
    assert figures["c_ref_err_pct"] == pytest.approx(9.0, rel=1e-9, abs=0)
    assert set(figures) == {"r_ref_err_pct", "c_ref_err_pct"}


def test_figures_need_rows():
    with pytest.raises(measure.MeasureError):
        reference.figures([])
    with pytest.raises(KeyError):
        reference.figures([{"wire": "met1_w0.14", "r_err_pct": 1.0}])


# plates of the SG13G2 process specification

SG13G2 = "ihp-sg13g2"

# by hand, eps0 8.8541878 aF/um over the series sum of t_i / er_i in um, the substrate at the top of the Trench
PLATES_BY_HAND = {
    # Activ's top 0.398 to Metal1's bottom 1.08: 0.002 / 3.95 + 0.04 / 6.5 + 0.64 / 4.1 = 0.162758
    "CAMET1ACT": ("Metal1", "Activ", 8.8541878 / 0.162758),
    # 0.4 / 3.95 + 0.04 / 6.5 + 0.64 / 4.1 = 0.101266 + 0.006154 + 0.156098 = 0.263518
    "CAMET1SUB": ("Metal1", "Substrate", 8.8541878 / 0.263518),
    # Metal1's top 1.08 + 0.42 to Metal2's bottom 2.00 in ox1: 0.50 / 4.1
    "CAMET1/2": ("Metal2", "Metal1", 8.8541878 * 4.1 / 0.50),
    # 1.03 - 0.49 = 0.54 um of oxide between Metal2 and Metal3, and likewise up to Metal5
    "CAMET2/3": ("Metal3", "Metal2", 8.8541878 * 4.1 / 0.54),
    "CAMET3/4": ("Metal4", "Metal3", 8.8541878 * 4.1 / 0.54),
    "CAMET4/5": ("Metal5", "Metal4", 8.8541878 * 4.1 / 0.54),
    # 1.34 - 0.49 = 0.85 um
    "CATOPMET1": ("TopMetal1", "Metal5", 8.8541878 * 4.1 / 0.85),
    # 4.8 - 2.0 = 2.8 um
    "CATOPMET2": ("TopMetal2", "TopMetal1", 8.8541878 * 4.1 / 2.8),
}
# the Trench as a dielectric on the substrate: 0.263518 + 0.400 / 8.85 = 0.263518 + 0.045198 = 0.308716
METAL1_SUBSTRATE_OTHER = 8.8541878 / 0.308716


@pytest.fixture(scope="module")
def itf():
    return kits.resolve(SG13G2).itf


@pytest.fixture(scope="module")
def spec_text(tmp_path_factory):
    return stack.process_spec_text(kits.resolve(SG13G2).process_spec, tmp_path_factory.mktemp("spec"))


def one_line(text, name):
    lines = [line for line in text.splitlines(keepends=True) if re.search(rf"(?<![\w/]){re.escape(name)}\s", line)]
    assert len(lines) == 1
    return lines[0]


def test_plate_rows_by_hand(itf, spec_text):
    rows = reference.plate_rows(itf, spec_text)
    assert [row["name"] for row in rows] == list(PLATES_BY_HAND)
    for row in rows:
        upper, lower, value = PLATES_BY_HAND[row["name"]]
        assert (row["upper"], row["lower"]) == (upper, lower)
        assert row["value_af_um2"] == pytest.approx(value, rel=1e-5, abs=0)
        assert row["ratio"] < 1
        assert (row["other_af_um2"] is None) == (lower != "Substrate")
    substrate = next(row for row in rows if row["name"] == "CAMET1SUB")
    assert (substrate["minimum"], substrate["target"], substrate["maximum"]) == (31.0, 37.0, 43.0)
    assert substrate["value_af_um2"] == pytest.approx(33.600, abs=0.001)
    assert substrate["other_af_um2"] == pytest.approx(METAL1_SUBSTRATE_OTHER, rel=1e-5, abs=0)
    assert substrate["other_af_um2"] == pytest.approx(28.681, abs=0.001)
    # 28.7 lies below the minimum: (37 - 28.681) / 6 = 1.387
    assert reference.plate_ratio(substrate["other_af_um2"], 31.0, 43.0) == pytest.approx(1.387, abs=0.001)
    # 33.600: (37 - 33.600) / 6 = 0.5667, the worst row
    figures = reference.plate_figures(rows)
    assert figures == {"plate_spec_err_ratio": pytest.approx(0.5667, abs=1e-4),
                       "plate_Metal1_substrate_other_af_um2": substrate["other_af_um2"]}


@pytest.mark.parametrize("value, outside", [(30.99, True), (31.01, False), (42.99, False), (43.01, True)])
def test_plate_ratio_just_past_each_end(value, outside):
    # 31 to 43: middle 37, half range 6; 30.99 and 43.01 give 6.01 / 6 = 1.0017, 31.01 and 42.99 give 0.9983
    ratio = reference.plate_ratio(value, 31.0, 43.0)
    assert ratio == pytest.approx(6.01 / 6 if outside else 5.99 / 6, rel=1e-9, abs=0)
    assert (ratio > 1) == outside


@pytest.mark.parametrize("values, outside", [
    # minimum 33.61: middle 38.305, half 4.695, |33.600 - 38.305| = 4.705, ratio 1.0021
    ("33.61     37     43", True),
    # minimum 33.59: middle 38.295, half 4.705, distance 4.695, ratio 0.9979
    ("33.59     37     43", False),
    # maximum 33.59: middle 32.295, half 1.295, distance 1.305, ratio 1.0077
    ("31     32     33.59", True),
    # maximum 33.61: middle 32.305, half 1.305, distance 1.295, ratio 0.9923
    ("31     32     33.61", False),
])
def test_plate_rows_just_past_each_end_of_the_real_row(itf, spec_text, values, outside):
    line = one_line(spec_text, "CAMET1SUB")
    assert "31     37     43" in line
    text = spec_text.replace(line, line.replace("31     37     43", values))
    row = next(row for row in reference.plate_rows(itf, text) if row["name"] == "CAMET1SUB")
    assert (row["ratio"] > 1) == outside
    assert abs(row["ratio"] - 1) < 0.01


def test_plate_rows_missing_a_row_raise(itf, spec_text):
    with pytest.raises(stack.KitError, match="0 rows of CAMET2/3 in the process specification text"):
        reference.plate_rows(itf, spec_text.replace(one_line(spec_text, "CAMET2/3"), ""))


def test_plate_rows_of_the_wrong_kit_or_corner_raise(tmp_path):
    with pytest.raises(stack.KitError, match="nokit"):
        kits.resolve("nokit")
    with pytest.raises(stack.KitError, match="has no corner tt"):
        kits.resolve(SG13G2).references("tt", tmp_path)
    # sky130A has no ITF, and so no plate rows
    assert kits.resolve("sky130A").references("tt", tmp_path).plates == ()


def test_stack_without_field_oxide_puts_metal1_over_substrate_outside(spec_text, tmp_path):
    # without fox Metal1 stands on 0.04 / 6.5 + 0.64 / 4.1 = 0.162252 um: 8.8541878 / 0.162252 = 54.571 aF/um2,
    # ratio (54.571 - 37) / 6 = 2.93
    kit = kits.resolve(SG13G2)
    text = kit.itf.read_text()
    line = next(line for line in text.splitlines(keepends=True) if line.startswith("DIELECTRIC fox "))
    (tmp_path / "nofox.itf").write_text(text.replace(line, ""))
    fake = dataclasses.replace(kit, itf=tmp_path / "nofox.itf")
    row = next(row for row in reference.plate_rows(fake.itf, spec_text) if row["name"] == "CAMET1SUB")
    assert row["value_af_um2"] == pytest.approx(8.8541878 / 0.162252, rel=1e-5, abs=0)
    assert row["ratio"] == pytest.approx((54.571 - 37) / 6, abs=0.001)
    assert row["ratio"] > 1


def plate_row(name, ratio, lower="Metal1", other=None):
    return {"name": name, "upper": "Metal2", "lower": lower, "value_af_um2": 1.0, "minimum": 0.5, "target": 1.0,
            "maximum": 1.5, "ratio": ratio, "other_af_um2": other}


@pytest.mark.parametrize("order", [1, -1])
def test_plate_figures_pick_the_worst_in_both_orders(order):
    rows = [plate_row("CAMET1/2", 0.3), plate_row("CAMET2/3", 1.2), plate_row("CAMET3/4", 0.8)][::order]
    assert reference.plate_figures(rows) == {"plate_spec_err_ratio": 1.2}


def test_plate_figures_give_the_other_reading_of_each_substrate_plate():
    rows = [plate_row("CAMET1SUB", 0.4, lower="Substrate", other=28.7), plate_row("CAMET1/2", 0.3)]
    rows[0]["upper"] = "Metal1"
    assert reference.plate_figures(rows) == {"plate_spec_err_ratio": 0.4, "plate_Metal1_substrate_other_af_um2": 28.7}


def test_plate_figures_need_rows():
    with pytest.raises(measure.MeasureError):
        reference.plate_figures([])
    with pytest.raises(measure.MeasureError):
        reference.plate_figures([plate_row("CAMET1/2", math.nan)])


def test_plate_ratio_needs_a_range():
    with pytest.raises(ValueError, match="range 37.0 to 37.0 is empty"):
        reference.plate_ratio(37.0, 37.0, 37.0)


@pytest.mark.parametrize("bottom, faces", [(1.51, (1.5, 1.51)), (1.5, None), (1.4, None)])
def test_plate_faces_need_a_gap(bottom, faces):
    # Metal1 on 1.0, 0.5 thick: its top face at 1.5; Metal2 just above it, on it, and into it
    conductors = {"Metal1": (1.0, 0.5, 0.1), "Metal2": (bottom, 0.5, 0.1)}
    row = stack.PlateRow("CAMET1/2", ("Metal1", "Metal2"), (54.0, 68.0, 82.0))
    if faces:
        assert reference._plate_faces(row, conductors) == ("Metal1", "Metal2", *faces)
    else:
        with pytest.raises(stack.KitError, match="CAMET1/2: Metal2 at .* um does not lie above Metal1 at 1.5 um"):
            reference._plate_faces(row, conductors)
