import importlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .. import stack

# kit name and the module that serves it
MODULES = {"sky130A": "sky130a", "ihp-sg13g2": "sg13g2"}
DEFAULT_ROOT = Path("/opt/pdk")
TOOLS = {"ngspice": ["ngspice", "-v"], "sta": ["sta", "-version"]}


@dataclass(frozen=True)
class Corner:
    name: str
    # cell Liberty corner, as in the kit's Liberty file names
    liberty: str
    # Magic's extraction variant (sky130A)
    variant: str = ""
    # section of the device models
    models: str = ""
    # supply voltage and temperature of the cell Liberty corner
    vdd: float = 0.0
    temp: float = 0.0


class Kit:
    # the one interface of every kit module; each kit is a frozen dataclass of its kit files
    name = None
    liberty_prefix = None
    # the sign-off rows that hold the R' and C' references
    reference_rows = ("r_ref", "c_ref")
    # lengths of the peer extraction, none where the kit has no peer
    peer_lengths_um = ()
    # driver and load of the written SPEF, and the netlist that OpenSTA reads it with
    wire_cells = ()
    wire_netlist = None
    # the wires' sign-off configuration, and the cells' one that names their netlist
    wires_config = None
    cells_config = None
    # the mapping bench's design in zirc/sta, its top, and the buffer cell with its input and output pins
    mapping_design = None

    def files(self):
        raise NotImplementedError

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise stack.KitError(f"kit {self.name} has no corner {name}; known: "
                             f"{', '.join(corner.name for corner in self.corners)}")

    def corner_names(self):
        return [corner.name for corner in self.corners]

    def liberty(self, corner_name):
        return self.liberty_dir / f"{self.liberty_prefix}{self.corner(corner_name).liberty}.lib"

    def tools(self):
        return dict(TOOLS)

    def layer_table(self, corner_name):
        raise NotImplementedError

    def extract(self, gds, layer, corner_name, work, length_um, width_um):
        raise NotImplementedError

    def peer(self, gds, work):
        raise stack.KitError(f"kit {self.name} has no peer extraction")

    def references(self, corner_name, work):
        raise NotImplementedError

    # cells

    def device_models(self, corner_name):
        raise NotImplementedError

    def model_files(self, corner_name):
        raise NotImplementedError

    def cell_files(self, corner_name):
        raise NotImplementedError

    def cell_netlist(self, cell, parasitics, work):
        raise NotImplementedError

    def cell_area(self, cell):
        return lef_area(self.cell_lef, cell)


class References:
    # the R' and C' references of one corner, and the plate rows where the kit specifies them
    plates = ()

    def wire(self, layer_name, width_um, peer_per_unit=None):
        raise NotImplementedError


def lef_area(lef, cell):
    # SIZE of the cell's MACRO in the kit's cell LEF, in um2
    text = stack.read_kit_file(lef)
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not match:
        raise stack.KitError(f"{lef} has no MACRO {cell}")
    size = re.findall(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.M)
    if len(size) != 1:
        raise stack.KitError(f"MACRO {cell} of {lef} has {len(size)} SIZE lines")
    return float(size[0][0]) * float(size[0][1])


def section_lines(lib_file, section):
    # The statements of a .lib section of a model library, its includes made absolute. ngspice takes 7 s to load
    # sky130A's combined library through .lib and 0.3 s through the same statements given one by one.
    text = stack.read_kit_file(lib_file)
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$", text,
                      re.M | re.S)
    if not match:
        raise stack.KitError(f"{lib_file} has no section {section}")
    lines = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".include" and len(words) == 2:
            lines.append(f'.include "{Path(lib_file).parent / words[1].strip(chr(34))}"')
        elif words[0].lower() == ".param":
            lines.append(line.strip())
        else:
            raise stack.KitError(f"section {section} of {lib_file} holds {line.strip()!r}, which zirc does not read")
    if not any(line.startswith(".include") for line in lines):
        raise stack.KitError(f"section {section} of {lib_file} includes no file")
    return lines


def section_files(lib_file, section):
    # the files that a .lib section of a model library includes, in order
    return [Path(line.split(None, 1)[1].strip('"')) for line in section_lines(lib_file, section)
            if line.startswith(".include")]


def pdk_root():
    # absolute, since Magic runs in the job's folder and is given this same root
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_ROOT).absolute()


def resolve(name, root=None):
    if name not in MODULES:
        raise stack.KitError(f"unknown kit {name!r}; zirc knows {', '.join(MODULES)}")
    # imported here, so that a kit module's stamp does not reach the other kit
    module = importlib.import_module(f"{__name__}.{MODULES[name]}")
    return module.at(Path(root).absolute() if root is not None else pdk_root())
