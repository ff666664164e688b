import os
import re
from pathlib import Path

from .. import tools

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)
# Magic script of the C-only extraction of one flattened cell
EXTRACT_TCL = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
load "{cell}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o "{cell}.spice"
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


class NetlistError(tools.RunError):
    pass


def subckt_block(text, cell):
    # one .subckt of a netlist file, continuation lines joined
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.rstrip())
            if words and words[0].lower() == ".ends":
                return lines
    raise NetlistError(f"no complete subcircuit {cell}")


def ports(text, cell):
    for match in SUBCKT.finditer(text):
        if match.group(1) == cell:
            return match.group(2).split()
    raise NetlistError(f"no subcircuit {cell}")


def plain(source, cell, target):
    # the kit's transistor netlist of the cell; '#' of the kit's node names is not a legal ngspice name character
    try:
        text = Path(source).read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"kit netlist {source} is not read: {error.strerror}") from None
    block = subckt_block(text, cell)
    Path(target).write_text(f"* {cell}, the kit's netlist\n" + "\n".join(line.replace("#", "_h") for line in block)
                            + "\n")
    return target


def cut_cell(library_gds, cell, target):
    # the cell alone and flattened, so that Magic extracts one level
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(library_gds))
    if not layout.has_cell(cell):
        raise NetlistError(f"{library_gds} has no cell {cell}")
    top = layout.cell(cell)
    top.flatten(True)
    keep = layout.cell_by_name(cell)
    for index in [index for index in range(layout.cells()) if index != keep and layout.is_valid_cell_index(index)]:
        if layout.cell(index) is not None and layout.cell(index).name != cell:
            layout.delete_cell(index)
    layout.write(str(target))
    return target


def extracted(library_gds, magicrc, pdk_root, cell, work):
    # Magic's extraction of the kit's layout with every capacitance and no resistance
    work = Path(work)
    gds = cut_cell(library_gds, cell, work / f"{cell}.gds")
    script = work / "extract.tcl"
    script.write_text(EXTRACT_TCL.format(gds=gds.name, cell=cell))
    log = work / "extract.log"
    # the kit's start-up file looks for its tech file under HOME when PDK_ROOT is unset
    environment = dict(os.environ, PDK_ROOT=str(pdk_root))
    done = tools.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name], work, log, environment)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "SCRIPT FINISHED" not in text or re.search(r"^Error", text, re.M):
        shown = [line for line in text.splitlines() if line.startswith("Error")]
        raise NetlistError(f"Magic did not extract {cell} ({'; '.join(shown) or f'exit {done.returncode}'}); "
                           f"log {log}")
    spice = work / f"{cell}.spice"
    if not spice.is_file():
        raise NetlistError(f"Magic wrote no netlist of {cell}")
    block = subckt_block(spice.read_text(errors="replace"), cell)
    target = work / "netlist.spice"
    target.write_text(f"* {cell}, extracted by Magic with capacitance\n"
                      + "\n".join(line.replace("#", "_h") for line in block) + "\n")
    return target
