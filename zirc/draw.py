import klayout.db as db

DBU_UM = 0.001


def draw_wire(path, layer, width_um, length_um, cell="wire"):
    if not width_um > 0 or not length_um > width_um:
        raise ValueError(f"wire of {length_um} um by {width_um} um cannot be drawn")
    if abs(round(width_um / DBU_UM) - width_um / DBU_UM) > 1e-6 or abs(round(length_um / DBU_UM) - length_um / DBU_UM) > 1e-6:
        raise ValueError(f"wire of {length_um} um by {width_um} um is off the {DBU_UM} um grid")

    layout = db.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell(cell)
    metal = layout.layer(layer.gds_layer, layer.gds_datatype)
    pin = layout.layer(layer.gds_layer, layer.pin_datatype)
    label = layout.layer(layer.gds_layer, layer.label_datatype)

    # whole database units from y = 0, so that no edge is rounded
    width, length = round(width_um / DBU_UM), round(length_um / DBU_UM)
    top.shapes(metal).insert(db.Box(0, 0, length, width))

    # pins and labels
    for name, x0 in (("A", 0), ("B", length - width)):
        top.shapes(pin).insert(db.Box(x0, 0, x0 + width, width))
        top.shapes(label).insert(db.Text(name, db.Trans(db.Vector(x0 + width // 2, width // 2))))

    layout.write(str(path))
    return path
