import math
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import tools

# klayout-pex 2.5D RC extraction
VARIABLE = "ZIRC_KPEX"
HEADER = "Device;Net1;Net2;Capacitance [fF];Resistance [\u03a9]"
GROUND = "VSUBS"
PORTS = ("A", "B")
CSV_NAME = "wire_k25d_pex_netlist.csv"


class PeerError(tools.RunError):
    pass


@dataclass(frozen=True)
class PeerResult:
    r_ohm: float
    c_farad: float
    resistors: int
    capacitors: int


def command():
    # Makefile's kpex, else PATH
    named = os.environ.get(VARIABLE)
    chosen = named or shutil.which("kpex")
    if not chosen:
        raise tools.SetupError(f"klayout-pex is not found: set {VARIABLE} or put kpex on PATH")
    if not Path(chosen).is_file() or not os.access(chosen, os.X_OK):
        where = f"{VARIABLE} names" if named else "kpex on PATH is"
        raise tools.SetupError(f"{where} {chosen}, which is not an executable file")
    return chosen


def _number(word, number, what):
    try:
        value = float(word)
    except ValueError:
        raise PeerError(f"klayout-pex CSV line {number}: {what} {word!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise PeerError(f"klayout-pex CSV line {number}: {what} {word!r} is not a finite value of zero or more")
    return value


def parse_csv(text):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].strip() != HEADER:
        raise PeerError(f"klayout-pex CSV does not start with {HEADER!r}")
    capacitance, resistors, capacitors, names = 0.0, [], 0, set()
    for number, line in enumerate(lines[1:], 2):
        fields = line.strip().split(";")
        if len(fields) != 5:
            raise PeerError(f"klayout-pex CSV line {number} has {len(fields)} fields, expected 5: {line.strip()}")
        device, first, second, farads, ohms = fields
        if device in names:
            raise PeerError(f"klayout-pex CSV line {number}: device {device} twice")
        names.add(device)
        if device.startswith("C") and farads and not ohms:
            if second != GROUND or first == GROUND:
                raise PeerError(f"klayout-pex CSV line {number}: a lone wire has capacitance to {GROUND} only")
            capacitance += _number(farads, number, "capacitance") * 1e-15
            capacitors += 1
        elif device.startswith("R") and ohms and not farads:
            if GROUND in (first, second) or first == second:
                raise PeerError(f"klayout-pex CSV line {number}: resistor {device} joins {first} and {second}")
            resistors.append((first, second, _number(ohms, number, "resistance")))
        else:
            raise PeerError(f"klayout-pex CSV line {number} is not read: {line.strip()}")
    if capacitors == 0 or not capacitance > 0:
        raise PeerError("klayout-pex reports no capacitance")
    return PeerResult(port_resistance(resistors), capacitance, len(resistors), capacitors)


def port_resistance(resistors, ports=PORTS):
    # resistance between the ports
    if not resistors:
        raise PeerError("klayout-pex reports no resistance; are the pins drawn on the pin datatype?")
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)})
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise PeerError(f"klayout-pex reports no resistance at port {', '.join(missing)}; the ports are merged "
                        f"or unconnected")
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for first, second, ohms in resistors:
        if not ohms > 0:
            raise PeerError(f"klayout-pex reports a resistor of {ohms} ohm between {first} and {second}")
        a, b = index[first], index[second]
        matrix[a, a] += 1 / ohms
        matrix[b, b] += 1 / ohms
        matrix[a, b] -= 1 / ohms
        matrix[b, a] -= 1 / ohms

    # nodes reaching the first port
    reached, todo = {ports[0]}, [ports[0]]
    while todo:
        node = todo.pop()
        for first, second, _ in resistors:
            for here, there in ((first, second), (second, first)):
                if here == node and there not in reached:
                    reached.add(there)
                    todo.append(there)
    if ports[1] not in reached:
        raise PeerError(f"klayout-pex reports no resistive path from {ports[0]} to {ports[1]}")

    # one ampere, second port grounded
    kept = [index[node] for node in nodes if node in reached and node != ports[1]]
    current = np.zeros(len(kept))
    current[kept.index(index[ports[0]])] = 1.0
    voltage = np.linalg.solve(matrix[np.ix_(kept, kept)], current)
    return float(voltage[kept.index(index[ports[0]])])


def run(gds, workdir, kit_root, pdk):
    workdir = Path(workdir)
    output = workdir / "kpex"
    if output.exists():
        shutil.rmtree(output)
    environment = dict(os.environ, PDK_ROOT=str(kit_root), PDK=pdk)
    done = tools.run([command(), "extract", "--pdk", pdk, "--gds", str(Path(gds).resolve()), "--2.5D", "--mode", "RC",
                      "--threads", "1", "--out-dir", str(output)], workdir, workdir / "kpex.log", environment)
    if done.returncode != 0:
        raise PeerError(f"klayout-pex exited with {done.returncode}, see {workdir / 'kpex.log'}")
    found = sorted(output.glob(f"*/{CSV_NAME}"))
    if len(found) != 1:
        raise PeerError(f"klayout-pex wrote {len(found)} files {CSV_NAME}, expected one")
    return parse_csv(found[0].read_text(errors="replace"))


def per_unit(lengths, results):
    # the difference of two lengths drops what the ends and the pins add
    if len(lengths) != 2 or len(results) != 2 or not lengths[1] > lengths[0] > 0:
        raise PeerError(f"the peer's per-unit values need two rising lengths, got {lengths}")
    span = lengths[1] - lengths[0]
    r = (results[1].r_ohm - results[0].r_ohm) / span
    c = (results[1].c_farad - results[0].c_farad) / span
    if not (r > 0 and c > 0):
        raise PeerError(f"klayout-pex gives R' {r} and C' {c} over {lengths} um, which are not positive")
    return r, c
