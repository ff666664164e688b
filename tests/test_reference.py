import dataclasses
import re

import pytest

from zirc import measure, reference, stack


@pytest.fixture(scope="module")
def lef_text():
    return stack.kit("sky130A").tech_lef.read_text(errors="replace")


def lef_number(text, layer, pattern):
    block = re.search(rf"^LAYER {layer}\s*$(.*?)^END {layer}\s*$", text, re.M | re.S).group(1)
    hits = re.findall(rf"^\s*{pattern}\s+(\S+)\s*;", block, re.M)
    assert len(hits) == 1
    return float(hits[0])


def test_met1_against_lef_by_hand(lef_text):
    width = 0.14
    # values read by regular expression
    rpersq = lef_number(lef_text, "met1", "RESISTANCE RPERSQ")
    area = lef_number(lef_text, "met1", "CAPACITANCE CPERSQDIST")
    edge = lef_number(lef_text, "met1", "EDGECAPACITANCE")
    r, c = reference.per_unit("sky130A", "met1", width)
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


def test_missing_layer_raises():
    with pytest.raises(reference.ReferenceFileError, match="no routing layer met6"):
        reference.per_unit("sky130A", "met6", 0.14)


def test_missing_lef_raises(tmp_path, monkeypatch):
    # a kit root with the Magic tech file and no tech LEF
    magic = tmp_path / "sky130A" / "libs.tech" / "magic"
    magic.mkdir(parents=True)
    (magic / "sky130A.tech").symlink_to(stack.kit("sky130A").magic_tech)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(reference.ReferenceFileError, match="tech LEF missing"):
        reference.per_unit("sky130A", "met1", 0.14)


def test_unknown_kit_raises():
    with pytest.raises(stack.KitError, match="nokit"):
        reference.per_unit("nokit", "met1", 0.14)


def test_zero_width_raises():
    with pytest.raises(ValueError, match="width 0.0 um is not positive"):
        reference.per_unit("sky130A", "met1", 0.0)


def test_non_numeric_rpersq_raises(lef_text):
    old = "RESISTANCE RPERSQ 0.047 ;"
    assert lef_text.count(old) == 2
    garbled = lef_text.replace(old, "RESISTANCE RPERSQ 0.O47 ;", 1)
    with pytest.raises(reference.ReferenceFileError, match="layer met3: RESISTANCE RPERSQ 0.O47 is no number"):
        reference.lef_layers(garbled)


def test_layer_without_edge_capacitance_raises(lef_text, tmp_path, monkeypatch):
    old = "EDGECAPACITANCE 40.989E-6 ;"
    assert lef_text.count(old) == 1
    kit = stack.kit("sky130A")
    (tmp_path / "nom.tlef").write_text(lef_text.replace(old, ""))
    monkeypatch.setattr(stack, "kit", lambda name: dataclasses.replace(kit, tech_lef=tmp_path / "nom.tlef"))
    with pytest.raises(reference.ReferenceFileError, match="layer met3 has no EDGECAPACITANCE"):
        reference.per_unit("sky130A", "met3", 0.30)

    # the other layers stay: met1 0.14 um by hand, 0.125 / 0.14 ohm/um and (25.7784 x 0.14 + 2 x 40.567) aF/um
    r, c = reference.per_unit("sky130A", "met1", 0.14)
    assert r == pytest.approx(0.125 / 0.14, rel=1e-12, abs=0)
    assert c == pytest.approx((25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1e-12, rel=1e-12, abs=0)


def test_negative_width_raises():
    with pytest.raises((ValueError, reference.ReferenceFileError)):
        reference.per_unit("sky130A", "met1", -0.14)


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
