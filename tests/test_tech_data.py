import dataclasses

import klayout.db as db
import numpy as np
import pytest

from zirc import draw, extract, fit, kits, measure, reference, stack
from zirc.kits import sg13g2

WIDTH, LENGTH = 0.2, 200.0
# in database units of 1 nm
W, L = 200, 200_000
PINS = [(0, 0, W, W), (L - W, 0, L, W)]
LABELS = [("A", W // 2, W // 2), ("B", L - W // 2, W // 2)]


@pytest.fixture(scope="module")
def metal3():
    return kits.resolve("ihp-sg13g2").layer_table("typ")["Metal3"]


def write_gds(path, layer, metal=((0, 0, L, W),), pins=PINS, labels=LABELS, tops=1, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    cells = [layout.create_cell(f"wire{number}") for number in range(tops)]
    for boxes, datatype in ((metal, layer.gds_datatype), (pins, layer.pin_datatype)):
        index = layout.layer(layer.gds_layer, datatype)
        for box in boxes:
            cells[0].shapes(index).insert(db.Box(*box))
    index = layout.layer(layer.gds_layer, layer.label_datatype)
    for name, x, y in labels:
        cells[0].shapes(index).insert(db.Text(name, db.Trans(db.Vector(x, y))))
    layout.write(str(path))
    return path


# the drawn wire

def test_drawn_wire_of_draw_wire(tmp_path, metal3):
    gds = draw.draw_wire(tmp_path / "wire.gds", metal3, WIDTH, LENGTH)
    assert extract.drawn_wire(gds, metal3) == pytest.approx((LENGTH, WIDTH), rel=1e-12, abs=0)


def test_hand_made_wire_reads(tmp_path, metal3):
    assert extract.drawn_wire(write_gds(tmp_path / "wire.gds", metal3), metal3) == pytest.approx((LENGTH, WIDTH))


def test_vertical_wire_reads(tmp_path, metal3):
    gds = write_gds(tmp_path / "wire.gds", metal3, metal=[(0, 0, W, L)], pins=[(0, 0, W, W), (0, L - W, W, L)],
                    labels=[("A", W // 2, W // 2), ("B", W // 2, L - W // 2)])
    assert extract.drawn_wire(gds, metal3) == pytest.approx((LENGTH, WIDTH))


def test_two_rectangles_raise(tmp_path, metal3):
    gds = write_gds(tmp_path / "wire.gds", metal3, metal=[(0, 0, L, W), (0, 1000, L, 1000 + W)])
    with pytest.raises(extract.ExtractError, match="has 2 rectangles on Metal3, a wire has one"):
        extract.drawn_wire(gds, metal3)


def test_no_rectangle_raises(tmp_path, metal3):
    gds = write_gds(tmp_path / "wire.gds", metal3, metal=[])
    with pytest.raises(extract.ExtractError, match="has 0 rectangles on Metal3"):
        extract.drawn_wire(gds, metal3)


def test_polygon_raises(tmp_path, metal3):
    gds = tmp_path / "wire.gds"
    layout = db.Layout()
    top = layout.create_cell("wire")
    shape = db.Polygon([db.Point(0, 0), db.Point(L, 0), db.Point(L, 2 * W), db.Point(L - W, 2 * W),
                        db.Point(L - W, W), db.Point(0, W)])
    top.shapes(layout.layer(metal3.gds_layer, metal3.gds_datatype)).insert(shape)
    layout.write(str(gds))
    with pytest.raises(extract.ExtractError, match="is not a rectangle"):
        extract.drawn_wire(gds, metal3)


def test_pin_outside_the_wire_raises(tmp_path, metal3):
    gds = write_gds(tmp_path / "wire.gds", metal3, pins=[(0, 0, W, W), (L - W + 1, 0, L + 1, W)],
                    labels=[("A", W // 2, W // 2), ("B", L - W // 2, W // 2)])
    with pytest.raises(extract.ExtractError, match="a pin of Metal3 lies outside the wire"):
        extract.drawn_wire(gds, metal3)


def test_pins_not_at_the_ends_raise(tmp_path, metal3):
    gds = write_gds(tmp_path / "wire.gds", metal3, pins=[(0, 0, W, W), (L - W - 1, 0, L - 1, W)],
                    labels=[("A", W // 2, W // 2), ("B", L - W // 2, W // 2)])
    with pytest.raises(extract.ExtractError, match="the pins of Metal3 are not at the two ends"):
        extract.drawn_wire(gds, metal3)
    gds = write_gds(tmp_path / "wire.gds", metal3, pins=[(0, 0, W, W), (W, 0, 2 * W, W)],
                    labels=[("A", W // 2, W // 2), ("B", 3 * W // 2, W // 2)])
    with pytest.raises(extract.ExtractError, match="not at the two ends"):
        extract.drawn_wire(gds, metal3)


def test_label_not_on_a_pin_raises(tmp_path, metal3):
    gds = write_gds(tmp_path / "wire.gds", metal3, labels=[("A", W // 2, W // 2), ("B", L // 2, W // 2)])
    with pytest.raises(extract.ExtractError, match="label B is not on one pin"):
        extract.drawn_wire(gds, metal3)


def test_both_labels_on_one_pin_raise(tmp_path, metal3):
    gds = write_gds(tmp_path / "wire.gds", metal3, labels=[("A", W // 2, W // 2), ("B", W // 3, W // 3)])
    with pytest.raises(extract.ExtractError):
        extract.drawn_wire(gds, metal3)


def test_extra_label_off_the_pins_raises(tmp_path, metal3):
    gds = write_gds(tmp_path / "wire.gds", metal3, labels=[("A", L // 2, W // 2)] + LABELS)
    with pytest.raises(extract.ExtractError):
        extract.drawn_wire(gds, metal3)


def test_extra_label_off_the_pins_after_raises(tmp_path, metal3):
    gds = write_gds(tmp_path / "wire.gds", metal3, labels=LABELS + [("A", L // 2, W // 2)])
    with pytest.raises(extract.ExtractError, match="expected 2 pins labelled A, B"):
        extract.drawn_wire(gds, metal3)


@pytest.mark.parametrize("pins, labels", [
    (PINS[:1], LABELS), (PINS + [(L // 2, 0, L // 2 + W, W)], LABELS), (PINS, LABELS[:1]),
    (PINS, [("A", W // 2, W // 2), ("C", L - W // 2, W // 2)]), ([], []),
])
def test_pins_and_labels_other_than_a_and_b_raise(tmp_path, metal3, pins, labels):
    gds = write_gds(tmp_path / "wire.gds", metal3, pins=pins, labels=labels)
    with pytest.raises(extract.ExtractError, match="expected 2 pins labelled A, B"):
        extract.drawn_wire(gds, metal3)


def test_label_on_the_pin_datatype_raises(tmp_path, metal3):
    gds = write_gds(tmp_path / "wire.gds", metal3, labels=[])
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.shapes(layout.layer(metal3.gds_layer, metal3.pin_datatype)).insert(db.Text("A", db.Trans()))
    layout.write(str(gds))
    with pytest.raises(extract.ExtractError, match=f"a shape on 30/{metal3.pin_datatype} is not a rectangle"):
        extract.drawn_wire(gds, metal3)


def test_box_on_the_label_datatype_raises(tmp_path, metal3):
    gds = write_gds(tmp_path / "wire.gds", metal3)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.shapes(layout.layer(metal3.gds_layer, metal3.label_datatype)).insert(db.Box(0, 0, W, W))
    layout.write(str(gds))
    with pytest.raises(extract.ExtractError, match="is not a label"):
        extract.drawn_wire(gds, metal3)


def test_two_top_cells_raise(tmp_path, metal3):
    gds = write_gds(tmp_path / "wire.gds", metal3, tops=2)
    with pytest.raises(extract.ExtractError, match="has 2 top cells"):
        extract.drawn_wire(gds, metal3)


def test_file_not_gds_raises(tmp_path, metal3):
    (tmp_path / "wire.gds").write_text("not a GDS\n")
    with pytest.raises(extract.ExtractError, match="is not read"):
        extract.drawn_wire(tmp_path / "wire.gds", metal3)


def test_other_database_unit_reads(tmp_path, metal3):
    gds = write_gds(tmp_path / "wire.gds", metal3, metal=[(0, 0, 2 * L, 2 * W)],
                    pins=[(0, 0, 2 * W, 2 * W), (2 * L - 2 * W, 0, 2 * L, 2 * W)],
                    labels=[("A", W, W), ("B", 2 * L - W, W)], dbu=0.0005)
    assert extract.drawn_wire(gds, metal3) == pytest.approx((LENGTH, WIDTH), rel=1e-12, abs=0)


# the tech-data wire

def test_tech_data_wire_by_hand(tmp_path, metal3):
    # RPSQ 0.088 ohm/sq over 1000 squares
    gds = draw.draw_wire(tmp_path / "wire.gds", metal3, WIDTH, LENGTH)
    found = extract.tech_data_wire(gds, metal3, LENGTH, WIDTH, 65e-18)
    assert found.r_ohm == pytest.approx(0.088 * 1000, rel=1e-12, abs=0)
    assert found.r_ohm == pytest.approx(88.0, rel=1e-12, abs=0)
    assert found.c_farad == pytest.approx(65e-18 * 200.0, rel=1e-12, abs=0)
    assert (found.sheet_mohm, found.length_um, found.width_um, found.r_node_ohm) == (88.0, LENGTH, WIDTH, None)


@pytest.mark.parametrize("scale, passes", [(1 + 0.5e-6, True), (1 - 0.5e-6, True), (1 + 2e-6, False),
                                           (1 - 2e-6, False)])
def test_drawn_width_tolerance(tmp_path, metal3, scale, passes):
    gds = draw.draw_wire(tmp_path / "wire.gds", metal3, WIDTH, LENGTH)
    if passes:
        assert extract.tech_data_wire(gds, metal3, LENGTH, WIDTH * scale, 65e-18).width_um == WIDTH * scale
    else:
        with pytest.raises(extract.ExtractError, match="drawn width 0.2 um differs from the asked"):
            extract.tech_data_wire(gds, metal3, LENGTH, WIDTH * scale, 65e-18)


@pytest.mark.parametrize("scale, passes", [(1 + 0.5e-6, True), (1 + 2e-6, False)])
def test_drawn_length_tolerance(tmp_path, metal3, scale, passes):
    gds = draw.draw_wire(tmp_path / "wire.gds", metal3, WIDTH, LENGTH)
    if passes:
        assert extract.tech_data_wire(gds, metal3, LENGTH * scale, WIDTH, 65e-18).r_ohm == pytest.approx(88.0)
    else:
        with pytest.raises(extract.ExtractError, match="drawn length 200 um differs from the asked"):
            extract.tech_data_wire(gds, metal3, LENGTH * scale, WIDTH, 65e-18)


def test_length_and_width_swapped_raise(tmp_path, metal3):
    gds = draw.draw_wire(tmp_path / "wire.gds", metal3, WIDTH, LENGTH)
    with pytest.raises(extract.ExtractError, match="drawn length"):
        extract.tech_data_wire(gds, metal3, WIDTH, LENGTH, 65e-18)


@pytest.mark.parametrize("sheet, c_per_um", [(0.0, 65e-18), (-88.0, 65e-18), (88.0, 0.0), (88.0, -65e-18),
                                             (88.0, float("nan"))])
def test_non_positive_values_raise(tmp_path, metal3, sheet, c_per_um):
    gds = draw.draw_wire(tmp_path / "wire.gds", metal3, WIDTH, LENGTH)
    with pytest.raises(extract.ExtractError, match="must be positive"):
        extract.tech_data_wire(gds, dataclasses.replace(metal3, sheet_mohm=sheet), LENGTH, WIDTH, c_per_um)


# references

SPEC = {"Metal3": stack.SpecRow("Metal3", (73.0, 88.0, 103.0), (-56.0, -16.0, 24.0), 3500.0)}


def test_tech_data_references_by_hand():
    found = reference.tech_data_references(SPEC, "Metal3", WIDTH, (0.4396, 66e-18))
    # the target of 88 mohm/sq over 0.2 um
    assert found[0]["source"] == "process specification"
    assert found[0]["r_per_um"] == pytest.approx(0.088 / 0.2, rel=1e-12, abs=0)
    assert found[0]["c_per_um"] is None
    assert found[1] == {"source": "klayout-pex", "r_per_um": 0.4396, "c_per_um": 66e-18}
    assert reference.primary(found) == pytest.approx((0.44, 66e-18), rel=1e-12, abs=0)


def test_tech_data_references_from_the_kit(tmp_path):
    spec = stack.spec_rows(stack.process_spec_text(kits.resolve("ihp-sg13g2").process_spec, tmp_path), sg13g2.LAYERS)
    found = reference.tech_data_references(spec, "Metal1", 0.16, (0.7, 70e-18))
    assert found[0]["r_per_um"] == pytest.approx(0.110 / 0.16, rel=1e-12, abs=0)


def test_tech_data_references_unknown_layer_raises():
    with pytest.raises(reference.ReferenceFileError, match="no sheet resistance of Metal1"):
        reference.tech_data_references(SPEC, "Metal1", WIDTH, (0.44, 66e-18))


@pytest.mark.parametrize("width", [0.0, -0.2])
def test_tech_data_references_bad_width_raises(width):
    with pytest.raises(ValueError, match="is not positive"):
        reference.tech_data_references(SPEC, "Metal3", width, (0.44, 66e-18))


def test_primary_takes_the_first_of_each_in_both_orders():
    first = {"source": "one", "r_per_um": 0.44, "c_per_um": None}
    second = {"source": "two", "r_per_um": 0.43, "c_per_um": 66e-18}
    third = {"source": "three", "r_per_um": 0.45, "c_per_um": 67e-18}
    assert reference.primary([first, second, third]) == (0.44, 66e-18)
    assert reference.primary([third, second, first]) == (0.45, 67e-18)
    assert reference.primary([second, first]) == (0.43, 66e-18)


@pytest.mark.parametrize("entries", [
    [], [{"source": "one", "r_per_um": 0.44, "c_per_um": None}],
    [{"source": "one", "r_per_um": None, "c_per_um": 66e-18}],
])
def test_primary_without_r_or_c_raises(entries):
    with pytest.raises(reference.ReferenceFileError, match="lack an R' or a C'"):
        reference.primary(entries)


def test_compare_without_c_reference():
    row = reference.compare(0.462, 66e-18, 0.44, None)
    assert row["r_err_pct"] == pytest.approx(5.0, rel=1e-9, abs=0)
    assert row["c_err_pct"] is None


def row(wire, r, c, c_ref):
    return dict(wire=wire, **reference.compare(r, c, 0.5, c_ref))


@pytest.mark.parametrize("order", [1, -1])
def test_figures_skip_rows_without_c_in_both_orders(order):
    # R' +5 % and -8 %; C' only on the second, +3 %
    rows = [row("Metal1_w0.16", 0.525, 66e-18, None), row("Metal3_w0.2", 0.46, 1.03e-16, 1e-16)][::order]
    figures = reference.figures(rows)
    assert figures == pytest.approx({"r_ref_err_pct": 8.0, "c_ref_err_pct": 3.0}, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_the_worst_in_both_orders(order):
    # R' -8 % and +5 %, C' +3 % and -4 %
    rows = [row("Metal1_w0.16", 0.46, 1.03e-16, 1e-16), row("Metal3_w0.2", 0.525, 0.96e-16, 1e-16)][::order]
    assert reference.figures(rows) == pytest.approx({"r_ref_err_pct": 8.0, "c_ref_err_pct": 4.0}, rel=1e-9, abs=0)


def test_figures_without_any_c_reference_raise():
    rows = [row("Metal1_w0.16", 0.525, 66e-18, None), row("Metal3_w0.2", 0.46, 66e-18, None)]
    with pytest.raises(measure.MeasureError):
        reference.figures(rows)


# the end capacitance of the regression

LENGTHS = np.array(fit.FIT_LENGTHS_UM)
C_PER_UM = 1e-16


@pytest.mark.parametrize("share, kept", [(0.0, False), (0.99, False), (-0.99, False), (1.01, True), (-1.01, None)])
def test_end_rounding_either_side(share, kept):
    # an end of share x END_ROUNDING of the largest capacitance; the largest holds the end too
    largest = C_PER_UM * LENGTHS.max()
    end = share * fit.END_ROUNDING * largest
    resistances = 0.44 * LENGTHS + 0.5
    capacitances = C_PER_UM * LENGTHS + end
    if kept is None:
        with pytest.raises(fit.FitError, match="negative end capacitance"):
            fit.per_unit(LENGTHS, resistances, capacitances)
        return
    got = fit.per_unit(LENGTHS, resistances, capacitances)
    assert got.c == pytest.approx(C_PER_UM, rel=1e-9, abs=0)
    assert got.r_end == pytest.approx(0.5, rel=1e-9, abs=0)
    if kept:
        assert got.c_end == pytest.approx(end, rel=1e-6, abs=0)
    else:
        assert got.c_end == 0.0


def test_large_negative_end_capacitance_raises():
    with pytest.raises(fit.FitError, match="negative end capacitance of -1e-15 F"):
        fit.per_unit(LENGTHS, 0.44 * LENGTHS + 0.5, C_PER_UM * LENGTHS - 1e-15)
