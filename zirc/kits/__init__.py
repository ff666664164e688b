import importlib
import os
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
    # the wires' sign-off configuration
    wires_config = None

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


class References:
    # the R' and C' references of one corner, and the plate rows where the kit specifies them
    plates = ()

    def wire(self, layer_name, width_um, peer_per_unit=None):
        raise NotImplementedError


def pdk_root():
    # absolute, since Magic runs in the job's folder and is given this same root
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_ROOT).absolute()


def resolve(name, root=None):
    if name not in MODULES:
        raise stack.KitError(f"unknown kit {name!r}; zirc knows {', '.join(MODULES)}")
    # imported here, so that a kit module's stamp does not reach the other kit
    module = importlib.import_module(f"{__name__}.{MODULES[name]}")
    return module.at(Path(root).absolute() if root is not None else pdk_root())
