import klayout.db as db
import pytest

from zirc import draw, kits

BAD_SIZES = [(0.0, 50.0), (-0.3, 50.0), (0.3, 0.3), (0.3, -50.0), (0.3005, 50.0), (0.3, 50.0005)]


@pytest.fixture(scope="module")
def met3():
    return kits.resolve("sky130A").layer_table("tt")["met3"]


def shapes(path):
    # copies of the top cell's boxes and texts by (layer, datatype)
    layout = db.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(0.001, rel=1e-12, abs=0)
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            assert shape.is_box() or shape.is_text()
            copy = db.Box(shape.box) if shape.is_box() else db.Text(shape.text)
            found.setdefault((info.layer, info.datatype), []).append(copy)
    return found


def test_wire_pins_and_labels(met3, tmp_path):
    gds = draw.draw_wire(tmp_path / "wire.gds", met3, 0.30, 50.0)
    found = shapes(gds)
    drawing = (met3.gds_layer, met3.gds_datatype)
    pin = (met3.gds_layer, met3.pin_datatype)
    label = (met3.gds_layer, met3.label_datatype)
    assert set(found) == {drawing, pin, label}

    # one rectangle of the drawn size
    assert len(found[drawing]) == 1 and isinstance(found[drawing][0], db.Box)
    wire = found[drawing][0]
    assert (wire.width(), wire.height()) == (50000, 300)

    # a square pin flush with each end
    pins = sorted(found[pin], key=lambda box: box.left)
    assert len(pins) == 2 and all(isinstance(box, db.Box) for box in pins)
    assert all((box.width(), box.height()) == (300, 300) for box in pins)
    assert (pins[0].left, pins[1].right) == (wire.left, wire.right)
    assert all((box.bottom, box.top) == (wire.bottom, wire.top) for box in pins)

    # label A in the left pin, B in the right one
    assert len(found[label]) == 2 and all(isinstance(text, db.Text) for text in found[label])
    texts = {text.string: db.Point(text.x, text.y) for text in found[label]}
    assert set(texts) == {"A", "B"}
    assert pins[0].contains(texts["A"]) and pins[1].contains(texts["B"])


def test_odd_width_drawn_to_size(met3, tmp_path):
    found = shapes(draw.draw_wire(tmp_path / "wire.gds", met3, 0.145, 10.0))
    assert found[(met3.gds_layer, met3.gds_datatype)][0].height() == 145


def test_sizes_just_inside_limits(met3, tmp_path):
    found = shapes(draw.draw_wire(tmp_path / "wire.gds", met3, 0.002, 0.003))
    wire = found[(met3.gds_layer, met3.gds_datatype)][0]
    assert (wire.width(), wire.height()) == (3, 2)


@pytest.mark.parametrize("width, length", BAD_SIZES)
def test_bad_sizes_raise(met3, tmp_path, width, length):
    with pytest.raises(ValueError):
        draw.draw_wire(tmp_path / "wire.gds", met3, width, length)
    assert not (tmp_path / "wire.gds").exists()
