import re
from dataclasses import dataclass
from pathlib import Path

from .. import extract, reference, stack
from ..cells import netlist
from . import Corner, Kit, References, section_files, section_lines

PACKAGE = Path(__file__).resolve().parent.parent
CORNERS = (Corner("tt", "tt_025C_1v80", models="tt", vdd=1.8, temp=25.0),)
LAYERS = ("met1", "met2", "met3", "met4", "met5")


@dataclass(frozen=True)
class Sky130A(Kit):
    root: Path
    magic_tech: Path
    magicrc: Path
    tech_lef: Path
    liberty_dir: Path
    # cells: the combined models that signoff simulates, the cells' netlist, layout and LEF
    models_lib: Path
    cell_spice: Path
    cell_gds: Path
    cell_lef: Path
    corners: tuple = CORNERS

    name = "sky130A"
    liberty_prefix = "sky130_fd_sc_hd__"
    # Magic's node resistance is held beside the references
    reference_rows = ("r_ref", "c_ref", "r_node")
    wire_cells = ("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nand3_2")
    wire_netlist = PACKAGE / "sta" / "wire_top.v"
    wires_config = "signoff/zirc_sky130.toml"
    cells_config = "signoff/zirc_sky130_cells.toml"
    mapping_design = ("mapping_sky130A.v", "mapping_top", ("sky130_fd_sc_hd__buf_8", "A", "X"))

    def files(self):
        return [self.magic_tech, self.magicrc, self.tech_lef]

    def tools(self):
        return dict({"magic": ["magic", "--version"]}, **super().tools())

    def layer_table(self, corner_name):
        return layer_table(self, corner_name)

    def extract(self, gds, layer, corner_name, work, length_um, width_um):
        found = extract.extract_wire(gds, self, corner_name, work, length_um, width_um)
        return {"r_ohm": found.r_ohm, "r_node_ohm": found.r_node_ohm, "c_farad": found.c_farad,
                "sheet_mohm": found.sheet_mohm}

    def references(self, corner_name, work):
        self.corner(corner_name)
        return LefReferences(self.tech_lef)

    def device_models(self, corner_name):
        return section_lines(self.models_lib, self.corner(corner_name).models)

    def model_files(self, corner_name):
        return [self.models_lib] + section_files(self.models_lib, self.corner(corner_name).models)

    def cell_files(self, corner_name):
        return self.model_files(corner_name) + [self.cell_spice, self.cell_gds, self.cell_lef,
                                                self.liberty(corner_name)]

    def cell_netlist(self, cell, parasitics, work):
        if parasitics == "c":
            return netlist.extracted(self.cell_gds, self.magicrc, self.root, cell, work)
        if parasitics is None:
            return netlist.plain(self.cell_spice, cell, work / "netlist.spice")
        raise stack.KitError(f"kit {self.name} has no cell netlist with parasitics {parasitics!r}")


@dataclass(frozen=True)
class LefReferences(References):
    tech_lef: Path

    def wire(self, layer_name, width_um, peer_per_unit=None):
        r, c = reference.per_unit(self.tech_lef, layer_name, width_um)
        return [{"source": "tech LEF", "r_per_um": r, "c_per_um": c}]


def at(root):
    base = root / "sky130A"
    library = base / "libs.ref" / "sky130_fd_sc_hd"
    chosen = Sky130A(
        root=root,
        magic_tech=base / "libs.tech" / "magic" / "sky130A.tech",
        magicrc=base / "libs.tech" / "magic" / "sky130A.magicrc",
        tech_lef=library / "techlef" / "sky130_fd_sc_hd__nom.tlef",
        liberty_dir=library / "lib",
        models_lib=base / "libs.tech" / "combined" / "sky130.lib.spice",
        cell_spice=library / "spice" / "sky130_fd_sc_hd.spice",
        cell_gds=library / "gds" / "sky130_fd_sc_hd.gds",
        cell_lef=library / "lef" / "sky130_fd_sc_hd.lef",
    )
    if not chosen.magic_tech.is_file():
        raise stack.KitError(f"PDK_ROOT {root} does not hold sky130A (no {chosen.magic_tech})")
    return chosen


def layer_table(chosen, corner_name):
    corner = chosen.corner(corner_name)
    text = stack.read_kit_file(chosen.magic_tech)
    cif = stack.cif_layers(text)
    rows = stack.extract_rows(text, corner.variant)
    table = {}
    for name in LAYERS:
        # gds layers
        key = name.upper()
        drawing, pin, label = cif.get(key), cif.get(key + "PIN"), cif.get(key + "TXT")
        if (not drawing or not pin or not label or not drawing["calma"] or not pin["calma"] or not label["calma"]
                or not pin["labels"]):
            raise stack.KitError(f"no GDS layers for {name} in {chosen.magic_tech}")
        magic_type = pin["labels"][0] if pin["labels"] else ""
        if pin["labels"][1:] != ["port"] or magic_type not in drawing["types"].split(","):
            raise stack.KitError(f"{key}PIN is not the port layer of {drawing['types']}")
        # extract lines
        height = stack.one_line(rows, "height", lambda words: words[1] == magic_type, name)
        resist = stack.one_line(rows, "resist",
                                lambda words: re.fullmatch(rf"\({magic_type}\)/\w+", words[1]) is not None, name)
        area = stack.one_line(rows, "defaultareacap", lambda words: words[1] == magic_type, name)
        perimeter = stack.one_line(rows, "defaultperimeter", lambda words: words[1] == magic_type, name)
        table[name] = stack.LayerRow(
            name=name,
            gds_layer=drawing["calma"][0],
            gds_datatype=drawing["calma"][1],
            pin_datatype=pin["calma"][1],
            label_datatype=label["calma"][1],
            magic_type=magic_type,
            height_um=float(height[2]),
            thickness_um=float(height[3]),
            sheet_mohm=float(resist[2]),
            area_cap_af_um2=float(area[3]),
            perimeter_cap_af_um=float(perimeter[3]),
        )
    return table
