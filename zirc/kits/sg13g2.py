from dataclasses import dataclass
from pathlib import Path

from .. import extract, field, peer, reference, stack
from . import Corner, Kit, References

PACKAGE = Path(__file__).resolve().parent.parent
CORNERS = (Corner("typ", "typ_1p20V_25C"),)
LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
# the name klayout-pex knows the kit by
PEER_PDK = "ihp-sg13g2"


@dataclass(frozen=True)
class Sg13g2(Kit):
    root: Path
    itf: Path
    process_spec: Path
    layer_map: Path
    liberty_dir: Path
    corners: tuple = CORNERS

    name = "ihp-sg13g2"
    liberty_prefix = "sg13g2_stdcell_"
    # two fit lengths of klayout-pex per wire give its C' without the ends
    peer_lengths_um = (200.0, 800.0)
    wire_cells = ("sg13g2_buf_4", "sg13g2_inv_2")
    wire_netlist = PACKAGE / "sta" / "wire_top_sg13g2.v"
    wires_config = "signoff/zirc_sg13g2.toml"

    def files(self):
        return [self.itf, self.process_spec, self.layer_map]

    def tools(self):
        # the process specification is read through pdftotext, and klayout-pex is found at run time
        return dict({"pdftotext": ["pdftotext", "-v"], "kpex": [peer.command(), "--version"]}, **super().tools())

    def layer_table(self, corner_name):
        self.corner(corner_name)
        return layer_table(self)

    def extract(self, gds, layer, corner_name, work, length_um, width_um):
        self.corner(corner_name)
        # ITF sheet and field C'
        c_per_um = line_capacitance(width_um, layer.thickness_um, layer.height_um, layer.dielectrics)
        found = extract.tech_data_wire(gds, layer, length_um, width_um, c_per_um)
        return {"r_ohm": found.r_ohm, "c_farad": found.c_farad, "sheet_mohm": found.sheet_mohm,
                "c_per_um": c_per_um}

    def peer(self, gds, work):
        found = peer.run(gds, work, self.root, PEER_PDK)
        return {"r_ohm": found.r_ohm, "c_farad": found.c_farad, "resistors": found.resistors,
                "capacitors": found.capacitors}

    def references(self, corner_name, work):
        self.corner(corner_name)
        text = stack.process_spec_text(self.process_spec, work)
        return SpecReferences(stack.spec_rows(text, LAYERS), tuple(reference.plate_rows(self.itf, text)))


@dataclass(frozen=True)
class SpecReferences(References):
    spec: dict
    plates: tuple

    def wire(self, layer_name, width_um, peer_per_unit=None):
        return reference.tech_data_references(self.spec, layer_name, width_um, peer_per_unit)


def at(root):
    base = root / "ihp-sg13g2"
    chosen = Sg13g2(
        root=root,
        itf=base / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf",
        process_spec=base / "libs.doc" / "doc" / "SG13G2_os_process_spec.pdf",
        layer_map=base / "libs.tech" / "klayout" / "tech" / "sg13g2.map",
        liberty_dir=base / "libs.ref" / "sg13g2_stdcell" / "lib",
    )
    if not chosen.itf.is_file():
        raise stack.KitError(f"PDK_ROOT {root} does not hold ihp-sg13g2 (no {chosen.itf})")
    return chosen


SOLVED = {}


def line_capacitance(width, thickness, height, dielectrics):
    # every length of a wire has the same cross-section, so a worker solves it once
    key = (width, thickness, height, dielectrics)
    if key not in SOLVED:
        SOLVED[key] = field.solve_line(width, thickness, height, layers=dielectrics).c_per_um
    return SOLVED[key]


def layer_table(chosen):
    conductors, slabs = stack.read_itf(chosen.itf)
    mapped = stack.map_layers(stack.read_kit_file(chosen.layer_map))
    table = {}
    for name in LAYERS:
        if name not in conductors:
            raise stack.KitError(f"ITF {chosen.itf}: has no conductor {name}")
        roles = mapped.get(name, {})
        missing = [role for role in ("drawing", "pin", "label") if role not in roles]
        if missing:
            raise stack.KitError(f"the layer map {chosen.layer_map.name} has no {', '.join(missing)} layer for {name}")
        if len({roles[role][0] for role in roles}) != 1:
            raise stack.KitError(f"the layer map puts the drawing, pin and label of {name} on different GDS layers")
        height, thickness, sheet = conductors[name]
        table[name] = stack.LayerRow(
            name=name,
            gds_layer=roles["drawing"][0],
            gds_datatype=roles["drawing"][1],
            pin_datatype=roles["pin"][1],
            label_datatype=roles["label"][1],
            magic_type="",
            height_um=height,
            thickness_um=thickness,
            sheet_mohm=sheet * 1000.0,
            dielectrics=slabs,
        )
    return table
